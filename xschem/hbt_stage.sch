v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=in}
C {opin.sym} -400 40 0 0 {name=p2 lab=col}
C {iopin.sym} -400 240 0 0 {name=p7 lab=vdd}
C {iopin.sym} -400 280 0 0 {name=p8 lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=10 selft=0
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 20 -30 0 1 {name=l100 lab=col}
C {lab_pin.sym} -20 0 0 0 {name=l101 lab=in}
C {lab_pin.sym} 20 30 0 1 {name=l102 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l103 lab=vss}
T {Nx 10 for low rbb, 125 uA each} 90 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 420 0 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=10 selft=0
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 440 -30 0 1 {name=l104 lab=col}
C {lab_pin.sym} 400 0 0 0 {name=l105 lab=in}
C {lab_pin.sym} 440 30 0 1 {name=l106 lab=vss}
C {lab_pin.sym} 440 0 0 1 {name=l107 lab=vss}
T {array device} 510 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 840 0 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=10 selft=0
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 860 -30 0 1 {name=l108 lab=col}
C {lab_pin.sym} 820 0 0 0 {name=l109 lab=in}
C {lab_pin.sym} 860 30 0 1 {name=l110 lab=vss}
C {lab_pin.sym} 860 0 0 1 {name=l111 lab=vss}
T {array device} 930 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1260 0 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=10 selft=0
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 1280 -30 0 1 {name=l112 lab=col}
C {lab_pin.sym} 1240 0 0 0 {name=l113 lab=in}
C {lab_pin.sym} 1280 30 0 1 {name=l114 lab=vss}
C {lab_pin.sym} 1280 0 0 1 {name=l115 lab=vss}
T {array device} 1350 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 200 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=10 selft=0
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 20 170 0 1 {name=l116 lab=col}
C {lab_pin.sym} -20 200 0 0 {name=l117 lab=in}
C {lab_pin.sym} 20 230 0 1 {name=l118 lab=vss}
C {lab_pin.sym} 20 200 0 1 {name=l119 lab=vss}
T {array device} 90 180 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 420 200 0 0 {name=Q6 model=npn13G2 spiceprefix=X Nx=10 selft=0
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 440 170 0 1 {name=l120 lab=col}
C {lab_pin.sym} 400 200 0 0 {name=l121 lab=in}
C {lab_pin.sym} 440 230 0 1 {name=l122 lab=vss}
C {lab_pin.sym} 440 200 0 1 {name=l123 lab=vss}
T {array device} 510 180 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 840 200 0 0 {name=Q7 model=npn13G2 spiceprefix=X Nx=10 selft=0
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 860 170 0 1 {name=l124 lab=col}
C {lab_pin.sym} 820 200 0 0 {name=l125 lab=in}
C {lab_pin.sym} 860 230 0 1 {name=l126 lab=vss}
C {lab_pin.sym} 860 200 0 1 {name=l127 lab=vss}
T {array device} 930 180 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1260 200 0 0 {name=Q8 model=npn13G2 spiceprefix=X Nx=10 selft=0
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 1280 170 0 1 {name=l128 lab=col}
C {lab_pin.sym} 1240 200 0 0 {name=l129 lab=in}
C {lab_pin.sym} 1280 230 0 1 {name=l130 lab=vss}
C {lab_pin.sym} 1280 200 0 1 {name=l131 lab=vss}
T {array device} 1350 180 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 400 0 0 {name=RP w=6u l=52u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 370 0 1 {name=l132 lab=vdd}
C {lab_pin.sym} 0 430 0 1 {name=l133 lab=col}
T {2.3 kohm, 1 mA at tt, wide for current and noise} 90 380 0 0 0.2 0.2 {}
