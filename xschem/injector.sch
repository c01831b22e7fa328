v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 20 -330 20 -350 {lab=vdd}
N 20 -270 20 -250 {lab=inj_n}
N -20 -300 -40 -300 {lab=inj}
N 20 -300 120 -300 {lab=vdd}
N 20 -30 20 -50 {lab=inj_n}
N 20 30 20 50 {lab=vss}
N -20 0 -40 0 {lab=inj}
N 20 0 120 0 {lab=vss}
N 540 -330 540 -350 {lab=vtest}
N 540 -270 540 -250 {lab=drive}
N 500 -300 480 -300 {lab=inj_n}
N 540 -300 640 -300 {lab=vtest}
N 540 -30 540 -50 {lab=drive}
N 540 30 540 50 {lab=vss}
N 500 0 480 0 {lab=inj_n}
N 540 0 640 0 {lab=vss}
N 1040 -330 1040 -350 {lab=drive}
N 1040 -270 1040 -250 {lab=bottom}
N 1040 -30 1040 -50 {lab=in}
N 1040 30 1040 50 {lab=bottom}
N -300 270 -300 250 {lab=inj}
N -300 330 -300 350 {lab=vss}
N -160 270 -160 250 {lab=inj_n}
N -160 330 -160 350 {lab=vss}
N -20 270 -20 250 {lab=drive}
N -20 330 -20 350 {lab=vss}
N 120 270 120 250 {lab=bottom}
N 120 330 120 350 {lab=vss}
N 260 270 260 250 {lab=in}
N 260 330 260 350 {lab=vss}
C {iopin.sym} 1640 -200 0 1 {name=p1 lab=in}
C {ipin.sym} -360 -200 0 0 {name=p2 lab=inj}
C {iopin.sym} -360 -160 0 0 {name=p3 lab=vtest}
C {iopin.sym} -360 -120 0 0 {name=p4 lab=vdd}
C {iopin.sym} -360 -80 0 0 {name=p5 lab=vss}
T {COMPLEMENT OF INJ} -80 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -300 0 0 {name=M1 l=0.45u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=0.68p ps=9.36u pd=4.68u}
C {lab_pin.sym} 20 -350 1 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -250 3 0 {name=l2 sig_type=std_logic lab=inj_n}
C {lab_pin.sym} -40 -300 0 0 {name=l3 sig_type=std_logic lab=inj}
C {lab_pin.sym} 120 -300 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {0.5 ns edges on inj_n, so
M3 and M4 barely conduct
together} 210 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 20 -50 1 0 {name=l5 sig_type=std_logic lab=inj_n}
C {lab_pin.sym} 20 50 3 0 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} -40 0 0 0 {name=l7 sig_type=std_logic lab=inj}
C {lab_pin.sym} 120 0 0 1 {name=l8 sig_type=std_logic lab=vss}
T {half of M1} 210 -30 0 0 0.2 0.2 {}
T {SWITCH VSS / VTEST} 440 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 -300 0 0 {name=M3 l=0.45u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=10.2p ad=6.8p ps=62.04u pd=41.36u}
C {lab_pin.sym} 540 -350 1 0 {name=l9 sig_type=std_logic lab=vtest}
C {lab_pin.sym} 540 -250 3 0 {name=l10 sig_type=std_logic lab=drive}
C {lab_pin.sym} 480 -300 0 0 {name=l11 sig_type=std_logic lab=inj_n}
C {lab_pin.sym} 640 -300 0 1 {name=l12 sig_type=std_logic lab=vtest}
T {1.5 V gate drive only,
about 0.3 kohm on against
1.1 kohm in R1. Own n-well
on vtest} 730 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 0 0 0 {name=M4 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 540 -50 1 0 {name=l13 sig_type=std_logic lab=drive}
C {lab_pin.sym} 540 50 3 0 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 0 0 0 {name=l15 sig_type=std_logic lab=inj_n}
C {lab_pin.sym} 640 0 0 1 {name=l16 sig_type=std_logic lab=vss}
T {about 0.3 kohm on,
matches the M3 edge} 730 -30 0 0 0.2 0.2 {}
T {EDGE RESISTOR AND TEST CAPACITOR} 960 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 1040 -300 0 0 {name=R1 w=1e-6 l=4.1e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 -350 1 0 {name=l17 sig_type=std_logic lab=drive}
C {lab_pin.sym} 1040 -250 3 0 {name=l18 sig_type=std_logic lab=bottom}
T {1.1 kohm: a fast step (about 3 ns 10-90 %),
so its ring shows the loop's margin} 1200 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1040 0 0 0 {name=C1 model=cap_cmim w=25.765e-6 l=25.765e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1040 -50 1 0 {name=l19 sig_type=std_logic lab=in}
C {lab_pin.sym} 1040 50 3 0 {name=l20 sig_type=std_logic lab=bottom}
T {1.000 pF with the edge term,
25.765 um square} 1210 -30 0 0 0.2 0.2 {}
T {WIRE LOADS} -380 180 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} -300 300 0 0 {name=C2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} -300 250 1 0 {name=l21 sig_type=std_logic lab=inj}
C {lab_pin.sym} -300 350 3 0 {name=l22 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} -160 300 0 0 {name=C3 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} -160 250 1 0 {name=l23 sig_type=std_logic lab=inj_n}
C {lab_pin.sym} -160 350 3 0 {name=l24 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} -20 300 0 0 {name=C4 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} -20 250 1 0 {name=l25 sig_type=std_logic lab=drive}
C {lab_pin.sym} -20 350 3 0 {name=l26 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 120 300 0 0 {name=C5 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 120 250 1 0 {name=l27 sig_type=std_logic lab=bottom}
C {lab_pin.sym} 120 350 3 0 {name=l28 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 260 300 0 0 {name=C6 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 260 250 1 0 {name=l29 sig_type=std_logic lab=in}
C {lab_pin.sym} 260 350 3 0 {name=l30 sig_type=std_logic lab=vss}
