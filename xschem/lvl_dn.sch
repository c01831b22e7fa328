v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 20 -330 20 -350 {lab=vdd}
N 20 -270 20 -250 {lab=a_n}
N -20 -300 -40 -300 {lab=a}
N 20 -300 120 -300 {lab=vdd}
N 20 -30 20 -50 {lab=a_n}
N 20 30 20 50 {lab=vss}
N -20 0 -40 0 {lab=a}
N 20 0 120 0 {lab=vss}
N 540 -330 540 -350 {lab=vdd_dig}
N 540 -270 540 -250 {lab=y}
N 500 -300 480 -300 {lab=a_n}
N 540 -300 640 -300 {lab=vdd_dig}
N 540 -30 540 -50 {lab=y}
N 540 30 540 50 {lab=vss}
N 500 0 480 0 {lab=a_n}
N 540 0 640 0 {lab=vss}
N -300 270 -300 250 {lab=a}
N -300 330 -300 350 {lab=vss}
N -160 270 -160 250 {lab=a_n}
N -160 330 -160 350 {lab=vss}
N -20 270 -20 250 {lab=y}
N -20 330 -20 350 {lab=vss}
C {ipin.sym} -360 -200 0 0 {name=p1 lab=a}
C {opin.sym} 1080 -200 0 0 {name=p2 lab=y}
C {iopin.sym} -360 -160 0 0 {name=p3 lab=vdd}
C {iopin.sym} -360 -120 0 0 {name=p4 lab=vdd_dig}
C {iopin.sym} -360 -80 0 0 {name=p5 lab=vss}
T {INVERTER ON VDD} -80 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -300 0 0 {name=M1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 20 -350 1 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -250 3 0 {name=l2 sig_type=std_logic lab=a_n}
C {lab_pin.sym} -40 -300 0 0 {name=l3 sig_type=std_logic lab=a}
C {lab_pin.sym} 120 -300 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {twice M2, trip point
near vdd/2} 210 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 20 -50 1 0 {name=l5 sig_type=std_logic lab=a_n}
C {lab_pin.sym} 20 50 3 0 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} -40 0 0 0 {name=l7 sig_type=std_logic lab=a}
C {lab_pin.sym} 120 0 0 1 {name=l8 sig_type=std_logic lab=vss}
T {minimum hv inverter} 210 -30 0 0 0.2 0.2 {}
T {INVERTER ON VDD_DIG} 440 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 -300 0 0 {name=M3 l=0.45u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.02p ad=1.02p ps=6.68u pd=6.68u}
C {lab_pin.sym} 540 -350 1 0 {name=l9 sig_type=std_logic lab=vdd_dig}
C {lab_pin.sym} 540 -250 3 0 {name=l10 sig_type=std_logic lab=y}
C {lab_pin.sym} 480 -300 0 0 {name=l11 sig_type=std_logic lab=a_n}
C {lab_pin.sym} 640 -300 0 1 {name=l12 sig_type=std_logic lab=vdd_dig}
T {gate sees vdd, so hv;
18 uA at 1.08 V ss cold} 730 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 0 0 0 {name=M4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 540 -50 1 0 {name=l13 sig_type=std_logic lab=y}
C {lab_pin.sym} 540 50 3 0 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 0 0 0 {name=l15 sig_type=std_logic lab=a_n}
C {lab_pin.sym} 640 0 0 1 {name=l16 sig_type=std_logic lab=vss}
T {full vdd drive, kept small} 730 -30 0 0 0.2 0.2 {}
T {WIRE LOADS} -380 180 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} -300 300 0 0 {name=C1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} -300 250 1 0 {name=l17 sig_type=std_logic lab=a}
C {lab_pin.sym} -300 350 3 0 {name=l18 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} -160 300 0 0 {name=C2 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} -160 250 1 0 {name=l19 sig_type=std_logic lab=a_n}
C {lab_pin.sym} -160 350 3 0 {name=l20 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} -20 300 0 0 {name=C3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} -20 250 1 0 {name=l21 sig_type=std_logic lab=y}
C {lab_pin.sym} -20 350 3 0 {name=l22 sig_type=std_logic lab=vss}
