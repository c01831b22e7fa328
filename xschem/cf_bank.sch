v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=out}
C {iopin.sym} -400 40 0 0 {name=p2 lab=in}
C {iopin.sym} -400 80 0 0 {name=p3 lab=vpark}
C {ipin.sym} -400 120 0 0 {name=p4 lab=code3}
C {ipin.sym} -400 160 0 0 {name=p5 lab=code2}
C {ipin.sym} -400 200 0 0 {name=p6 lab=code1}
C {ipin.sym} -400 240 0 0 {name=p7 lab=code0}
C {ipin.sym} -400 280 0 0 {name=p8 lab=rst}
C {iopin.sym} -400 320 0 0 {name=p9 lab=vdd}
C {iopin.sym} -400 360 0 0 {name=p10 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 -200 0 0 {name=C0A model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
C {lab_pin.sym} 0 -230 0 1 {name=l900 lab=out}
C {lab_pin.sym} 0 -170 0 1 {name=l901 lab=in}
T {C_0, four units: 8 pF, C_F at code 15} 90 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 420 -200 0 0 {name=C0B model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
C {lab_pin.sym} 420 -230 0 1 {name=l910 lab=out}
C {lab_pin.sym} 420 -170 0 1 {name=l911 lab=in}
T {C_0 unit} 510 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 840 -200 0 0 {name=C0C model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
C {lab_pin.sym} 840 -230 0 1 {name=l920 lab=out}
C {lab_pin.sym} 840 -170 0 1 {name=l921 lab=in}
T {C_0 unit} 930 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1260 -200 0 0 {name=C0D model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
C {lab_pin.sym} 1260 -230 0 1 {name=l930 lab=out}
C {lab_pin.sym} 1260 -170 0 1 {name=l931 lab=in}
T {C_0 unit} 1350 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 0 0 0 {name=RF w=0.5u l=384u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 -30 0 1 {name=l102 lab=out}
C {lab_pin.sym} 420 30 0 1 {name=l103 lab=in}
T {200 kohm, R_F C_F of 1.6 us or more} 510 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 0 0 0 {name=MRST l=0.45u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=7p ad=5p ps=21.4u pd=1u}
C {lab_pin.sym} 860 -30 0 1 {name=l104 lab=out}
C {lab_pin.sym} 820 0 0 0 {name=l105 lab=rst}
C {lab_pin.sym} 860 30 0 1 {name=l106 lab=in}
C {lab_pin.sym} 860 0 0 1 {name=l107 lab=vss}
T {reset switch, follower mode} 930 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1260 0 0 0 {name=CU0 model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
C {lab_pin.sym} 1260 -30 0 1 {name=l108 lab=out}
C {lab_pin.sym} 1260 30 0 1 {name=l109 lab=b0}
T {2 pF unit, code bit 0} 1350 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=MI0 l=0.45u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.5p ad=3.5p ps=10.7u pd=10.7u}
C {lab_pin.sym} 20 170 0 1 {name=l110 lab=b0}
C {lab_pin.sym} -20 200 0 0 {name=l111 lab=n0}
C {lab_pin.sym} 20 230 0 1 {name=l112 lab=in}
C {lab_pin.sym} 20 200 0 1 {name=l113 lab=vss}
T {switch zero above 500 MHz} 90 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 200 0 0 {name=MK0 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.4p ad=1.4p ps=4.7u pd=4.7u}
C {lab_pin.sym} 440 170 0 1 {name=l114 lab=b0}
C {lab_pin.sym} 400 200 0 0 {name=l115 lab=code0}
C {lab_pin.sym} 440 230 0 1 {name=l116 lab=vpark}
C {lab_pin.sym} 440 200 0 1 {name=l117 lab=vss}
T {park switch} 510 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 200 0 0 {name=IP0 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.7p ad=0.7p ps=2.7u pd=2.7u}
C {lab_pin.sym} 860 170 0 1 {name=l118 lab=vdd}
C {lab_pin.sym} 820 200 0 0 {name=l119 lab=code0}
C {lab_pin.sym} 860 230 0 1 {name=l120 lab=n0}
C {lab_pin.sym} 860 200 0 1 {name=l121 lab=vdd}
T {bit inverter} 930 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 200 0 0 {name=IN0 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.35p ad=0.35p ps=1.7u pd=1.7u}
C {lab_pin.sym} 1280 170 0 1 {name=l122 lab=n0}
C {lab_pin.sym} 1240 200 0 0 {name=l123 lab=code0}
C {lab_pin.sym} 1280 230 0 1 {name=l124 lab=vss}
C {lab_pin.sym} 1280 200 0 1 {name=l125 lab=vss}
T {bit inverter} 1350 180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 400 0 0 {name=CU1A model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
C {lab_pin.sym} 0 370 0 1 {name=l126 lab=out}
C {lab_pin.sym} 0 430 0 1 {name=l127 lab=b1}
T {2 pF unit, code bit 1} 90 380 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 420 400 0 0 {name=CU1B model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
C {lab_pin.sym} 420 370 0 1 {name=l128 lab=out}
C {lab_pin.sym} 420 430 0 1 {name=l129 lab=b1}
T {2 pF unit, code bit 1} 510 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 400 0 0 {name=MI1 l=0.45u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=7p ad=5p ps=21.4u pd=1u}
C {lab_pin.sym} 860 370 0 1 {name=l130 lab=b1}
C {lab_pin.sym} 820 400 0 0 {name=l131 lab=n1}
C {lab_pin.sym} 860 430 0 1 {name=l132 lab=in}
C {lab_pin.sym} 860 400 0 1 {name=l133 lab=vss}
T {switch scaled with the units} 930 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 400 0 0 {name=MK1 l=0.45u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.8p ad=2.8p ps=8.7u pd=8.7u}
C {lab_pin.sym} 1280 370 0 1 {name=l134 lab=b1}
C {lab_pin.sym} 1240 400 0 0 {name=l135 lab=code1}
C {lab_pin.sym} 1280 430 0 1 {name=l136 lab=vpark}
C {lab_pin.sym} 1280 400 0 1 {name=l137 lab=vss}
T {park switch} 1350 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 600 0 0 {name=IP1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.7p ad=0.7p ps=2.7u pd=2.7u}
C {lab_pin.sym} 20 570 0 1 {name=l138 lab=vdd}
C {lab_pin.sym} -20 600 0 0 {name=l139 lab=code1}
C {lab_pin.sym} 20 630 0 1 {name=l140 lab=n1}
C {lab_pin.sym} 20 600 0 1 {name=l141 lab=vdd}
T {bit inverter} 90 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 600 0 0 {name=IN1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.35p ad=0.35p ps=1.7u pd=1.7u}
C {lab_pin.sym} 440 570 0 1 {name=l142 lab=n1}
C {lab_pin.sym} 400 600 0 0 {name=l143 lab=code1}
C {lab_pin.sym} 440 630 0 1 {name=l144 lab=vss}
C {lab_pin.sym} 440 600 0 1 {name=l145 lab=vss}
T {bit inverter} 510 580 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 840 600 0 0 {name=CU2A model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
C {lab_pin.sym} 840 570 0 1 {name=l146 lab=out}
C {lab_pin.sym} 840 630 0 1 {name=l147 lab=b2}
T {2 pF unit, code bit 2} 930 580 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1260 600 0 0 {name=CU2B model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
C {lab_pin.sym} 1260 570 0 1 {name=l148 lab=out}
C {lab_pin.sym} 1260 630 0 1 {name=l149 lab=b2}
T {2 pF unit, code bit 2} 1350 580 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 800 0 0 {name=CU2C model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
C {lab_pin.sym} 0 770 0 1 {name=l150 lab=out}
C {lab_pin.sym} 0 830 0 1 {name=l151 lab=b2}
T {2 pF unit, code bit 2} 90 780 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 420 800 0 0 {name=CU2D model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
C {lab_pin.sym} 420 770 0 1 {name=l152 lab=out}
C {lab_pin.sym} 420 830 0 1 {name=l153 lab=b2}
T {2 pF unit, code bit 2} 510 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 800 0 0 {name=MI2 l=0.45u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=12p ad=10p ps=22.4u pd=2u}
C {lab_pin.sym} 860 770 0 1 {name=l154 lab=b2}
C {lab_pin.sym} 820 800 0 0 {name=l155 lab=n2}
C {lab_pin.sym} 860 830 0 1 {name=l156 lab=in}
C {lab_pin.sym} 860 800 0 1 {name=l157 lab=vss}
T {switch scaled with the units} 930 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 800 0 0 {name=MK2 l=0.45u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.6p ad=4p ps=17.4u pd=1u}
C {lab_pin.sym} 1280 770 0 1 {name=l158 lab=b2}
C {lab_pin.sym} 1240 800 0 0 {name=l159 lab=code2}
C {lab_pin.sym} 1280 830 0 1 {name=l160 lab=vpark}
C {lab_pin.sym} 1280 800 0 1 {name=l161 lab=vss}
T {park switch} 1350 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1000 0 0 {name=IP2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.7p ad=0.7p ps=2.7u pd=2.7u}
C {lab_pin.sym} 20 970 0 1 {name=l162 lab=vdd}
C {lab_pin.sym} -20 1000 0 0 {name=l163 lab=code2}
C {lab_pin.sym} 20 1030 0 1 {name=l164 lab=n2}
C {lab_pin.sym} 20 1000 0 1 {name=l165 lab=vdd}
T {bit inverter} 90 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 1000 0 0 {name=IN2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.35p ad=0.35p ps=1.7u pd=1.7u}
C {lab_pin.sym} 440 970 0 1 {name=l166 lab=n2}
C {lab_pin.sym} 400 1000 0 0 {name=l167 lab=code2}
C {lab_pin.sym} 440 1030 0 1 {name=l168 lab=vss}
C {lab_pin.sym} 440 1000 0 1 {name=l169 lab=vss}
T {bit inverter} 510 980 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 840 1000 0 0 {name=CU3A model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
C {lab_pin.sym} 840 970 0 1 {name=l170 lab=out}
C {lab_pin.sym} 840 1030 0 1 {name=l171 lab=b3}
T {2 pF unit, code bit 3} 930 980 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1260 1000 0 0 {name=CU3B model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
C {lab_pin.sym} 1260 970 0 1 {name=l172 lab=out}
C {lab_pin.sym} 1260 1030 0 1 {name=l173 lab=b3}
T {2 pF unit, code bit 3} 1350 980 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1200 0 0 {name=CU3C model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
C {lab_pin.sym} 0 1170 0 1 {name=l174 lab=out}
C {lab_pin.sym} 0 1230 0 1 {name=l175 lab=b3}
T {2 pF unit, code bit 3} 90 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 420 1200 0 0 {name=CU3D model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
C {lab_pin.sym} 420 1170 0 1 {name=l176 lab=out}
C {lab_pin.sym} 420 1230 0 1 {name=l177 lab=b3}
T {2 pF unit, code bit 3} 510 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 840 1200 0 0 {name=CU3E model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
C {lab_pin.sym} 840 1170 0 1 {name=l178 lab=out}
C {lab_pin.sym} 840 1230 0 1 {name=l179 lab=b3}
T {2 pF unit, code bit 3} 930 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1260 1200 0 0 {name=CU3F model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
C {lab_pin.sym} 1260 1170 0 1 {name=l180 lab=out}
C {lab_pin.sym} 1260 1230 0 1 {name=l181 lab=b3}
T {2 pF unit, code bit 3} 1350 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1400 0 0 {name=CU3G model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
C {lab_pin.sym} 0 1370 0 1 {name=l182 lab=out}
C {lab_pin.sym} 0 1430 0 1 {name=l183 lab=b3}
T {2 pF unit, code bit 3} 90 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 420 1400 0 0 {name=CU3H model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
C {lab_pin.sym} 420 1370 0 1 {name=l184 lab=out}
C {lab_pin.sym} 420 1430 0 1 {name=l185 lab=b3}
T {2 pF unit, code bit 3} 510 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 1400 0 0 {name=MI3 l=0.45u w=80u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=22p ad=20p ps=24.4u pd=4u}
C {lab_pin.sym} 860 1370 0 1 {name=l186 lab=b3}
C {lab_pin.sym} 820 1400 0 0 {name=l187 lab=n3}
C {lab_pin.sym} 860 1430 0 1 {name=l188 lab=in}
C {lab_pin.sym} 860 1400 0 1 {name=l189 lab=vss}
T {25 ohm, zero above 500 MHz} 930 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 1400 0 0 {name=MK3 l=0.45u w=32u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=9.6p ad=8p ps=18.4u pd=2u}
C {lab_pin.sym} 1280 1370 0 1 {name=l190 lab=b3}
C {lab_pin.sym} 1240 1400 0 0 {name=l191 lab=code3}
C {lab_pin.sym} 1280 1430 0 1 {name=l192 lab=vpark}
C {lab_pin.sym} 1280 1400 0 1 {name=l193 lab=vss}
T {park switch} 1350 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1600 0 0 {name=IP3 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.7p ad=0.7p ps=2.7u pd=2.7u}
C {lab_pin.sym} 20 1570 0 1 {name=l194 lab=vdd}
C {lab_pin.sym} -20 1600 0 0 {name=l195 lab=code3}
C {lab_pin.sym} 20 1630 0 1 {name=l196 lab=n3}
C {lab_pin.sym} 20 1600 0 1 {name=l197 lab=vdd}
T {bit inverter} 90 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 1600 0 0 {name=IN3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.35p ad=0.35p ps=1.7u pd=1.7u}
C {lab_pin.sym} 440 1570 0 1 {name=l198 lab=n3}
C {lab_pin.sym} 400 1600 0 0 {name=l199 lab=code3}
C {lab_pin.sym} 440 1630 0 1 {name=l200 lab=vss}
C {lab_pin.sym} 440 1600 0 1 {name=l201 lab=vss}
T {bit inverter} 510 1580 0 0 0.2 0.2 {}
