v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 40 0 0 {name=p2 lab=inn}
C {opin.sym} -400 80 0 0 {name=p3 lab=outp}
C {opin.sym} -400 120 0 0 {name=p4 lab=outn}
C {ipin.sym} -400 160 0 0 {name=p5 lab=ibias}
C {ipin.sym} -400 280 0 0 {name=p99 lab=pd}
C {iopin.sym} -400 200 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 240 0 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MB1 l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.5p ad=3.5p ps=10.7u pd=10.7u}
C {lab_pin.sym} 20 -30 0 1 {name=l100 lab=ibias}
C {lab_pin.sym} -20 0 0 0 {name=l101 lab=ibias}
C {lab_pin.sym} 20 30 0 1 {name=l102 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l103 lab=vss}
T {20 uA reference diode} 90 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 0 0 0 {name=MB2 l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.5p ad=3.5p ps=10.7u pd=10.7u}
C {lab_pin.sym} 440 -30 0 1 {name=l104 lab=vbp0}
C {lab_pin.sym} 400 0 0 0 {name=l105 lab=ibias}
C {lab_pin.sym} 440 30 0 1 {name=l106 lab=vss}
C {lab_pin.sym} 440 0 0 1 {name=l107 lab=vss}
T {20 uA to the pmos reference} 510 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 0 0 0 {name=MB3 l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.5p ad=3.5p ps=10.7u pd=10.7u}
C {lab_pin.sym} 860 -30 0 1 {name=l108 lab=vdd}
C {lab_pin.sym} 820 0 0 0 {name=l109 lab=vbp0}
C {lab_pin.sym} 860 30 0 1 {name=l110 lab=vbp0}
C {lab_pin.sym} 860 0 0 1 {name=l111 lab=vdd}
T {pmos reference diode} 930 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 0 0 0 {name=MB4 l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.5p ad=3.5p ps=10.7u pd=10.7u}
C {lab_pin.sym} 1280 -30 0 1 {name=l112 lab=vdd}
C {lab_pin.sym} 1240 0 0 0 {name=l113 lab=vbp}
C {lab_pin.sym} 1280 30 0 1 {name=l114 lab=vbnc}
C {lab_pin.sym} 1280 0 0 1 {name=l115 lab=vdd}
T {20 uA into the nmos cascode bias} 1350 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 200 0 0 {name=RB4 w=1u l=60u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 170 0 1 {name=l116 lab=vbnc}
C {lab_pin.sym} 0 230 0 1 {name=l117 lab=vbnd}
T {0.31 V of sink headroom} 90 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 200 0 0 {name=MB5 l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.5p ad=3.5p ps=10.7u pd=10.7u}
C {lab_pin.sym} 440 170 0 1 {name=l118 lab=vbnd}
C {lab_pin.sym} 400 200 0 0 {name=l119 lab=vbnd}
C {lab_pin.sym} 440 230 0 1 {name=l120 lab=vss}
C {lab_pin.sym} 440 200 0 1 {name=l121 lab=vss}
T {cascode bias diode} 510 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 200 0 0 {name=MB6 l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.5p ad=3.5p ps=10.7u pd=10.7u}
C {lab_pin.sym} 860 170 0 1 {name=l122 lab=vbpc}
C {lab_pin.sym} 820 200 0 0 {name=l123 lab=vbn}
C {lab_pin.sym} 860 230 0 1 {name=l124 lab=vss}
C {lab_pin.sym} 860 200 0 1 {name=l125 lab=vss}
T {20 uA out of the pmos cascode bias} 930 180 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1260 200 0 0 {name=RB6 w=1u l=60u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 170 0 1 {name=l126 lab=vbpd}
C {lab_pin.sym} 1260 230 0 1 {name=l127 lab=vbpc}
T {0.31 V of source headroom} 1350 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 400 0 0 {name=MB7 l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.5p ad=3.5p ps=10.7u pd=10.7u}
C {lab_pin.sym} 20 370 0 1 {name=l128 lab=vdd}
C {lab_pin.sym} -20 400 0 0 {name=l129 lab=vbpd}
C {lab_pin.sym} 20 430 0 1 {name=l130 lab=vbpd}
C {lab_pin.sym} 20 400 0 1 {name=l131 lab=vdd}
T {cascode bias diode} 90 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 400 0 0 {name=MT l=1u w=1380u ng=138 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 370 0 1 {name=l132 lab=vdd}
C {lab_pin.sym} 400 400 0 0 {name=l133 lab=vbp}
C {lab_pin.sym} 440 430 0 1 {name=l134 lab=tail}
C {lab_pin.sym} 440 400 0 1 {name=l135 lab=vdd}
T {3.1 mA tail (tt), 138x reference: the rise at ss_hot sets it, and 18 mW leaves no more once the output branches carry 0.44 mA} 510 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 400 0 0 {name=M1 l=0.45u w=2700u ng=270 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=677.7p ad=675p ps=162.54u pd=135u}
C {lab_pin.sym} 860 370 0 1 {name=l136 lab=tail}
C {lab_pin.sym} 820 400 0 0 {name=l137 lab=inp}
C {lab_pin.sym} 860 430 0 1 {name=l138 lab=f1}
C {lab_pin.sym} 860 400 0 1 {name=l139 lab=tail}
T {1.55 mA (tt) in moderate inversion, so width still buys g_m; 2.8 pF on col} 930 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 400 0 0 {name=M2 l=0.45u w=2700u ng=270 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=677.7p ad=675p ps=162.54u pd=135u}
C {lab_pin.sym} 1280 370 0 1 {name=l140 lab=tail}
C {lab_pin.sym} 1240 400 0 0 {name=l141 lab=inn}
C {lab_pin.sym} 1280 430 0 1 {name=l142 lab=f2}
C {lab_pin.sym} 1280 400 0 1 {name=l143 lab=tail}
T {matched to M1} 1350 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 600 0 0 {name=MN1A l=1u w=670u ng=67 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l144 lab=f1}
C {lab_pin.sym} -20 600 0 0 {name=l145 lab=vbn}
C {lab_pin.sym} 20 630 0 1 {name=l146 lab=vss}
C {lab_pin.sym} 20 600 0 1 {name=l147 lab=vss}
T {fixed part of the folding sink} 90 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 600 0 0 {name=MN2A l=1u w=670u ng=67 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 570 0 1 {name=l148 lab=f2}
C {lab_pin.sym} 400 600 0 0 {name=l149 lab=vbn}
C {lab_pin.sym} 440 630 0 1 {name=l150 lab=vss}
C {lab_pin.sym} 440 600 0 1 {name=l151 lab=vss}
T {fixed part of the folding sink} 510 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 600 0 0 {name=MN1B l=1u w=370u ng=37 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=93.557p ad=93.557p ps=29.283u pd=29.283u}
C {lab_pin.sym} 860 570 0 1 {name=l152 lab=f1}
C {lab_pin.sym} 820 600 0 0 {name=l153 lab=vcmfb}
C {lab_pin.sym} 860 630 0 1 {name=l154 lab=vss}
C {lab_pin.sym} 860 600 0 1 {name=l155 lab=vss}
T {common-mode controlled part} 930 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 600 0 0 {name=MN2B l=1u w=370u ng=37 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=93.557p ad=93.557p ps=29.283u pd=29.283u}
C {lab_pin.sym} 1280 570 0 1 {name=l156 lab=f2}
C {lab_pin.sym} 1240 600 0 0 {name=l157 lab=vcmfb}
C {lab_pin.sym} 1280 630 0 1 {name=l158 lab=vss}
C {lab_pin.sym} 1280 600 0 1 {name=l159 lab=vss}
T {common-mode controlled part} 1350 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 800 0 0 {name=MC1 l=0.45u w=200u ng=20 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l160 lab=outn}
C {lab_pin.sym} -20 800 0 0 {name=l161 lab=vbnc}
C {lab_pin.sym} 20 830 0 1 {name=l162 lab=f1}
C {lab_pin.sym} 20 800 0 1 {name=l163 lab=vss}
T {nmos cascode, 0.44 mA, as wide as the output branch} 90 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 800 0 0 {name=MC2 l=0.45u w=200u ng=20 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 770 0 1 {name=l164 lab=outp}
C {lab_pin.sym} 400 800 0 0 {name=l165 lab=vbnc}
C {lab_pin.sym} 440 830 0 1 {name=l166 lab=f2}
C {lab_pin.sym} 440 800 0 1 {name=l167 lab=vss}
T {nmos cascode, 0.44 mA, as wide as the output branch} 510 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 800 0 0 {name=MP1 l=1u w=200u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 770 0 1 {name=l168 lab=vdd}
C {lab_pin.sym} 820 800 0 0 {name=l169 lab=vbp}
C {lab_pin.sym} 860 830 0 1 {name=l170 lab=s1}
C {lab_pin.sym} 860 800 0 1 {name=l171 lab=vdd}
T {0.44 mA output branch (tt): 100 photoelectrons at 10 nF need some 16 V/us up on outn, 42 pF; with 0.2 mA outn slewed and the range read 1.030 at ss_cold} 930 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 800 0 0 {name=MP2 l=1u w=200u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 770 0 1 {name=l172 lab=vdd}
C {lab_pin.sym} 1240 800 0 0 {name=l173 lab=vbp}
C {lab_pin.sym} 1280 830 0 1 {name=l174 lab=s2}
C {lab_pin.sym} 1280 800 0 1 {name=l175 lab=vdd}
T {0.44 mA output branch (tt): 100 photoelectrons at 10 nF need some 16 V/us up on outn, 42 pF; with 0.2 mA outn slewed and the range read 1.030 at ss_cold} 1350 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1000 0 0 {name=MPC1 l=0.45u w=200u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l176 lab=s1}
C {lab_pin.sym} -20 1000 0 0 {name=l177 lab=vbpc}
C {lab_pin.sym} 20 1030 0 1 {name=l178 lab=outn}
C {lab_pin.sym} 20 1000 0 1 {name=l179 lab=vdd}
T {pmos cascode, scaled with its source} 90 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 1000 0 0 {name=MPC2 l=0.45u w=200u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 970 0 1 {name=l180 lab=s2}
C {lab_pin.sym} 400 1000 0 0 {name=l181 lab=vbpc}
C {lab_pin.sym} 440 1030 0 1 {name=l182 lab=outp}
C {lab_pin.sym} 440 1000 0 1 {name=l183 lab=vdd}
T {pmos cascode, scaled with its source} 510 980 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 840 1000 0 0 {name=RS1 w=1u l=600u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 970 0 1 {name=l184 lab=outp}
C {lab_pin.sym} 840 1030 0 1 {name=l185 lab=cm}
T {800 kohm sense, light load on outp} 930 980 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1260 1000 0 0 {name=RS2 w=1u l=600u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 970 0 1 {name=l186 lab=outn}
C {lab_pin.sym} 1260 1030 0 1 {name=l187 lab=cm}
T {800 kohm sense} 1350 980 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1200 0 0 {name=CS1 model=cap_cmim w=32u l=32u m=1 spiceprefix=X}
C {lab_pin.sym} 0 1170 0 1 {name=l188 lab=outp}
C {lab_pin.sym} 0 1230 0 1 {name=l189 lab=cm}
T {1.5 pF, shunts the sense resistor noise above 130 kHz} 90 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 420 1200 0 0 {name=CS2 model=cap_cmim w=32u l=32u m=1 spiceprefix=X}
C {lab_pin.sym} 420 1170 0 1 {name=l190 lab=outn}
C {lab_pin.sym} 420 1230 0 1 {name=l191 lab=cm}
T {1.5 pF, shunts the sense resistor noise above 130 kHz} 510 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 840 1200 0 0 {name=RR1 w=0.5u l=340.2u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 1170 0 1 {name=l192 lab=divtop}
C {lab_pin.sym} 840 1230 0 1 {name=l193 lab=vcmref}
T {common mode at 0.44 vdd, 2 uA, so outn keeps its level with outp lifted by RX in hbt_bias} 930 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1260 1200 0 0 {name=RR2 w=0.5u l=267.3u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 1170 0 1 {name=l194 lab=vcmref}
C {lab_pin.sym} 1260 1230 0 1 {name=l195 lab=vss}
T {divider bottom} 1350 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1400 0 0 {name=MCT l=1u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=12p ad=10p ps=22.4u pd=2u}
C {lab_pin.sym} 20 1370 0 1 {name=l196 lab=vdd}
C {lab_pin.sym} -20 1400 0 0 {name=l197 lab=vbp}
C {lab_pin.sym} 20 1430 0 1 {name=l198 lab=ctail}
C {lab_pin.sym} 20 1400 0 1 {name=l199 lab=vdd}
T {80 uA error amp tail} 90 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 1400 0 0 {name=MC3 l=1u w=80u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=22p ad=20p ps=24.4u pd=4u}
C {lab_pin.sym} 440 1370 0 1 {name=l200 lab=ctail}
C {lab_pin.sym} 400 1400 0 0 {name=l201 lab=cm}
C {lab_pin.sym} 440 1430 0 1 {name=l202 lab=vss}
C {lab_pin.sym} 440 1400 0 1 {name=l203 lab=vdd}
T {sense side, wide for gm over the diode's, well on vdd to keep ctail's pole high} 510 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 1400 0 0 {name=MC4 l=1u w=80u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=22p ad=20p ps=24.4u pd=4u}
C {lab_pin.sym} 860 1370 0 1 {name=l204 lab=ctail}
C {lab_pin.sym} 820 1400 0 0 {name=l205 lab=vcmref}
C {lab_pin.sym} 860 1430 0 1 {name=l206 lab=vcmfb}
C {lab_pin.sym} 860 1400 0 1 {name=l207 lab=vdd}
T {reference side drives the sinks} 930 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 1400 0 0 {name=MCD l=2u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=12p ad=10p ps=22.4u pd=2u}
C {lab_pin.sym} 1280 1370 0 1 {name=l208 lab=vcmfb}
C {lab_pin.sym} 1240 1400 0 0 {name=l209 lab=vcmfb}
C {lab_pin.sym} 1280 1430 0 1 {name=l210 lab=vss}
C {lab_pin.sym} 1280 1400 0 1 {name=l211 lab=vss}
T {mirror into the sinks, long for low flicker noise: its noise reaches outn undivided} 1350 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1600 0 0 {name=CBAL model=cap_cmim w=159u l=159u m=1 spiceprefix=X}
C {lab_pin.sym} 0 1570 0 1 {name=l212 lab=outn}
C {lab_pin.sym} 0 1630 0 1 {name=l213 lab=vss}
T {38 pF, equal to the bank on outp} 90 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 420 1600 0 0 {name=CW1 model=cparasitic C=100f spiceprefix=X}
C {lab_pin.sym} 420 1570 0 1 {name=l214 lab=outp}
C {lab_pin.sym} 420 1630 0 1 {name=l215 lab=vss}
T {output route} 510 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 840 1600 0 0 {name=CW2 model=cparasitic C=100f spiceprefix=X}
C {lab_pin.sym} 840 1570 0 1 {name=l216 lab=outn}
C {lab_pin.sym} 840 1630 0 1 {name=l217 lab=vss}
T {output route} 930 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1260 1600 0 0 {name=CW3 model=cparasitic C=200f spiceprefix=X}
C {lab_pin.sym} 1260 1570 0 1 {name=l218 lab=tail}
C {lab_pin.sym} 1260 1630 0 1 {name=l219 lab=vss}
T {common source of the 5.4 mm pair} 1350 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 1800 0 0 {name=CW4 model=cparasitic C=100f spiceprefix=X}
C {lab_pin.sym} 0 1770 0 1 {name=l220 lab=f1}
C {lab_pin.sym} 0 1830 0 1 {name=l221 lab=vss}
T {folding node} 90 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 420 1800 0 0 {name=CW5 model=cparasitic C=100f spiceprefix=X}
C {lab_pin.sym} 420 1770 0 1 {name=l222 lab=f2}
C {lab_pin.sym} 420 1830 0 1 {name=l223 lab=vss}
T {folding node} 510 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 840 1800 0 0 {name=CCM model=cap_cmim w=82u l=82u m=1 spiceprefix=X}
C {lab_pin.sym} 840 1770 0 1 {name=l224 lab=vcmref}
C {lab_pin.sym} 840 1830 0 1 {name=l225 lab=vss}
T {10 pF, 40 kHz with the divider: outn carries twice any vcmref noise or supply ripple, and a slower corner delays start-up} 930 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1260 1800 0 0 {name=RBP w=0.5u l=92.5u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 1770 0 1 {name=l226 lab=vbp0}
C {lab_pin.sym} 1260 1830 0 1 {name=l227 lab=vbp}
T {250 kohm bias filter, 6 us at power-up} 1350 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 2000 0 0 {name=CBP model=cap_cmim w=115u l=115u m=1 spiceprefix=X}
C {lab_pin.sym} 0 1970 0 1 {name=l228 lab=vdd}
C {lab_pin.sym} 0 2030 0 1 {name=l229 lab=vbp}
T {20 pF to vdd, the pmos sources hold their current when vdd moves} 90 1980 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 420 2000 0 0 {name=RBN w=0.5u l=92.5u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 1970 0 1 {name=l230 lab=ibias}
C {lab_pin.sym} 420 2030 0 1 {name=l231 lab=vbn}
T {250 kohm bias filter, 6 us at power-up} 510 1980 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 840 2000 0 0 {name=CBN model=cap_cmim w=115u l=115u m=1 spiceprefix=X}
C {lab_pin.sym} 840 1970 0 1 {name=l232 lab=vbn}
C {lab_pin.sym} 840 2030 0 1 {name=l233 lab=vss}
T {20 pF: the resistor noise falls with the capacitance} 930 1980 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1260 2000 0 0 {name=CBNC model=cap_cmim w=37u l=37u m=1 spiceprefix=X}
C {lab_pin.sym} 1260 1970 0 1 {name=l234 lab=vbnc}
C {lab_pin.sym} 1260 2030 0 1 {name=l235 lab=vss}
T {2 pF} 1350 1980 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 2200 0 0 {name=CBPC model=cap_cmim w=37u l=37u m=1 spiceprefix=X}
C {lab_pin.sym} 0 2170 0 1 {name=l236 lab=vdd}
C {lab_pin.sym} 0 2230 0 1 {name=l237 lab=vbpc}
T {2 pF to vdd} 90 2180 0 0 0.2 0.2 {}
T {POWER-DOWN} -80 2400 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2500 0 0 {name=MINVP l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.35p ad=0.35p ps=1.7u pd=1.7u}
C {lab_pin.sym} 20 2470 0 1 {name=l949 lab=vdd}
C {lab_pin.sym} -20 2500 0 0 {name=l950 lab=pd}
C {lab_pin.sym} 20 2530 0 1 {name=l951 lab=pdb}
C {lab_pin.sym} 20 2500 0 1 {name=l952 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 2500 0 0 {name=MINVN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.35p ad=0.35p ps=1.7u pd=1.7u}
C {lab_pin.sym} 440 2470 0 1 {name=l953 lab=pdb}
C {lab_pin.sym} 400 2500 0 0 {name=l954 lab=pd}
C {lab_pin.sym} 440 2530 0 1 {name=l955 lab=vss}
C {lab_pin.sym} 440 2500 0 1 {name=l956 lab=vss}
T {pdb for the switches that close in run mode} 510 2480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2700 0 0 {name=MBPU l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.35p ad=0.35p ps=1.7u pd=1.7u}
C {lab_pin.sym} 20 2670 0 1 {name=l957 lab=vdd}
C {lab_pin.sym} -20 2700 0 0 {name=l958 lab=pdb}
C {lab_pin.sym} 20 2730 0 1 {name=l959 lab=vbp}
C {lab_pin.sym} 20 2700 0 1 {name=l960 lab=vdd}
T {tail, sources and CMFB tail off} 90 2680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 2700 0 0 {name=MBND l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.35p ad=0.35p ps=1.7u pd=1.7u}
C {lab_pin.sym} 440 2670 0 1 {name=l961 lab=vbn}
C {lab_pin.sym} 400 2700 0 0 {name=l962 lab=pd}
C {lab_pin.sym} 440 2730 0 1 {name=l963 lab=vss}
C {lab_pin.sym} 440 2700 0 1 {name=l964 lab=vss}
T {sinks off} 510 2680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 2700 0 0 {name=MDIV l=0.45u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.5p ad=3.5p ps=10.7u pd=10.7u}
C {lab_pin.sym} 860 2670 0 1 {name=l965 lab=vdd}
C {lab_pin.sym} 820 2700 0 0 {name=l966 lab=pd}
C {lab_pin.sym} 860 2730 0 1 {name=l967 lab=divtop}
C {lab_pin.sym} 860 2700 0 1 {name=l968 lab=vdd}
T {opens the vcmref divider, 0.5 kohm against 1.6 Mohm} 930 2680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2900 0 0 {name=MOFFP l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.4p ad=1.4p ps=4.7u pd=4.7u}
C {lab_pin.sym} 20 2870 0 1 {name=l969 lab=outp}
C {lab_pin.sym} -20 2900 0 0 {name=l970 lab=pd}
C {lab_pin.sym} 20 2930 0 1 {name=l971 lab=vss}
C {lab_pin.sym} 20 2900 0 1 {name=l972 lab=vss}
T {outp low, so in and the array bases go low through the reset switch} 90 2880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 2900 0 0 {name=MOFFN l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.4p ad=1.4p ps=4.7u pd=4.7u}
C {lab_pin.sym} 440 2870 0 1 {name=l973 lab=outn}
C {lab_pin.sym} 400 2900 0 0 {name=l974 lab=pd}
C {lab_pin.sym} 440 2930 0 1 {name=l975 lab=vss}
C {lab_pin.sym} 440 2900 0 1 {name=l976 lab=vss}
T {outn low} 510 2880 0 0 0.2 0.2 {}
