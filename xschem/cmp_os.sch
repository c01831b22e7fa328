v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=sig}
C {ipin.sym} -400 40 0 0 {name=p2 lab=clr}
C {ipin.sym} -460 40 0 0 {name=p11 lab=en}
C {ipin.sym} -400 80 0 0 {name=p3 lab=code3}
C {ipin.sym} -400 120 0 0 {name=p4 lab=code2}
C {ipin.sym} -400 160 0 0 {name=p5 lab=code1}
C {ipin.sym} -400 200 0 0 {name=p6 lab=code0}
C {opin.sym} -400 240 0 0 {name=p7 lab=flag}
C {ipin.sym} -400 280 0 0 {name=p8 lab=ibias}
C {iopin.sym} -400 320 0 0 {name=p9 lab=vdd}
C {iopin.sym} -400 360 0 0 {name=p10 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MB l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.5p ad=3.5p ps=10.7u pd=10.7u}
C {lab_pin.sym} 20 -30 0 1 {name=l100 lab=ibias}
C {lab_pin.sym} -20 0 0 0 {name=l101 lab=ibias}
C {lab_pin.sym} 20 30 0 1 {name=l102 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l103 lab=vss}
T {20 uA reference diode} 90 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 420 0 0 0 {name=RV1 w=0.5u l=55u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 -30 0 1 {name=l104 lab=vdd}
C {lab_pin.sym} 420 30 0 1 {name=l105 lab=vb}
T {150 kohm, reset level at vdd/2} 510 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 840 0 0 0 {name=RV2 w=0.5u l=55u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 -30 0 1 {name=l106 lab=vb}
C {lab_pin.sym} 840 30 0 1 {name=l107 lab=vss}
T {150 kohm, 11 uA at 3.3 V} 930 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1260 0 0 0 {name=CV model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
C {lab_pin.sym} 1260 -30 0 1 {name=l108 lab=vb}
C {lab_pin.sym} 1260 30 0 1 {name=l109 lab=vss}
T {0.5 pF, holds vb through the reset edges} 1350 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 200 0 0 {name=MR4 l=0.45u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.8p ad=2.8p ps=8.7u pd=8.7u}
C {lab_pin.sym} 20 230 0 1 {name=l110 lab=r4}
C {lab_pin.sym} -20 200 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 20 170 0 1 {name=l112 lab=sig}
C {lab_pin.sym} 20 200 0 1 {name=l113 lab=vdd}
T {always on, so C_0's branch has a switch like the others} 90 180 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 200 0 0 {name=RR4 w=1u l=91u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 170 0 1 {name=l114 lab=r4}
C {lab_pin.sym} 420 230 0 1 {name=l115 lab=sd}
T {23.75 kohm, four units for C_0} 510 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 200 0 0 {name=MR3 l=0.45u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.6p ad=5.6p ps=16.7u pd=16.7u}
C {lab_pin.sym} 860 230 0 1 {name=l116 lab=r3}
C {lab_pin.sym} 820 200 0 0 {name=l117 lab=code3}
C {lab_pin.sym} 860 170 0 1 {name=l118 lab=sig}
C {lab_pin.sym} 860 200 0 1 {name=l119 lab=vdd}
T {on while code3 is low, scaled with its branch} 930 180 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1260 200 0 0 {name=RR3 w=1u l=45.4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 170 0 1 {name=l120 lab=r3}
C {lab_pin.sym} 1260 230 0 1 {name=l121 lab=sd}
T {11.9 kohm, eight units} 1350 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 400 0 0 {name=MR2 l=0.45u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.8p ad=2.8p ps=8.7u pd=8.7u}
C {lab_pin.sym} 20 430 0 1 {name=l122 lab=r2}
C {lab_pin.sym} -20 400 0 0 {name=l123 lab=code2}
C {lab_pin.sym} 20 370 0 1 {name=l124 lab=sig}
C {lab_pin.sym} 20 400 0 1 {name=l125 lab=vdd}
T {on while code2 is low, scaled with its branch} 90 380 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 400 0 0 {name=RR2 w=1u l=91u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 370 0 1 {name=l126 lab=r2}
C {lab_pin.sym} 420 430 0 1 {name=l127 lab=sd}
T {23.75 kohm, four units} 510 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 400 0 0 {name=MR1 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.4p ad=1.4p ps=4.7u pd=4.7u}
C {lab_pin.sym} 860 430 0 1 {name=l128 lab=r1}
C {lab_pin.sym} 820 400 0 0 {name=l129 lab=code1}
C {lab_pin.sym} 860 370 0 1 {name=l130 lab=sig}
C {lab_pin.sym} 860 400 0 1 {name=l131 lab=vdd}
T {on while code1 is low, scaled with its branch} 930 380 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1260 400 0 0 {name=RR1 w=1u l=182u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 370 0 1 {name=l132 lab=r1}
C {lab_pin.sym} 1260 430 0 1 {name=l133 lab=sd}
T {47.5 kohm, two units} 1350 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 600 0 0 {name=MR0 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.7p ad=0.7p ps=2.7u pd=2.7u}
C {lab_pin.sym} 20 630 0 1 {name=l134 lab=r0}
C {lab_pin.sym} -20 600 0 0 {name=l135 lab=code0}
C {lab_pin.sym} 20 570 0 1 {name=l136 lab=sig}
C {lab_pin.sym} 20 600 0 1 {name=l137 lab=vdd}
T {on while code0 is low, scaled with its branch} 90 580 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 600 0 0 {name=RR0 w=1u l=365u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 570 0 1 {name=l138 lab=r0}
C {lab_pin.sym} 420 630 0 1 {name=l139 lab=sd}
T {95 kohm, one unit} 510 580 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 840 600 0 0 {name=CD model=cap_cmim w=25.5u l=25.5u m=1 spiceprefix=X}
C {lab_pin.sym} 840 570 0 1 {name=l140 lab=sd}
C {lab_pin.sym} 840 630 0 1 {name=l141 lab=vss}
T {1 pF, 5 ns at code 0 and 24 ns at code 15} 930 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 600 0 0 {name=MT l=21u w=0.65u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.227p ad=0.227p ps=1.35u pd=1.35u}
C {lab_pin.sym} 1280 570 0 1 {name=l142 lab=ith}
C {lab_pin.sym} 1240 600 0 0 {name=l143 lab=ibias}
C {lab_pin.sym} 1280 630 0 1 {name=l144 lab=vss}
C {lab_pin.sym} 1280 600 0 1 {name=l145 lab=vss}
T {75 nA, 0.36 mV across the bank at code 0} 1350 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 800 0 0 {name=MTA l=42u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.21p ad=0.21p ps=1.3u pd=1.3u}
C {lab_pin.sym} 20 770 0 1 {name=l146 lab=ua1}
C {lab_pin.sym} -20 800 0 0 {name=l147 lab=ibias}
C {lab_pin.sym} 20 830 0 1 {name=l148 lab=vss}
C {lab_pin.sym} 20 800 0 1 {name=l149 lab=vss}
T {34 nA step from code 12, where the clean tail steepens} 90 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 800 0 0 {name=MSA3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.35p ad=0.35p ps=1.7u pd=1.7u}
C {lab_pin.sym} 440 770 0 1 {name=l150 lab=ua2}
C {lab_pin.sym} 400 800 0 0 {name=l151 lab=code3}
C {lab_pin.sym} 440 830 0 1 {name=l152 lab=ua1}
C {lab_pin.sym} 440 800 0 1 {name=l153 lab=vss}
T {series switches form the and} 510 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 800 0 0 {name=MSA2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.35p ad=0.35p ps=1.7u pd=1.7u}
C {lab_pin.sym} 860 770 0 1 {name=l154 lab=ith}
C {lab_pin.sym} 820 800 0 0 {name=l155 lab=code2}
C {lab_pin.sym} 860 830 0 1 {name=l156 lab=ua2}
C {lab_pin.sym} 860 800 0 1 {name=l157 lab=vss}
T {and code2} 930 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 800 0 0 {name=MTB l=42u w=1.2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.42p ad=0.42p ps=1.9u pd=1.9u}
C {lab_pin.sym} 1280 770 0 1 {name=l158 lab=ub1}
C {lab_pin.sym} 1240 800 0 0 {name=l159 lab=ibias}
C {lab_pin.sym} 1280 830 0 1 {name=l160 lab=vss}
C {lab_pin.sym} 1280 800 0 1 {name=l161 lab=vss}
T {second step, codes 14 and 15} 1350 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1000 0 0 {name=MSB3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.35p ad=0.35p ps=1.7u pd=1.7u}
C {lab_pin.sym} 20 970 0 1 {name=l162 lab=ub2}
C {lab_pin.sym} -20 1000 0 0 {name=l163 lab=code3}
C {lab_pin.sym} 20 1030 0 1 {name=l164 lab=ub1}
C {lab_pin.sym} 20 1000 0 1 {name=l165 lab=vss}
T {series switches form the and} 90 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 1000 0 0 {name=MSB2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.35p ad=0.35p ps=1.7u pd=1.7u}
C {lab_pin.sym} 440 970 0 1 {name=l166 lab=ub3}
C {lab_pin.sym} 400 1000 0 0 {name=l167 lab=code2}
C {lab_pin.sym} 440 1030 0 1 {name=l168 lab=ub2}
C {lab_pin.sym} 440 1000 0 1 {name=l169 lab=vss}
T {and code2} 510 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 1000 0 0 {name=MSB1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.35p ad=0.35p ps=1.7u pd=1.7u}
C {lab_pin.sym} 860 970 0 1 {name=l170 lab=ith}
C {lab_pin.sym} 820 1000 0 0 {name=l171 lab=code1}
C {lab_pin.sym} 860 1030 0 1 {name=l172 lab=ub3}
C {lab_pin.sym} 860 1000 0 1 {name=l173 lab=vss}
T {and code1} 930 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 1000 0 0 {name=MTC l=42u w=1.15u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.402p ad=0.402p ps=1.85u pd=1.85u}
C {lab_pin.sym} 1280 970 0 1 {name=l174 lab=uc1}
C {lab_pin.sym} 1240 1000 0 0 {name=l175 lab=ibias}
C {lab_pin.sym} 1280 1030 0 1 {name=l176 lab=vss}
C {lab_pin.sym} 1280 1000 0 1 {name=l177 lab=vss}
T {third step, code 15 only} 1350 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1200 0 0 {name=MSC3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.35p ad=0.35p ps=1.7u pd=1.7u}
C {lab_pin.sym} 20 1170 0 1 {name=l178 lab=uc2}
C {lab_pin.sym} -20 1200 0 0 {name=l179 lab=code3}
C {lab_pin.sym} 20 1230 0 1 {name=l180 lab=uc1}
C {lab_pin.sym} 20 1200 0 1 {name=l181 lab=vss}
T {series switches form the and} 90 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 1200 0 0 {name=MSC2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.35p ad=0.35p ps=1.7u pd=1.7u}
C {lab_pin.sym} 440 1170 0 1 {name=l182 lab=uc3}
C {lab_pin.sym} 400 1200 0 0 {name=l183 lab=code2}
C {lab_pin.sym} 440 1230 0 1 {name=l184 lab=uc2}
C {lab_pin.sym} 440 1200 0 1 {name=l185 lab=vss}
T {and code2} 510 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 1200 0 0 {name=MSC1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.35p ad=0.35p ps=1.7u pd=1.7u}
C {lab_pin.sym} 860 1170 0 1 {name=l186 lab=uc4}
C {lab_pin.sym} 820 1200 0 0 {name=l187 lab=code1}
C {lab_pin.sym} 860 1230 0 1 {name=l188 lab=uc3}
C {lab_pin.sym} 860 1200 0 1 {name=l189 lab=vss}
T {and code1} 930 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 1200 0 0 {name=MSC0 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.35p ad=0.35p ps=1.7u pd=1.7u}
C {lab_pin.sym} 1280 1170 0 1 {name=l190 lab=ith}
C {lab_pin.sym} 1240 1200 0 0 {name=l191 lab=code0}
C {lab_pin.sym} 1280 1230 0 1 {name=l192 lab=uc4}
C {lab_pin.sym} 1280 1200 0 1 {name=l193 lab=vss}
T {and code0} 1350 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1400 0 0 {name=MHS l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.7p ad=0.7p ps=2.7u pd=2.7u}
C {lab_pin.sym} 20 1430 0 1 {name=l194 lab=sd}
C {lab_pin.sym} -20 1400 0 0 {name=l195 lab=dly}
C {lab_pin.sym} 20 1370 0 1 {name=l196 lab=ith}
C {lab_pin.sym} 20 1400 0 1 {name=l197 lab=vdd}
T {threshold into sd one gate after clr falls} 90 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 1400 0 0 {name=MHG l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.7p ad=0.7p ps=2.7u pd=2.7u}
C {lab_pin.sym} 440 1430 0 1 {name=l198 lab=sig}
C {lab_pin.sym} 400 1400 0 0 {name=l199 lab=dlyb}
C {lab_pin.sym} 440 1370 0 1 {name=l200 lab=ith}
C {lab_pin.sym} 440 1400 0 1 {name=l201 lab=vdd}
T {parked on sig while clr is high, so auto-zero sees none} 510 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 1400 0 0 {name=MAT l=1u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=7p ad=7p ps=20.7u pd=20.7u}
C {lab_pin.sym} 860 1370 0 1 {name=l202 lab=ta}
C {lab_pin.sym} 820 1400 0 0 {name=l203 lab=ibias}
C {lab_pin.sym} 860 1430 0 1 {name=l204 lab=vss}
C {lab_pin.sym} 860 1400 0 1 {name=l205 lab=vss}
T {40 uA preamp tail} 930 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 1400 0 0 {name=MA1 l=0.5u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.5p ad=3.5p ps=10.7u pd=10.7u}
C {lab_pin.sym} 1280 1370 0 1 {name=l206 lab=a1}
C {lab_pin.sym} 1240 1400 0 0 {name=l207 lab=sig}
C {lab_pin.sym} 1280 1430 0 1 {name=l208 lab=ta}
C {lab_pin.sym} 1280 1400 0 1 {name=l209 lab=vss}
T {short and narrow for a fast first pole, offset stored on CA1 and CA2} 1350 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1600 0 0 {name=MA2 l=0.5u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.5p ad=3.5p ps=10.7u pd=10.7u}
C {lab_pin.sym} 20 1570 0 1 {name=l210 lab=a2}
C {lab_pin.sym} -20 1600 0 0 {name=l211 lab=sd}
C {lab_pin.sym} 20 1630 0 1 {name=l212 lab=ta}
C {lab_pin.sym} 20 1600 0 1 {name=l213 lab=vss}
T {matched to MA1} 90 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 1600 0 0 {name=RA1 w=1u l=153.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 1570 0 1 {name=l214 lab=vdd}
C {lab_pin.sym} 420 1630 0 1 {name=l215 lab=a1}
T {40 kohm load} 510 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 840 1600 0 0 {name=RA2 w=1u l=153.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 1570 0 1 {name=l216 lab=vdd}
C {lab_pin.sym} 840 1630 0 1 {name=l217 lab=a2}
T {40 kohm load} 930 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1260 1600 0 0 {name=CA1 model=cap_cmim w=11.5u l=11.5u m=1 spiceprefix=X}
C {lab_pin.sym} 1260 1570 0 1 {name=l218 lab=a1}
C {lab_pin.sym} 1260 1630 0 1 {name=l219 lab=g1}
T {0.2 pF offset store, 10x the next gate} 1350 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1800 0 0 {name=CA2 model=cap_cmim w=11.5u l=11.5u m=1 spiceprefix=X}
C {lab_pin.sym} 0 1770 0 1 {name=l220 lab=a2}
C {lab_pin.sym} 0 1830 0 1 {name=l221 lab=g2}
T {0.2 pF offset store, 10x the next gate} 90 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 1800 0 0 {name=MZ1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.35p ad=0.35p ps=1.7u pd=1.7u}
C {lab_pin.sym} 440 1770 0 1 {name=l222 lab=g1}
C {lab_pin.sym} 400 1800 0 0 {name=l223 lab=clr}
C {lab_pin.sym} 440 1830 0 1 {name=l224 lab=vb}
C {lab_pin.sym} 440 1800 0 1 {name=l225 lab=vss}
T {auto-zero switch, small for little charge} 510 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 1800 0 0 {name=MZ2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.35p ad=0.35p ps=1.7u pd=1.7u}
C {lab_pin.sym} 860 1770 0 1 {name=l226 lab=g2}
C {lab_pin.sym} 820 1800 0 0 {name=l227 lab=clr}
C {lab_pin.sym} 860 1830 0 1 {name=l228 lab=vb}
C {lab_pin.sym} 860 1800 0 1 {name=l229 lab=vss}
T {auto-zero switch, small for little charge} 930 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 1800 0 0 {name=MBT l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.5p ad=3.5p ps=10.7u pd=10.7u}
C {lab_pin.sym} 1280 1770 0 1 {name=l230 lab=tb}
C {lab_pin.sym} 1240 1800 0 0 {name=l231 lab=ibias}
C {lab_pin.sym} 1280 1830 0 1 {name=l232 lab=vss}
C {lab_pin.sym} 1280 1800 0 1 {name=l233 lab=vss}
T {20 uA tail} 1350 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2000 0 0 {name=MB1 l=0.5u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.5p ad=3.5p ps=10.7u pd=10.7u}
C {lab_pin.sym} 20 1970 0 1 {name=l234 lab=b1}
C {lab_pin.sym} -20 2000 0 0 {name=l235 lab=g1}
C {lab_pin.sym} 20 2030 0 1 {name=l236 lab=tb}
C {lab_pin.sym} 20 2000 0 1 {name=l237 lab=vss}
T {second gain stage} 90 1980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 2000 0 0 {name=MB2 l=0.5u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.5p ad=3.5p ps=10.7u pd=10.7u}
C {lab_pin.sym} 440 1970 0 1 {name=l238 lab=b2}
C {lab_pin.sym} 400 2000 0 0 {name=l239 lab=g2}
C {lab_pin.sym} 440 2030 0 1 {name=l240 lab=tb}
C {lab_pin.sym} 440 2000 0 1 {name=l241 lab=vss}
T {second gain stage} 510 1980 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 840 2000 0 0 {name=RB1 w=1u l=153.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 1970 0 1 {name=l242 lab=vdd}
C {lab_pin.sym} 840 2030 0 1 {name=l243 lab=b1}
T {40 kohm load} 930 1980 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1260 2000 0 0 {name=RB2 w=1u l=153.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 1970 0 1 {name=l244 lab=vdd}
C {lab_pin.sym} 1260 2030 0 1 {name=l245 lab=b2}
T {40 kohm load} 1350 1980 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 2200 0 0 {name=CB1 model=cap_cmim w=11.5u l=11.5u m=1 spiceprefix=X}
C {lab_pin.sym} 0 2170 0 1 {name=l246 lab=b1}
C {lab_pin.sym} 0 2230 0 1 {name=l247 lab=h1}
T {0.2 pF offset store, 10x the next gate} 90 2180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 420 2200 0 0 {name=CB2 model=cap_cmim w=11.5u l=11.5u m=1 spiceprefix=X}
C {lab_pin.sym} 420 2170 0 1 {name=l248 lab=b2}
C {lab_pin.sym} 420 2230 0 1 {name=l249 lab=h2}
T {0.2 pF offset store, 10x the next gate} 510 2180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 2200 0 0 {name=MZ3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.35p ad=0.35p ps=1.7u pd=1.7u}
C {lab_pin.sym} 860 2170 0 1 {name=l250 lab=h1}
C {lab_pin.sym} 820 2200 0 0 {name=l251 lab=clr}
C {lab_pin.sym} 860 2230 0 1 {name=l252 lab=vb}
C {lab_pin.sym} 860 2200 0 1 {name=l253 lab=vss}
T {auto-zero switch, small for little charge} 930 2180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 2200 0 0 {name=MZ4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.35p ad=0.35p ps=1.7u pd=1.7u}
C {lab_pin.sym} 1280 2170 0 1 {name=l254 lab=h2}
C {lab_pin.sym} 1240 2200 0 0 {name=l255 lab=clr}
C {lab_pin.sym} 1280 2230 0 1 {name=l256 lab=vb}
C {lab_pin.sym} 1280 2200 0 1 {name=l257 lab=vss}
T {auto-zero switch, small for little charge} 1350 2180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2400 0 0 {name=MCT l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.5p ad=3.5p ps=10.7u pd=10.7u}
C {lab_pin.sym} 20 2370 0 1 {name=l258 lab=tc}
C {lab_pin.sym} -20 2400 0 0 {name=l259 lab=ibias}
C {lab_pin.sym} 20 2430 0 1 {name=l260 lab=vss}
C {lab_pin.sym} 20 2400 0 1 {name=l261 lab=vss}
T {20 uA tail} 90 2380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 2400 0 0 {name=MC1 l=0.5u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.5p ad=3.5p ps=10.7u pd=10.7u}
C {lab_pin.sym} 440 2370 0 1 {name=l262 lab=c2}
C {lab_pin.sym} 400 2400 0 0 {name=l263 lab=h1}
C {lab_pin.sym} 440 2430 0 1 {name=l264 lab=tc}
C {lab_pin.sym} 440 2400 0 1 {name=l265 lab=vss}
T {third gain stage} 510 2380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 2400 0 0 {name=MC2 l=0.5u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.5p ad=3.5p ps=10.7u pd=10.7u}
C {lab_pin.sym} 860 2370 0 1 {name=l266 lab=c1}
C {lab_pin.sym} 820 2400 0 0 {name=l267 lab=h2}
C {lab_pin.sym} 860 2430 0 1 {name=l268 lab=tc}
C {lab_pin.sym} 860 2400 0 1 {name=l269 lab=vss}
T {third gain stage} 930 2380 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1260 2400 0 0 {name=RC1 w=1u l=230u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 2370 0 1 {name=l270 lab=vdd}
C {lab_pin.sym} 1260 2430 0 1 {name=l271 lab=c1}
T {60 kohm load} 1350 2380 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 2600 0 0 {name=RC2 w=1u l=230u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 2570 0 1 {name=l272 lab=vdd}
C {lab_pin.sym} 0 2630 0 1 {name=l273 lab=c2}
T {60 kohm load} 90 2580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 2600 0 0 {name=MDT l=1u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=7p ad=7p ps=20.7u pd=20.7u}
C {lab_pin.sym} 440 2570 0 1 {name=l274 lab=td}
C {lab_pin.sym} 400 2600 0 0 {name=l275 lab=ibias}
C {lab_pin.sym} 440 2630 0 1 {name=l276 lab=vss}
C {lab_pin.sym} 440 2600 0 1 {name=l277 lab=vss}
T {40 uA tail} 510 2580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 2600 0 0 {name=MD1 l=0.5u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.5p ad=3.5p ps=10.7u pd=10.7u}
C {lab_pin.sym} 860 2570 0 1 {name=l278 lab=vdd}
C {lab_pin.sym} 820 2600 0 0 {name=l279 lab=k1}
C {lab_pin.sym} 860 2630 0 1 {name=l280 lab=td}
C {lab_pin.sym} 860 2600 0 1 {name=l281 lab=vss}
T {dummy side of the last pair} 930 2580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 2600 0 0 {name=MD2 l=0.5u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.5p ad=3.5p ps=10.7u pd=10.7u}
C {lab_pin.sym} 1280 2570 0 1 {name=l282 lab=d2}
C {lab_pin.sym} 1240 2600 0 0 {name=l283 lab=k2}
C {lab_pin.sym} 1280 2630 0 1 {name=l284 lab=td}
C {lab_pin.sym} 1280 2600 0 1 {name=l285 lab=vss}
T {flag side of the last pair} 1350 2580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2800 0 0 {name=MDP1 l=0.5u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.5p ad=3.5p ps=10.7u pd=10.7u}
C {lab_pin.sym} 20 2830 0 1 {name=l286 lab=co}
C {lab_pin.sym} -20 2800 0 0 {name=l287 lab=d2}
C {lab_pin.sym} 20 2770 0 1 {name=l288 lab=vdd}
C {lab_pin.sym} 20 2800 0 1 {name=l289 lab=vdd}
T {mirror out, 40 uA against 20 uA} 90 2780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 2800 0 0 {name=MDP2 l=0.5u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.5p ad=3.5p ps=10.7u pd=10.7u}
C {lab_pin.sym} 440 2830 0 1 {name=l290 lab=d2}
C {lab_pin.sym} 400 2800 0 0 {name=l291 lab=d2}
C {lab_pin.sym} 440 2770 0 1 {name=l292 lab=vdd}
C {lab_pin.sym} 440 2800 0 1 {name=l293 lab=vdd}
T {mirror diode} 510 2780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 2800 0 0 {name=MDS l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.5p ad=3.5p ps=10.7u pd=10.7u}
C {lab_pin.sym} 860 2770 0 1 {name=l294 lab=co}
C {lab_pin.sym} 820 2800 0 0 {name=l295 lab=ibias}
C {lab_pin.sym} 860 2830 0 1 {name=l296 lab=vss}
C {lab_pin.sym} 860 2800 0 1 {name=l297 lab=vss}
T {20 uA pull-down, rail-to-rail co} 930 2780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 2800 0 0 {name=MSP1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.7p ad=0.7p ps=2.7u pd=2.7u}
C {lab_pin.sym} 1280 2830 0 1 {name=l298 lab=sn}
C {lab_pin.sym} 1240 2800 0 0 {name=l299 lab=co}
C {lab_pin.sym} 1280 2770 0 1 {name=l300 lab=vdd}
C {lab_pin.sym} 1280 2800 0 1 {name=l301 lab=vdd}
T {set buffer} 1350 2780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 3000 0 0 {name=MSN1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.35p ad=0.35p ps=1.7u pd=1.7u}
C {lab_pin.sym} 20 2970 0 1 {name=l302 lab=sn}
C {lab_pin.sym} -20 3000 0 0 {name=l303 lab=co}
C {lab_pin.sym} 20 3030 0 1 {name=l304 lab=vss}
C {lab_pin.sym} 20 3000 0 1 {name=l305 lab=vss}
T {set buffer} 90 2980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 3000 0 0 {name=MSP l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.7p ad=0.7p ps=2.7u pd=2.7u}
C {lab_pin.sym} 440 3030 0 1 {name=l306 lab=s}
C {lab_pin.sym} 400 3000 0 0 {name=l307 lab=sn}
C {lab_pin.sym} 440 2970 0 1 {name=l308 lab=vdd}
C {lab_pin.sym} 440 3000 0 1 {name=l309 lab=vdd}
T {set buffer} 510 2980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 3000 0 0 {name=MSN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.35p ad=0.35p ps=1.7u pd=1.7u}
C {lab_pin.sym} 860 2970 0 1 {name=l310 lab=s}
C {lab_pin.sym} 820 3000 0 0 {name=l311 lab=sn}
C {lab_pin.sym} 860 3030 0 1 {name=l312 lab=vss}
C {lab_pin.sym} 860 3000 0 1 {name=l313 lab=vss}
T {set buffer} 930 2980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 3000 0 0 {name=MIP1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.7p ad=0.7p ps=2.7u pd=2.7u}
C {lab_pin.sym} 1280 3030 0 1 {name=l314 lab=clrb}
C {lab_pin.sym} 1240 3000 0 0 {name=l315 lab=clr}
C {lab_pin.sym} 1280 2970 0 1 {name=l316 lab=vdd}
C {lab_pin.sym} 1280 3000 0 1 {name=l317 lab=vdd}
T {clr inverter} 1350 2980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 3200 0 0 {name=MIN1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.35p ad=0.35p ps=1.7u pd=1.7u}
C {lab_pin.sym} 20 3170 0 1 {name=l318 lab=clrb}
C {lab_pin.sym} -20 3200 0 0 {name=l319 lab=clr}
C {lab_pin.sym} 20 3230 0 1 {name=l320 lab=vss}
C {lab_pin.sym} 20 3200 0 1 {name=l321 lab=vss}
T {clr inverter} 90 3180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 3200 0 0 {name=MIP2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.7p ad=0.7p ps=2.7u pd=2.7u}
C {lab_pin.sym} 440 3230 0 1 {name=l322 lab=dly}
C {lab_pin.sym} 400 3200 0 0 {name=l323 lab=clrb}
C {lab_pin.sym} 440 3170 0 1 {name=l324 lab=vdd}
C {lab_pin.sym} 440 3200 0 1 {name=l325 lab=vdd}
T {clr, one gate later} 510 3180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 3200 0 0 {name=MIN2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.35p ad=0.35p ps=1.7u pd=1.7u}
C {lab_pin.sym} 860 3170 0 1 {name=l326 lab=dly}
C {lab_pin.sym} 820 3200 0 0 {name=l327 lab=clrb}
C {lab_pin.sym} 860 3230 0 1 {name=l328 lab=vss}
C {lab_pin.sym} 860 3200 0 1 {name=l329 lab=vss}
T {clr, one gate later} 930 3180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 3200 0 0 {name=MIP3 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.7p ad=0.7p ps=2.7u pd=2.7u}
C {lab_pin.sym} 1280 3230 0 1 {name=l330 lab=dlyb}
C {lab_pin.sym} 1240 3200 0 0 {name=l331 lab=dly}
C {lab_pin.sym} 1280 3170 0 1 {name=l332 lab=vdd}
C {lab_pin.sym} 1280 3200 0 1 {name=l333 lab=vdd}
T {steering, sig side} 1350 3180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 3400 0 0 {name=MIN3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.35p ad=0.35p ps=1.7u pd=1.7u}
C {lab_pin.sym} 20 3370 0 1 {name=l334 lab=dlyb}
C {lab_pin.sym} -20 3400 0 0 {name=l335 lab=dly}
C {lab_pin.sym} 20 3430 0 1 {name=l336 lab=vss}
C {lab_pin.sym} 20 3400 0 1 {name=l337 lab=vss}
T {steering, sig side} 90 3380 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 420 3400 0 0 {name=RDL w=0.5u l=150u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 3370 0 1 {name=l338 lab=dly}
C {lab_pin.sym} 420 3430 0 1 {name=l339 lab=rc}
T {204 kohm, latch release delay} 510 3380 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 840 3400 0 0 {name=CDL model=cap_cmim w=8.2u l=8.2u m=1 spiceprefix=X}
C {lab_pin.sym} 840 3370 0 1 {name=l340 lab=rc}
C {lab_pin.sym} 840 3430 0 1 {name=l341 lab=vss}
T {0.1 pF, 20 ns with RDL} 930 3380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 3400 0 0 {name=MIP4 l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.35p ad=0.35p ps=1.7u pd=1.7u}
C {lab_pin.sym} 1280 3430 0 1 {name=l342 lab=rcb}
C {lab_pin.sym} 1240 3400 0 0 {name=l343 lab=rc}
C {lab_pin.sym} 1280 3370 0 1 {name=l344 lab=vdd}
C {lab_pin.sym} 1280 3400 0 1 {name=l345 lab=vdd}
T {long channel, slow ramp at its input} 1350 3380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 3600 0 0 {name=MIN4 l=2u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.175p ad=0.175p ps=1.2u pd=1.2u}
C {lab_pin.sym} 20 3570 0 1 {name=l346 lab=rcb}
C {lab_pin.sym} -20 3600 0 0 {name=l347 lab=rc}
C {lab_pin.sym} 20 3630 0 1 {name=l348 lab=vss}
C {lab_pin.sym} 20 3600 0 1 {name=l349 lab=vss}
T {long channel, slow ramp at its input} 90 3580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 3600 0 0 {name=MIP5 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.7p ad=0.7p ps=2.7u pd=2.7u}
C {lab_pin.sym} 440 3630 0 1 {name=l350 lab=clrd}
C {lab_pin.sym} 400 3600 0 0 {name=l351 lab=rcb}
C {lab_pin.sym} 440 3570 0 1 {name=l352 lab=vdd}
C {lab_pin.sym} 440 3600 0 1 {name=l353 lab=vdd}
T {clr held 20 ns longer} 510 3580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 3600 0 0 {name=MIN5 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.35p ad=0.35p ps=1.7u pd=1.7u}
C {lab_pin.sym} 860 3570 0 1 {name=l354 lab=clrd}
C {lab_pin.sym} 820 3600 0 0 {name=l355 lab=rcb}
C {lab_pin.sym} 860 3630 0 1 {name=l356 lab=vss}
C {lab_pin.sym} 860 3600 0 1 {name=l357 lab=vss}
T {clr held 20 ns longer} 930 3580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 3600 0 0 {name=MQP1 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.4p ad=1.4p ps=4.7u pd=4.7u}
C {lab_pin.sym} 1280 3630 0 1 {name=l358 lab=q1}
C {lab_pin.sym} 1240 3600 0 0 {name=l359 lab=clr}
C {lab_pin.sym} 1280 3570 0 1 {name=l360 lab=vdd}
C {lab_pin.sym} 1280 3600 0 1 {name=l361 lab=vdd}
T {nor latch, q side} 1350 3580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 3800 0 0 {name=MQP3 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.4p ad=1.4p ps=4.7u pd=4.7u}
C {lab_pin.sym} 20 3830 0 1 {name=l362 lab=q3}
C {lab_pin.sym} -20 3800 0 0 {name=l363 lab=clrd}
C {lab_pin.sym} 20 3770 0 1 {name=l364 lab=q1}
C {lab_pin.sym} 20 3800 0 1 {name=l365 lab=vdd}
T {nor latch, q side} 90 3780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 3800 0 0 {name=MQP2 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.4p ad=1.4p ps=4.7u pd=4.7u}
C {lab_pin.sym} 440 3830 0 1 {name=l366 lab=q}
C {lab_pin.sym} 400 3800 0 0 {name=l367 lab=qb}
C {lab_pin.sym} 440 3770 0 1 {name=l368 lab=q3}
C {lab_pin.sym} 440 3800 0 1 {name=l369 lab=vdd}
T {nor latch, q side} 510 3780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 3800 0 0 {name=MQN1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.35p ad=0.35p ps=1.7u pd=1.7u}
C {lab_pin.sym} 860 3770 0 1 {name=l370 lab=q}
C {lab_pin.sym} 820 3800 0 0 {name=l371 lab=clr}
C {lab_pin.sym} 860 3830 0 1 {name=l372 lab=vss}
C {lab_pin.sym} 860 3800 0 1 {name=l373 lab=vss}
T {clr wins} 930 3780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 3800 0 0 {name=MQN3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.35p ad=0.35p ps=1.7u pd=1.7u}
C {lab_pin.sym} 1280 3770 0 1 {name=l374 lab=q}
C {lab_pin.sym} 1240 3800 0 0 {name=l375 lab=clrd}
C {lab_pin.sym} 1280 3830 0 1 {name=l376 lab=vss}
C {lab_pin.sym} 1280 3800 0 1 {name=l377 lab=vss}
T {held clear until the threshold settles} 1350 3780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 4000 0 0 {name=MQN2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.35p ad=0.35p ps=1.7u pd=1.7u}
C {lab_pin.sym} 20 3970 0 1 {name=l378 lab=q}
C {lab_pin.sym} -20 4000 0 0 {name=l379 lab=qb}
C {lab_pin.sym} 20 4030 0 1 {name=l380 lab=vss}
C {lab_pin.sym} 20 4000 0 1 {name=l381 lab=vss}
T {nor latch, q side} 90 3980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 4000 0 0 {name=MRP1 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.4p ad=1.4p ps=4.7u pd=4.7u}
C {lab_pin.sym} 440 4030 0 1 {name=l382 lab=r1n}
C {lab_pin.sym} 400 4000 0 0 {name=l383 lab=s}
C {lab_pin.sym} 440 3970 0 1 {name=l384 lab=vdd}
C {lab_pin.sym} 440 4000 0 1 {name=l385 lab=vdd}
T {nor latch, qb side} 510 3980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 4000 0 0 {name=MRP2 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.4p ad=1.4p ps=4.7u pd=4.7u}
C {lab_pin.sym} 860 4030 0 1 {name=l386 lab=qb}
C {lab_pin.sym} 820 4000 0 0 {name=l387 lab=q}
C {lab_pin.sym} 860 3970 0 1 {name=l388 lab=r1n}
C {lab_pin.sym} 860 4000 0 1 {name=l389 lab=vdd}
T {nor latch, qb side} 930 3980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 4000 0 0 {name=MRN1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.35p ad=0.35p ps=1.7u pd=1.7u}
C {lab_pin.sym} 1280 3970 0 1 {name=l390 lab=qb}
C {lab_pin.sym} 1240 4000 0 0 {name=l391 lab=s}
C {lab_pin.sym} 1280 4030 0 1 {name=l392 lab=vss}
C {lab_pin.sym} 1280 4000 0 1 {name=l393 lab=vss}
T {set pulls qb low} 1350 3980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 4200 0 0 {name=MRN2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.35p ad=0.35p ps=1.7u pd=1.7u}
C {lab_pin.sym} 20 4170 0 1 {name=l394 lab=qb}
C {lab_pin.sym} -20 4200 0 0 {name=l395 lab=q}
C {lab_pin.sym} 20 4230 0 1 {name=l396 lab=vss}
C {lab_pin.sym} 20 4200 0 1 {name=l397 lab=vss}
T {nor latch, qb side} 90 4180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 4200 0 0 {name=MO1P l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.7p ad=0.7p ps=2.7u pd=2.7u}
C {lab_pin.sym} 440 4230 0 1 {name=l398 lab=qn}
C {lab_pin.sym} 400 4200 0 0 {name=l399 lab=q}
C {lab_pin.sym} 440 4170 0 1 {name=l400 lab=vdd}
C {lab_pin.sym} 440 4200 0 1 {name=l401 lab=vdd}
T {output buffer} 510 4180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 4200 0 0 {name=MO1N l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.35p ad=0.35p ps=1.7u pd=1.7u}
C {lab_pin.sym} 860 4170 0 1 {name=l402 lab=qn}
C {lab_pin.sym} 820 4200 0 0 {name=l403 lab=q}
C {lab_pin.sym} 860 4230 0 1 {name=l404 lab=vss}
C {lab_pin.sym} 860 4200 0 1 {name=l405 lab=vss}
T {output buffer} 930 4180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 4200 0 0 {name=MO2P l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.4p ad=1.4p ps=4.7u pd=4.7u}
C {lab_pin.sym} 1280 4230 0 1 {name=l406 lab=flag}
C {lab_pin.sym} 1240 4200 0 0 {name=l407 lab=qn}
C {lab_pin.sym} 1280 4170 0 1 {name=l408 lab=vdd}
C {lab_pin.sym} 1280 4200 0 1 {name=l409 lab=vdd}
T {drives lvl_dn} 1350 4180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 4400 0 0 {name=MO2N l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.7p ad=0.7p ps=2.7u pd=2.7u}
C {lab_pin.sym} 20 4370 0 1 {name=l410 lab=flag}
C {lab_pin.sym} -20 4400 0 0 {name=l411 lab=qn}
C {lab_pin.sym} 20 4430 0 1 {name=l412 lab=vss}
C {lab_pin.sym} 20 4400 0 1 {name=l413 lab=vss}
T {drives lvl_dn} 90 4380 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 420 4400 0 0 {name=CW1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 420 4370 0 1 {name=l414 lab=sd}
C {lab_pin.sym} 420 4430 0 1 {name=l415 lab=vss}
T {delay node route} 510 4380 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 840 4400 0 0 {name=CW2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 840 4370 0 1 {name=l416 lab=a1}
C {lab_pin.sym} 840 4430 0 1 {name=l417 lab=vss}
T {preamp output} 930 4380 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1260 4400 0 0 {name=CW3 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1260 4370 0 1 {name=l418 lab=a2}
C {lab_pin.sym} 1260 4430 0 1 {name=l419 lab=vss}
T {preamp output} 1350 4380 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 4600 0 0 {name=CW4 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 0 4570 0 1 {name=l420 lab=b1}
C {lab_pin.sym} 0 4630 0 1 {name=l421 lab=vss}
T {second stage output} 90 4580 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 420 4600 0 0 {name=CW5 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 420 4570 0 1 {name=l422 lab=b2}
C {lab_pin.sym} 420 4630 0 1 {name=l423 lab=vss}
T {second stage output} 510 4580 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 840 4600 0 0 {name=CW6 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 840 4570 0 1 {name=l424 lab=ith}
C {lab_pin.sym} 840 4630 0 1 {name=l425 lab=vss}
T {threshold route} 930 4580 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1260 4600 0 0 {name=CC1 model=cap_cmim w=11.5u l=11.5u m=1 spiceprefix=X}
C {lab_pin.sym} 1260 4570 0 1 {name=l426 lab=c1}
C {lab_pin.sym} 1260 4630 0 1 {name=l427 lab=k1}
T {0.2 pF offset store, keeps the third stage's offset off the last pair} 1350 4580 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 4800 0 0 {name=CC2 model=cap_cmim w=11.5u l=11.5u m=1 spiceprefix=X}
C {lab_pin.sym} 0 4770 0 1 {name=l428 lab=c2}
C {lab_pin.sym} 0 4830 0 1 {name=l429 lab=k2}
T {0.2 pF offset store, keeps the third stage's offset off the last pair} 90 4780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 4800 0 0 {name=MZ5 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.35p ad=0.35p ps=1.7u pd=1.7u}
C {lab_pin.sym} 440 4770 0 1 {name=l430 lab=k1}
C {lab_pin.sym} 400 4800 0 0 {name=l431 lab=clr}
C {lab_pin.sym} 440 4830 0 1 {name=l432 lab=vb}
C {lab_pin.sym} 440 4800 0 1 {name=l433 lab=vss}
T {auto-zero switch, small for little charge} 510 4780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 4800 0 0 {name=MZ6 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.35p ad=0.35p ps=1.7u pd=1.7u}
C {lab_pin.sym} 860 4770 0 1 {name=l434 lab=k2}
C {lab_pin.sym} 820 4800 0 0 {name=l435 lab=clr}
C {lab_pin.sym} 860 4830 0 1 {name=l436 lab=vb}
C {lab_pin.sym} 860 4800 0 1 {name=l437 lab=vss}
T {auto-zero switch, small for little charge} 930 4780 0 0 0.2 0.2 {}
