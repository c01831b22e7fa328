v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 20 -330 20 -350 {lab=vdd_dig}
N 20 -270 20 -250 {lab=a_n}
N -20 -300 -40 -300 {lab=a}
N 20 -300 120 -300 {lab=vdd_dig}
N 20 -30 20 -50 {lab=a_n}
N 20 30 20 50 {lab=vss}
N -20 0 -40 0 {lab=a}
N 20 0 120 0 {lab=vss}
N 540 -330 540 -350 {lab=vdd}
N 540 -270 540 -250 {lab=x}
N 500 -300 480 -300 {lab=x_n}
N 540 -300 640 -300 {lab=vdd}
N 1060 -330 1060 -350 {lab=vdd}
N 1060 -270 1060 -250 {lab=x_n}
N 1020 -300 1000 -300 {lab=x}
N 1060 -300 1160 -300 {lab=vdd}
N 540 -30 540 -50 {lab=x}
N 540 30 540 50 {lab=vss}
N 500 0 480 0 {lab=a}
N 540 0 640 0 {lab=vss}
N 1060 -30 1060 -50 {lab=x_n}
N 1060 30 1060 50 {lab=vss}
N 1020 0 1000 0 {lab=a_n}
N 1060 0 1160 0 {lab=vss}
N 1580 -330 1580 -350 {lab=vdd}
N 1580 -270 1580 -250 {lab=y}
N 1540 -300 1520 -300 {lab=x}
N 1580 -300 1680 -300 {lab=vdd}
N 1580 -30 1580 -50 {lab=y}
N 1580 30 1580 50 {lab=vss}
N 1540 0 1520 0 {lab=x}
N 1580 0 1680 0 {lab=vss}
N -300 270 -300 250 {lab=a}
N -300 330 -300 350 {lab=vss}
N -160 270 -160 250 {lab=a_n}
N -160 330 -160 350 {lab=vss}
N -20 270 -20 250 {lab=x}
N -20 330 -20 350 {lab=vss}
N 120 270 120 250 {lab=x_n}
N 120 330 120 350 {lab=vss}
N 260 270 260 250 {lab=y}
N 260 330 260 350 {lab=vss}
C {ipin.sym} -360 -200 0 0 {name=p1 lab=a}
C {opin.sym} 2120 -200 0 0 {name=p2 lab=y}
C {iopin.sym} -360 -160 0 0 {name=p3 lab=vdd}
C {iopin.sym} -360 -120 0 0 {name=p4 lab=vdd_dig}
C {iopin.sym} -360 -80 0 0 {name=p5 lab=vss}
T {INPUT COMPLEMENT} -80 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=M1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.54p ad=0.54p ps=4.54u pd=4.54u}
C {lab_pin.sym} 20 -350 1 0 {name=l1 sig_type=std_logic lab=vdd_dig}
C {lab_pin.sym} 20 -250 3 0 {name=l2 sig_type=std_logic lab=a_n}
C {lab_pin.sym} -40 -300 0 0 {name=l3 sig_type=std_logic lab=a}
C {lab_pin.sym} 120 -300 0 1 {name=l4 sig_type=std_logic lab=vdd_dig}
T {drives the gate of M4,
twice M2 for equal edges} 210 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.27p ad=0.27p ps=2.54u pd=2.54u}
C {lab_pin.sym} 20 -50 1 0 {name=l5 sig_type=std_logic lab=a_n}
C {lab_pin.sym} 20 50 3 0 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} -40 0 0 0 {name=l7 sig_type=std_logic lab=a}
C {lab_pin.sym} 120 0 0 1 {name=l8 sig_type=std_logic lab=vss}
T {small, lv on vdd_dig} 210 -30 0 0 0.2 0.2 {}
T {LATCH} 440 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 -300 0 0 {name=M5 l=0.8u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 540 -350 1 0 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 -250 3 0 {name=l10 sig_type=std_logic lab=x}
C {lab_pin.sym} 480 -300 0 0 {name=l11 sig_type=std_logic lab=x_n}
C {lab_pin.sym} 640 -300 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {weak and long so that M3
wins at 1.08 V gate drive} 730 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 -300 0 0 {name=M6 l=0.8u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1060 -350 1 0 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 -250 3 0 {name=l14 sig_type=std_logic lab=x_n}
C {lab_pin.sym} 1000 -300 0 0 {name=l15 sig_type=std_logic lab=x}
C {lab_pin.sym} 1160 -300 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {matches M5} 1250 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 0 0 0 {name=M3 l=0.45u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=0.68p ps=9.36u pd=4.68u}
C {lab_pin.sym} 540 -50 1 0 {name=l17 sig_type=std_logic lab=x}
C {lab_pin.sym} 540 50 3 0 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 0 0 0 {name=l19 sig_type=std_logic lab=a}
C {lab_pin.sym} 640 0 0 1 {name=l20 sig_type=std_logic lab=vss}
T {W/L 14 times M5, sinks
110 uA at 1.08 V, ss hot} 730 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 0 0 0 {name=M4 l=0.45u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=0.68p ps=9.36u pd=4.68u}
C {lab_pin.sym} 1060 -50 1 0 {name=l21 sig_type=std_logic lab=x_n}
C {lab_pin.sym} 1060 50 3 0 {name=l22 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1000 0 0 0 {name=l23 sig_type=std_logic lab=a_n}
C {lab_pin.sym} 1160 0 0 1 {name=l24 sig_type=std_logic lab=vss}
T {matches M3} 1250 -30 0 0 0.2 0.2 {}
T {OUTPUT INVERTER} 1480 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 -300 0 0 {name=M7 l=0.45u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=0.68p ps=9.36u pd=4.68u}
C {lab_pin.sym} 1580 -350 1 0 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 -250 3 0 {name=l26 sig_type=std_logic lab=y}
C {lab_pin.sym} 1520 -300 0 0 {name=l27 sig_type=std_logic lab=x}
C {lab_pin.sym} 1680 -300 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {0.6 mA at 3.0 V, ss hot,
200 fF rises in about 1 ns} 1770 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 0 0 0 {name=M8 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 1580 -50 1 0 {name=l29 sig_type=std_logic lab=y}
C {lab_pin.sym} 1580 50 3 0 {name=l30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 0 0 0 {name=l31 sig_type=std_logic lab=x}
C {lab_pin.sym} 1680 0 0 1 {name=l32 sig_type=std_logic lab=vss}
T {half of M7} 1770 -30 0 0 0.2 0.2 {}
T {WIRE LOADS} -380 180 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} -300 300 0 0 {name=C1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} -300 250 1 0 {name=l33 sig_type=std_logic lab=a}
C {lab_pin.sym} -300 350 3 0 {name=l34 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} -160 300 0 0 {name=C2 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} -160 250 1 0 {name=l35 sig_type=std_logic lab=a_n}
C {lab_pin.sym} -160 350 3 0 {name=l36 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} -20 300 0 0 {name=C3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} -20 250 1 0 {name=l37 sig_type=std_logic lab=x}
C {lab_pin.sym} -20 350 3 0 {name=l38 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 120 300 0 0 {name=C4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 120 250 1 0 {name=l39 sig_type=std_logic lab=x_n}
C {lab_pin.sym} 120 350 3 0 {name=l40 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 260 300 0 0 {name=C5 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 260 250 1 0 {name=l41 sig_type=std_logic lab=y}
C {lab_pin.sym} 260 350 3 0 {name=l42 sig_type=std_logic lab=vss}
