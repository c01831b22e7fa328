v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=sig}
C {ipin.sym} -400 40 0 0 {name=p2 lab=clr}
C {opin.sym} -400 80 0 0 {name=p3 lab=flag}
C {ipin.sym} -400 120 0 0 {name=p4 lab=ibias}
C {iopin.sym} -400 160 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 200 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MB l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.5p ad=3.5p ps=10.7u pd=10.7u}
C {lab_pin.sym} 20 -30 0 1 {name=l100 lab=ibias}
C {lab_pin.sym} -20 0 0 0 {name=l101 lab=ibias}
C {lab_pin.sym} 20 30 0 1 {name=l102 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l103 lab=vss}
T {20 uA reference diode} 90 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 0 0 0 {name=MTH l=7.2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.35p ad=0.35p ps=1.7u pd=1.7u}
C {lab_pin.sym} 440 -30 0 1 {name=l104 lab=sd}
C {lab_pin.sym} 400 0 0 0 {name=l105 lab=ibias}
C {lab_pin.sym} 440 30 0 1 {name=l106 lab=vss}
C {lab_pin.sym} 440 0 0 1 {name=l107 lab=vss}
T {0.32 uA, threshold of 2.2 mV across RD} 510 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 840 0 0 0 {name=RD w=2u l=52u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 -30 0 1 {name=l108 lab=sig}
C {lab_pin.sym} 840 30 0 1 {name=l109 lab=sd}
T {6.8 kohm, delay 8.5 ns with CD and the input gate} 930 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1260 0 0 0 {name=CD model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 1260 -30 0 1 {name=l110 lab=sd}
C {lab_pin.sym} 1260 30 0 1 {name=l111 lab=vss}
T {0.6 pF delay cap} 1350 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=MAT l=1u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=7p ad=5p ps=21.4u pd=1u}
C {lab_pin.sym} 20 170 0 1 {name=l112 lab=ta}
C {lab_pin.sym} -20 200 0 0 {name=l113 lab=ibias}
C {lab_pin.sym} 20 230 0 1 {name=l114 lab=vss}
C {lab_pin.sym} 20 200 0 1 {name=l115 lab=vss}
T {40 uA preamp tail} 90 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 200 0 0 {name=MA1 l=2u w=100u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=27p ad=25p ps=25.4u pd=5u}
C {lab_pin.sym} 440 170 0 1 {name=l116 lab=k1}
C {lab_pin.sym} 400 200 0 0 {name=l117 lab=sd}
C {lab_pin.sym} 440 230 0 1 {name=l118 lab=ta}
C {lab_pin.sym} 440 200 0 1 {name=l119 lab=vss}
T {200 um2 for 0.5 mV offset} 510 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 200 0 0 {name=MA2 l=2u w=100u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=27p ad=25p ps=25.4u pd=5u}
C {lab_pin.sym} 860 170 0 1 {name=l120 lab=k2}
C {lab_pin.sym} 820 200 0 0 {name=l121 lab=sig}
C {lab_pin.sym} 860 230 0 1 {name=l122 lab=ta}
C {lab_pin.sym} 860 200 0 1 {name=l123 lab=vss}
T {matched to MA1} 930 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 200 0 0 {name=MK1 l=0.45u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=7p ad=5p ps=21.4u pd=1u}
C {lab_pin.sym} 1280 170 0 1 {name=l124 lab=a1}
C {lab_pin.sym} 1240 200 0 0 {name=l125 lab=vcas}
C {lab_pin.sym} 1280 230 0 1 {name=l126 lab=k1}
C {lab_pin.sym} 1280 200 0 1 {name=l127 lab=vss}
T {cascode, keeps Miller off the delay node} 1350 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 400 0 0 {name=MK2 l=0.45u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=7p ad=5p ps=21.4u pd=1u}
C {lab_pin.sym} 20 370 0 1 {name=l128 lab=a2}
C {lab_pin.sym} -20 400 0 0 {name=l129 lab=vcas}
C {lab_pin.sym} 20 430 0 1 {name=l130 lab=k2}
C {lab_pin.sym} 20 400 0 1 {name=l131 lab=vss}
T {cascode} 90 380 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 420 400 0 0 {name=RK1 w=0.5u l=150u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 370 0 1 {name=l132 lab=vdd}
C {lab_pin.sym} 420 430 0 1 {name=l133 lab=vcas}
T {cascode bias at 0.65 vdd} 510 380 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 840 400 0 0 {name=RK2 w=0.5u l=280u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 370 0 1 {name=l134 lab=vcas}
C {lab_pin.sym} 840 430 0 1 {name=l135 lab=vss}
T {divider bottom} 930 380 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1260 400 0 0 {name=RA1 w=1u l=115u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 370 0 1 {name=l136 lab=vdd}
C {lab_pin.sym} 1260 430 0 1 {name=l137 lab=a1}
T {30 kohm load, pole near 100 MHz} 1350 380 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 600 0 0 {name=RA2 w=1u l=115u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 570 0 1 {name=l138 lab=vdd}
C {lab_pin.sym} 0 630 0 1 {name=l139 lab=a2}
T {30 kohm load} 90 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 600 0 0 {name=MBT l=1u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=7p ad=5p ps=21.4u pd=1u}
C {lab_pin.sym} 440 570 0 1 {name=l140 lab=tb}
C {lab_pin.sym} 400 600 0 0 {name=l141 lab=ibias}
C {lab_pin.sym} 440 630 0 1 {name=l142 lab=vss}
C {lab_pin.sym} 440 600 0 1 {name=l143 lab=vss}
T {40 uA tail} 510 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 600 0 0 {name=MB1 l=1u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=7p ad=5p ps=21.4u pd=1u}
C {lab_pin.sym} 860 570 0 1 {name=l144 lab=b1}
C {lab_pin.sym} 820 600 0 0 {name=l145 lab=a1}
C {lab_pin.sym} 860 630 0 1 {name=l146 lab=tb}
C {lab_pin.sym} 860 600 0 1 {name=l147 lab=vss}
T {offset below 0.1 mV at the input} 930 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 600 0 0 {name=MB2 l=1u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=7p ad=5p ps=21.4u pd=1u}
C {lab_pin.sym} 1280 570 0 1 {name=l148 lab=b2}
C {lab_pin.sym} 1240 600 0 0 {name=l149 lab=a2}
C {lab_pin.sym} 1280 630 0 1 {name=l150 lab=tb}
C {lab_pin.sym} 1280 600 0 1 {name=l151 lab=vss}
T {matched to MB1} 1350 580 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 800 0 0 {name=RB1 w=1u l=115u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 770 0 1 {name=l152 lab=vdd}
C {lab_pin.sym} 0 830 0 1 {name=l153 lab=b1}
T {30 kohm load} 90 780 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 800 0 0 {name=RB2 w=1u l=115u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 770 0 1 {name=l154 lab=vdd}
C {lab_pin.sym} 420 830 0 1 {name=l155 lab=b2}
T {30 kohm load} 510 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 800 0 0 {name=MCT l=1u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=7p ad=5p ps=21.4u pd=1u}
C {lab_pin.sym} 860 770 0 1 {name=l156 lab=tc}
C {lab_pin.sym} 820 800 0 0 {name=l157 lab=ibias}
C {lab_pin.sym} 860 830 0 1 {name=l158 lab=vss}
C {lab_pin.sym} 860 800 0 1 {name=l159 lab=vss}
T {40 uA tail} 930 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 800 0 0 {name=MC1 l=0.5u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.5p ad=3.5p ps=10.7u pd=10.7u}
C {lab_pin.sym} 1280 770 0 1 {name=l160 lab=c1}
C {lab_pin.sym} 1240 800 0 0 {name=l161 lab=b1}
C {lab_pin.sym} 1280 830 0 1 {name=l162 lab=tc}
C {lab_pin.sym} 1280 800 0 1 {name=l163 lab=vss}
T {third gain stage} 1350 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1000 0 0 {name=MC2 l=0.5u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.5p ad=3.5p ps=10.7u pd=10.7u}
C {lab_pin.sym} 20 970 0 1 {name=l164 lab=c2}
C {lab_pin.sym} -20 1000 0 0 {name=l165 lab=b2}
C {lab_pin.sym} 20 1030 0 1 {name=l166 lab=tc}
C {lab_pin.sym} 20 1000 0 1 {name=l167 lab=vss}
T {third gain stage} 90 980 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 1000 0 0 {name=RC1 w=1u l=115u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 970 0 1 {name=l168 lab=vdd}
C {lab_pin.sym} 420 1030 0 1 {name=l169 lab=c1}
T {30 kohm load} 510 980 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 840 1000 0 0 {name=RC2 w=1u l=115u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 970 0 1 {name=l170 lab=vdd}
C {lab_pin.sym} 840 1030 0 1 {name=l171 lab=c2}
T {30 kohm load} 930 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 1000 0 0 {name=MDT l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.5p ad=3.5p ps=10.7u pd=10.7u}
C {lab_pin.sym} 1280 970 0 1 {name=l172 lab=td}
C {lab_pin.sym} 1240 1000 0 0 {name=l173 lab=ibias}
C {lab_pin.sym} 1280 1030 0 1 {name=l174 lab=vss}
C {lab_pin.sym} 1280 1000 0 1 {name=l175 lab=vss}
T {20 uA tail} 1350 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1200 0 0 {name=MD1 l=0.5u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.5p ad=3.5p ps=10.7u pd=10.7u}
C {lab_pin.sym} 20 1170 0 1 {name=l176 lab=vdd}
C {lab_pin.sym} -20 1200 0 0 {name=l177 lab=c1}
C {lab_pin.sym} 20 1230 0 1 {name=l178 lab=td}
C {lab_pin.sym} 20 1200 0 1 {name=l179 lab=vss}
T {dummy side of the last pair} 90 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 1200 0 0 {name=MD2 l=0.5u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.5p ad=3.5p ps=10.7u pd=10.7u}
C {lab_pin.sym} 440 1170 0 1 {name=l180 lab=d2}
C {lab_pin.sym} 400 1200 0 0 {name=l181 lab=c2}
C {lab_pin.sym} 440 1230 0 1 {name=l182 lab=td}
C {lab_pin.sym} 440 1200 0 1 {name=l183 lab=vss}
T {flag side of the last pair} 510 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 1200 0 0 {name=MDP1 l=0.5u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.75p ad=1.75p ps=5.7u pd=5.7u}
C {lab_pin.sym} 860 1170 0 1 {name=l184 lab=vdd}
C {lab_pin.sym} 820 1200 0 0 {name=l185 lab=d2}
C {lab_pin.sym} 860 1230 0 1 {name=l186 lab=co}
C {lab_pin.sym} 860 1200 0 1 {name=l187 lab=vdd}
T {mirror out, 20 uA against 10 uA} 930 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 1200 0 0 {name=MDP2 l=0.5u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.75p ad=1.75p ps=5.7u pd=5.7u}
C {lab_pin.sym} 1280 1170 0 1 {name=l188 lab=vdd}
C {lab_pin.sym} 1240 1200 0 0 {name=l189 lab=d2}
C {lab_pin.sym} 1280 1230 0 1 {name=l190 lab=d2}
C {lab_pin.sym} 1280 1200 0 1 {name=l191 lab=vdd}
T {mirror diode} 1350 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1400 0 0 {name=MDS l=1u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.75p ad=1.75p ps=5.7u pd=5.7u}
C {lab_pin.sym} 20 1370 0 1 {name=l192 lab=co}
C {lab_pin.sym} -20 1400 0 0 {name=l193 lab=ibias}
C {lab_pin.sym} 20 1430 0 1 {name=l194 lab=vss}
C {lab_pin.sym} 20 1400 0 1 {name=l195 lab=vss}
T {10 uA pull-down, rail-to-rail co} 90 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 1400 0 0 {name=MSP1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.7p ad=0.7p ps=2.7u pd=2.7u}
C {lab_pin.sym} 440 1370 0 1 {name=l196 lab=vdd}
C {lab_pin.sym} 400 1400 0 0 {name=l197 lab=co}
C {lab_pin.sym} 440 1430 0 1 {name=l198 lab=sn}
C {lab_pin.sym} 440 1400 0 1 {name=l199 lab=vdd}
T {set buffer} 510 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 1400 0 0 {name=MSN1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.35p ad=0.35p ps=1.7u pd=1.7u}
C {lab_pin.sym} 860 1370 0 1 {name=l200 lab=sn}
C {lab_pin.sym} 820 1400 0 0 {name=l201 lab=co}
C {lab_pin.sym} 860 1430 0 1 {name=l202 lab=vss}
C {lab_pin.sym} 860 1400 0 1 {name=l203 lab=vss}
T {set buffer} 930 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 1400 0 0 {name=MSP l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.7p ad=0.7p ps=2.7u pd=2.7u}
C {lab_pin.sym} 1280 1370 0 1 {name=l204 lab=vdd}
C {lab_pin.sym} 1240 1400 0 0 {name=l205 lab=sn}
C {lab_pin.sym} 1280 1430 0 1 {name=l206 lab=s}
C {lab_pin.sym} 1280 1400 0 1 {name=l207 lab=vdd}
T {set buffer} 1350 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1600 0 0 {name=MSN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.35p ad=0.35p ps=1.7u pd=1.7u}
C {lab_pin.sym} 20 1570 0 1 {name=l208 lab=s}
C {lab_pin.sym} -20 1600 0 0 {name=l209 lab=sn}
C {lab_pin.sym} 20 1630 0 1 {name=l210 lab=vss}
C {lab_pin.sym} 20 1600 0 1 {name=l211 lab=vss}
T {set buffer} 90 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 1600 0 0 {name=MQP1 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.4p ad=1.4p ps=4.7u pd=4.7u}
C {lab_pin.sym} 440 1570 0 1 {name=l212 lab=vdd}
C {lab_pin.sym} 400 1600 0 0 {name=l213 lab=clr}
C {lab_pin.sym} 440 1630 0 1 {name=l214 lab=q1}
C {lab_pin.sym} 440 1600 0 1 {name=l215 lab=vdd}
T {nor latch, q side} 510 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 1600 0 0 {name=MQP2 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.4p ad=1.4p ps=4.7u pd=4.7u}
C {lab_pin.sym} 860 1570 0 1 {name=l216 lab=q1}
C {lab_pin.sym} 820 1600 0 0 {name=l217 lab=qb}
C {lab_pin.sym} 860 1630 0 1 {name=l218 lab=q}
C {lab_pin.sym} 860 1600 0 1 {name=l219 lab=vdd}
T {nor latch, q side} 930 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 1600 0 0 {name=MQN1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.35p ad=0.35p ps=1.7u pd=1.7u}
C {lab_pin.sym} 1280 1570 0 1 {name=l220 lab=q}
C {lab_pin.sym} 1240 1600 0 0 {name=l221 lab=clr}
C {lab_pin.sym} 1280 1630 0 1 {name=l222 lab=vss}
C {lab_pin.sym} 1280 1600 0 1 {name=l223 lab=vss}
T {clr wins} 1350 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1800 0 0 {name=MQN2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.35p ad=0.35p ps=1.7u pd=1.7u}
C {lab_pin.sym} 20 1770 0 1 {name=l224 lab=q}
C {lab_pin.sym} -20 1800 0 0 {name=l225 lab=qb}
C {lab_pin.sym} 20 1830 0 1 {name=l226 lab=vss}
C {lab_pin.sym} 20 1800 0 1 {name=l227 lab=vss}
T {nor latch, q side} 90 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 1800 0 0 {name=MRP1 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.4p ad=1.4p ps=4.7u pd=4.7u}
C {lab_pin.sym} 440 1770 0 1 {name=l228 lab=vdd}
C {lab_pin.sym} 400 1800 0 0 {name=l229 lab=s}
C {lab_pin.sym} 440 1830 0 1 {name=l230 lab=r1}
C {lab_pin.sym} 440 1800 0 1 {name=l231 lab=vdd}
T {nor latch, qb side} 510 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 1800 0 0 {name=MRP2 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.4p ad=1.4p ps=4.7u pd=4.7u}
C {lab_pin.sym} 860 1770 0 1 {name=l232 lab=r1}
C {lab_pin.sym} 820 1800 0 0 {name=l233 lab=q}
C {lab_pin.sym} 860 1830 0 1 {name=l234 lab=qb}
C {lab_pin.sym} 860 1800 0 1 {name=l235 lab=vdd}
T {nor latch, qb side} 930 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 1800 0 0 {name=MRN1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.35p ad=0.35p ps=1.7u pd=1.7u}
C {lab_pin.sym} 1280 1770 0 1 {name=l236 lab=qb}
C {lab_pin.sym} 1240 1800 0 0 {name=l237 lab=s}
C {lab_pin.sym} 1280 1830 0 1 {name=l238 lab=vss}
C {lab_pin.sym} 1280 1800 0 1 {name=l239 lab=vss}
T {set pulls qb low} 1350 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2000 0 0 {name=MRN2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.35p ad=0.35p ps=1.7u pd=1.7u}
C {lab_pin.sym} 20 1970 0 1 {name=l240 lab=qb}
C {lab_pin.sym} -20 2000 0 0 {name=l241 lab=q}
C {lab_pin.sym} 20 2030 0 1 {name=l242 lab=vss}
C {lab_pin.sym} 20 2000 0 1 {name=l243 lab=vss}
T {nor latch, qb side} 90 1980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 2000 0 0 {name=MO1P l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.7p ad=0.7p ps=2.7u pd=2.7u}
C {lab_pin.sym} 440 1970 0 1 {name=l244 lab=vdd}
C {lab_pin.sym} 400 2000 0 0 {name=l245 lab=q}
C {lab_pin.sym} 440 2030 0 1 {name=l246 lab=qn}
C {lab_pin.sym} 440 2000 0 1 {name=l247 lab=vdd}
T {output buffer} 510 1980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 2000 0 0 {name=MO1N l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.35p ad=0.35p ps=1.7u pd=1.7u}
C {lab_pin.sym} 860 1970 0 1 {name=l248 lab=qn}
C {lab_pin.sym} 820 2000 0 0 {name=l249 lab=q}
C {lab_pin.sym} 860 2030 0 1 {name=l250 lab=vss}
C {lab_pin.sym} 860 2000 0 1 {name=l251 lab=vss}
T {output buffer} 930 1980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 2000 0 0 {name=MO2P l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.4p ad=1.4p ps=4.7u pd=4.7u}
C {lab_pin.sym} 1280 1970 0 1 {name=l252 lab=vdd}
C {lab_pin.sym} 1240 2000 0 0 {name=l253 lab=qn}
C {lab_pin.sym} 1280 2030 0 1 {name=l254 lab=flag}
C {lab_pin.sym} 1280 2000 0 1 {name=l255 lab=vdd}
T {drives lvl_dn} 1350 1980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2200 0 0 {name=MO2N l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.7p ad=0.7p ps=2.7u pd=2.7u}
C {lab_pin.sym} 20 2170 0 1 {name=l256 lab=flag}
C {lab_pin.sym} -20 2200 0 0 {name=l257 lab=qn}
C {lab_pin.sym} 20 2230 0 1 {name=l258 lab=vss}
C {lab_pin.sym} 20 2200 0 1 {name=l259 lab=vss}
T {drives lvl_dn} 90 2180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 420 2200 0 0 {name=CW1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 420 2170 0 1 {name=l260 lab=sd}
C {lab_pin.sym} 420 2230 0 1 {name=l261 lab=vss}
T {delay node route} 510 2180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 840 2200 0 0 {name=CW2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 840 2170 0 1 {name=l262 lab=a1}
C {lab_pin.sym} 840 2230 0 1 {name=l263 lab=vss}
T {preamp output} 930 2180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1260 2200 0 0 {name=CW3 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1260 2170 0 1 {name=l264 lab=a2}
C {lab_pin.sym} 1260 2230 0 1 {name=l265 lab=vss}
T {preamp output} 1350 2180 0 0 0.2 0.2 {}
