v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 40 0 0 {name=p2 lab=col}
C {opin.sym} -400 80 0 0 {name=p3 lab=cref}
C {opin.sym} -400 120 0 0 {name=p4 lab=vpark}
C {ipin.sym} -400 160 0 0 {name=p5 lab=clamp_en}
C {ipin.sym} -400 200 0 0 {name=p6 lab=ibias}
C {iopin.sym} -400 360 0 0 {name=p98 lab=in}
C {ipin.sym} -400 320 0 0 {name=p99 lab=pd}
C {iopin.sym} -400 400 0 0 {name=p97 lab=varr}
C {iopin.sym} -400 240 0 0 {name=p7 lab=vdd}
C {iopin.sym} -400 280 0 0 {name=p8 lab=vss}
C {sg13g2_pr/rppd.sym} 420 400 0 0 {name=RIN w=2u l=4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 370 0 1 {name=l134 lab=ibias}
C {lab_pin.sym} 420 430 0 1 {name=l135 lab=vrep}
T {isolates the replica from the mirror output} 510 380 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 840 400 0 0 {name=RREF w=2u l=75u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 370 0 1 {name=l136 lab=vrep}
C {lab_pin.sym} 840 430 0 1 {name=l137 lab=vbe}
T {10 kohm, vrep 0.19 V above the replica base} 930 380 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1260 400 0 0 {name=QR model=npn13G2 spiceprefix=X Nx=2 selft=0
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 1280 370 0 1 {name=l138 lab=vbe}
C {lab_pin.sym} 1240 400 0 0 {name=l139 lab=vbe}
C {lab_pin.sym} 1280 430 0 1 {name=l140 lab=vss}
C {lab_pin.sym} 1280 400 0 1 {name=l141 lab=vss}
T {replica at the array density (10 uA per Nx)} 1350 380 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 600 0 0 {name=RPK w=2u l=186u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 570 0 1 {name=l142 lab=parktop}
C {lab_pin.sym} 0 630 0 1 {name=l143 lab=vpark}
T {24 kohm, 100 uA into the park replica at 3.3 V, tracks R_P} 90 580 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 420 600 0 0 {name=QPK model=npn13G2 spiceprefix=X Nx=8 selft=0
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 440 570 0 1 {name=l144 lab=vpark}
C {lab_pin.sym} 400 600 0 0 {name=l145 lab=vpark}
C {lab_pin.sym} 440 630 0 1 {name=l146 lab=vss}
C {lab_pin.sym} 440 600 0 1 {name=l147 lab=vss}
T {park replica at the array density, 0.26 kohm at 100 uA} 510 580 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 840 600 0 0 {name=CREF model=cap_cmim w=40u l=40u m=1 spiceprefix=X}
C {lab_pin.sym} 840 570 0 1 {name=l148 lab=vrep}
C {lab_pin.sym} 840 630 0 1 {name=l149 lab=vss}
T {2.4 pF, steadies the replica for the clamp} 930 580 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1260 600 0 0 {name=CPARK model=cap_cmim w=115u l=115u m=1 spiceprefix=X}
C {lab_pin.sym} 1260 570 0 1 {name=l150 lab=vpark}
C {lab_pin.sym} 1260 630 0 1 {name=l151 lab=vss}
T {20 pF, keeps the parked units at AC ground near the loop crossover} 1350 580 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 800 0 0 {name=CVBE model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 0 770 0 1 {name=l152 lab=vbe}
C {lab_pin.sym} 0 830 0 1 {name=l153 lab=vss}
T {0.6 pF, replica base} 90 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 800 0 0 {name=MREP l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.7p ad=0.7p ps=2.7u pd=2.7u}
C {lab_pin.sym} 440 770 0 1 {name=l154 lab=vrep}
C {lab_pin.sym} 400 800 0 0 {name=l155 lab=greplica}
C {lab_pin.sym} 440 830 0 1 {name=l156 lab=greplica}
C {lab_pin.sym} 440 800 0 1 {name=l157 lab=vrep}
T {clamp replica, 1 uA, on the unfiltered level} 510 780 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 840 800 0 0 {name=RPD w=0.5u l=100u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 770 0 1 {name=l158 lab=greplica}
C {lab_pin.sym} 840 830 0 1 {name=l159 lab=vss}
T {sets the replica current} 930 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 800 0 0 {name=MPUP l=0.45u w=400u ng=40 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=102p ad=100p ps=40.4u pd=20u}
C {lab_pin.sym} 1280 770 0 1 {name=l160 lab=col}
C {lab_pin.sym} 1240 800 0 0 {name=l161 lab=gref}
C {lab_pin.sym} 1280 830 0 1 {name=l162 lab=vss}
C {lab_pin.sym} 1280 800 0 1 {name=l163 lab=vdd}
T {always-on clamp, well on vdd: strong while vdd ramps, off in run mode} 1350 780 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1000 0 0 {name=CGREF model=cap_cmim w=52u l=52u m=1 spiceprefix=X}
C {lab_pin.sym} 0 970 0 1 {name=l164 lab=gref}
C {lab_pin.sym} 0 1030 0 1 {name=l165 lab=vss}
T {4 pF, absorbs the clamp gate charge when clamp_en rises} 90 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 1000 0 0 {name=MPASS l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.7p ad=0.7p ps=2.7u pd=2.7u}
C {lab_pin.sym} 440 970 0 1 {name=l166 lab=gref}
C {lab_pin.sym} 400 1000 0 0 {name=l167 lab=clamp_en}
C {lab_pin.sym} 440 1030 0 1 {name=l168 lab=gcl}
C {lab_pin.sym} 440 1000 0 1 {name=l169 lab=vss}
T {passes gref while clamp_en} 510 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 1000 0 0 {name=MOFF l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.7p ad=0.7p ps=2.7u pd=2.7u}
C {lab_pin.sym} 860 970 0 1 {name=l170 lab=vdd}
C {lab_pin.sym} 820 1000 0 0 {name=l171 lab=clamp_en}
C {lab_pin.sym} 860 1030 0 1 {name=l172 lab=gcl}
C {lab_pin.sym} 860 1000 0 1 {name=l173 lab=vdd}
T {parks the clamp gate at vdd in run mode} 930 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 1000 0 0 {name=MCL l=0.45u w=120u ng=12 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=32p ad=30p ps=26.4u pd=6u}
C {lab_pin.sym} 1280 970 0 1 {name=l174 lab=col}
C {lab_pin.sym} 1240 1000 0 0 {name=l175 lab=gcl}
C {lab_pin.sym} 1280 1030 0 1 {name=l176 lab=vss}
C {lab_pin.sym} 1280 1000 0 1 {name=l177 lab=col}
T {60x replica, 1.1 mA below 1.45 V at ff_cold} 1350 980 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 1200 0 0 {name=RFLT w=0.5u l=850u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1170 0 1 {name=l178 lab=vrep}
C {lab_pin.sym} 0 1230 0 1 {name=l179 lab=cref}
T {2.3 Mohm with CFLT: 7 kHz corner, so the replica noise stays off inn} 90 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 420 1200 0 0 {name=CFLT model=cap_cmim w=82u l=82u m=1 spiceprefix=X}
C {lab_pin.sym} 420 1170 0 1 {name=l180 lab=lag}
C {lab_pin.sym} 420 1230 0 1 {name=l181 lab=cref}
T {10 pF to vdd through RLAG, so inn follows vdd as col does} 510 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 1200 0 0 {name=MSH l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.7p ad=0.7p ps=2.7u pd=2.7u}
C {lab_pin.sym} 860 1170 0 1 {name=l182 lab=cref}
C {lab_pin.sym} 820 1200 0 0 {name=l183 lab=clamp_en}
C {lab_pin.sym} 860 1230 0 1 {name=l184 lab=vrep}
C {lab_pin.sym} 860 1200 0 1 {name=l185 lab=vss}
T {shorts RFLT during reset: after the supply ramp CFLT would hold inn far above vrep} 930 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1260 1200 0 0 {name=RLAG w=2u l=8.7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 1170 0 1 {name=l186 lab=vdd}
C {lab_pin.sym} 1260 1230 0 1 {name=l187 lab=lag}
T {1.1 kohm with CLAG, no DC current: delays inn behind vdd as R_P and the col capacitance delay col} 1350 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1400 0 0 {name=CLAG model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {lab_pin.sym} 0 1370 0 1 {name=l188 lab=lag}
C {lab_pin.sym} 0 1430 0 1 {name=l189 lab=vss}
T {1 pF sets the delay, so RLAG can be small and quiet} 90 1380 0 0 0.2 0.2 {}
T {POWER-DOWN} -80 1500 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1600 0 0 {name=MINVP l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.35p ad=0.35p ps=1.7u pd=1.7u}
C {lab_pin.sym} 20 1570 0 1 {name=l925 lab=vdd}
C {lab_pin.sym} -20 1600 0 0 {name=l926 lab=pd}
C {lab_pin.sym} 20 1630 0 1 {name=l927 lab=pdb}
C {lab_pin.sym} 20 1600 0 1 {name=l928 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 1600 0 0 {name=MINVN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.35p ad=0.35p ps=1.7u pd=1.7u}
C {lab_pin.sym} 440 1570 0 1 {name=l929 lab=pdb}
C {lab_pin.sym} 400 1600 0 0 {name=l930 lab=pd}
C {lab_pin.sym} 440 1630 0 1 {name=l931 lab=vss}
C {lab_pin.sym} 440 1600 0 1 {name=l932 lab=vss}
T {pdb for the switches that close in run mode} 510 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1800 0 0 {name=MPKS l=0.45u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=7p ad=7p ps=20.7u pd=20.7u}
C {lab_pin.sym} 20 1770 0 1 {name=l933 lab=vdd}
C {lab_pin.sym} -20 1800 0 0 {name=l934 lab=pd}
C {lab_pin.sym} 20 1830 0 1 {name=l935 lab=parktop}
C {lab_pin.sym} 20 1800 0 1 {name=l936 lab=vdd}
T {park replica off, 1 % of RPK in run mode} 90 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 1800 0 0 {name=MISO l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.7p ad=0.7p ps=2.7u pd=2.7u}
C {lab_pin.sym} 440 1770 0 1 {name=l937 lab=gref}
C {lab_pin.sym} 400 1800 0 0 {name=l938 lab=pdb}
C {lab_pin.sym} 440 1830 0 1 {name=l939 lab=greplica}
C {lab_pin.sym} 440 1800 0 1 {name=l940 lab=vss}
T {keeps the replica and MREP's well off the held gate} 510 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2000 0 0 {name=MHOLD l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.35p ad=0.35p ps=1.7u pd=1.7u}
C {lab_pin.sym} 20 1970 0 1 {name=l941 lab=vdd}
C {lab_pin.sym} -20 2000 0 0 {name=l942 lab=pdb}
C {lab_pin.sym} 20 2030 0 1 {name=l943 lab=gref}
C {lab_pin.sym} 20 2000 0 1 {name=l944 lab=vdd}
T {MPUP off while col sits at vdd} 90 1980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 2000 0 0 {name=MGCL l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.35p ad=0.35p ps=1.7u pd=1.7u}
C {lab_pin.sym} 440 1970 0 1 {name=l945 lab=vdd}
C {lab_pin.sym} 400 2000 0 0 {name=l946 lab=pdb}
C {lab_pin.sym} 440 2030 0 1 {name=l947 lab=gcl}
C {lab_pin.sym} 440 2000 0 1 {name=l948 lab=vdd}
T {MCL off, clamp_en is high in power-down} 510 1980 0 0 0.2 0.2 {}
T {REST LEVEL OF OUTP} -80 2120 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 20 2200 0 0 {name=RX w=0.5u l=1280u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 20 2170 0 1 {name=l949 lab=in}
C {lab_pin.sym} 20 2230 0 1 {name=l950 lab=vss}
T {R_F/0.3: V_BE/RX through R_F lifts outp by 0.3 V_BE, so outp clears the OTA's floor on 100 photoelectrons at ff_cold} 110 2180 0 0 0.2 0.2 {}
T {ARRAY SUPPLY IN POWER-DOWN} -80 2320 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2400 0 0 {name=MSW l=0.45u w=1000u ng=100 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2370 0 1 {name=l951 lab=vdd}
C {lab_pin.sym} -20 2400 0 0 {name=l952 lab=pd}
C {lab_pin.sym} 20 2430 0 1 {name=l953 lab=varr}
C {lab_pin.sym} 20 2400 0 1 {name=l954 lab=vdd}
T {feeds R_P's top (varr); open in power-down. 1 mm wide for a few ohm against R_P's 2.25 kohm, so the array's drop and noise hardly move; diffusion areas from the kit's own formula} 90 2380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 2600 0 0 {name=MCD l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 2570 0 1 {name=l955 lab=col}
C {lab_pin.sym} 400 2600 0 0 {name=l956 lab=pd}
C {lab_pin.sym} 440 2630 0 1 {name=l957 lab=vss}
C {lab_pin.sym} 440 2600 0 1 {name=l958 lab=vss}
T {holds col, and through R_P varr, at vss in power-down, so the array sits at V_CB = V_CE = 0 instead of vdd (BVCBO 3.8 V at least, BVCEO 1.4 V); small, it only drains R_P's leakage} 510 2580 0 0 0.2 0.2 {}
