v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 20 -510 20 -530 {lab=vdd}
N 20 -450 20 -430 {lab=cascode}
N -20 -480 -40 -480 {lab=cascode}
N 20 -480 120 -480 {lab=vdd}
N 540 -510 540 -530 {lab=vdd}
N 540 -450 540 -430 {lab=source_ref}
N 500 -480 480 -480 {lab=gate}
N 540 -480 640 -480 {lab=vdd}
N 540 -170 540 -190 {lab=source_ref}
N 540 -110 540 -90 {lab=gate}
N 500 -140 480 -140 {lab=cascode}
N 540 -140 640 -140 {lab=vdd}
N 20 170 20 150 {lab=ibias}
N 20 230 20 250 {lab=vss}
N -20 200 -40 200 {lab=ibias}
N 20 200 120 200 {lab=vss}
N 540 170 540 150 {lab=drain2}
N 540 230 540 250 {lab=vss}
N 500 200 480 200 {lab=ibias}
N 540 200 640 200 {lab=vss}
N 1060 170 1060 150 {lab=drain3}
N 1060 230 1060 250 {lab=vss}
N 1020 200 1000 200 {lab=ibias}
N 1060 200 1160 200 {lab=vss}
N 1060 -510 1060 -530 {lab=vdd}
N 1060 -450 1060 -430 {lab=source_ota}
N 1020 -480 1000 -480 {lab=gate}
N 1060 -480 1160 -480 {lab=vdd}
N 1060 -170 1060 -190 {lab=source_ota}
N 1060 -110 1060 -90 {lab=ib_ota}
N 1020 -140 1000 -140 {lab=cascode}
N 1060 -140 1160 -140 {lab=vdd}
N 1580 -510 1580 -530 {lab=vdd}
N 1580 -450 1580 -430 {lab=source_hbt}
N 1540 -480 1520 -480 {lab=gate}
N 1580 -480 1680 -480 {lab=vdd}
N 1580 -170 1580 -190 {lab=source_hbt}
N 1580 -110 1580 -90 {lab=ib_hbt}
N 1540 -140 1520 -140 {lab=cascode}
N 1580 -140 1680 -140 {lab=vdd}
N 2100 -510 2100 -530 {lab=vdd}
N 2100 -450 2100 -430 {lab=source_cmp}
N 2060 -480 2040 -480 {lab=gate}
N 2100 -480 2200 -480 {lab=vdd}
N 2100 -170 2100 -190 {lab=source_cmp}
N 2100 -110 2100 -90 {lab=ib_cmp}
N 2060 -140 2040 -140 {lab=cascode}
N 2100 -140 2200 -140 {lab=vdd}
N -300 530 -300 510 {lab=ibias}
N -300 590 -300 610 {lab=vss}
N -160 530 -160 510 {lab=gate}
N -160 590 -160 610 {lab=vss}
N -20 530 -20 510 {lab=cascode}
N -20 590 -20 610 {lab=vss}
N 120 530 120 510 {lab=ib_ota}
N 120 590 120 610 {lab=vss}
N 260 530 260 510 {lab=ib_hbt}
N 260 590 260 610 {lab=vss}
N 400 530 400 510 {lab=ib_cmp}
N 400 590 400 610 {lab=vss}
C {ipin.sym} -360 -200 0 0 {name=p1 lab=ibias}
C {opin.sym} 2640 -200 0 0 {name=p2 lab=ib_ota}
C {opin.sym} 2640 -160 0 0 {name=p3 lab=ib_hbt}
C {opin.sym} 2640 -120 0 0 {name=p4 lab=ib_cmp}
C {ipin.sym} -360 -80 0 0 {name=p99 lab=pd}
C {iopin.sym} -360 -160 0 0 {name=p5 lab=vdd}
C {iopin.sym} -360 -120 0 0 {name=p6 lab=vss}
T {CASCODE BIAS} -80 -600 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -480 0 0 {name=M9 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 20 -530 1 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -430 3 0 {name=l2 sig_type=std_logic lab=cascode}
C {lab_pin.sym} -40 -480 0 0 {name=l3 sig_type=std_logic lab=cascode}
C {lab_pin.sym} 120 -480 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {1/8 of M10 W/L, leaves
0.4 to 0.5 V across the
mirror devices} 210 -510 0 0 0.2 0.2 {}
T {REFERENCE BRANCH} 440 -600 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 -480 0 0 {name=M10 l=2u w=32u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=8.16p ad=5.44p ps=50.04u pd=33.36u}
C {lab_pin.sym} 540 -530 1 0 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 -430 3 0 {name=l6 sig_type=std_logic lab=source_ref}
C {lab_pin.sym} 480 -480 0 0 {name=l7 sig_type=std_logic lab=gate}
C {lab_pin.sym} 640 -480 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {W/L 16, 0.3 V overdrive,
L 2u for matching} 730 -510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 -140 0 0 {name=M11 l=1u w=32u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=8.16p ad=5.44p ps=50.04u pd=33.36u}
C {lab_pin.sym} 540 -190 1 0 {name=l9 sig_type=std_logic lab=source_ref}
C {lab_pin.sym} 540 -90 3 0 {name=l10 sig_type=std_logic lab=gate}
C {lab_pin.sym} 480 -140 0 0 {name=l11 sig_type=std_logic lab=cascode}
C {lab_pin.sym} 640 -140 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {L 1u for a low Vgs,
outputs hold to vdd - 0.3 V} 730 -170 0 0 0.2 0.2 {}
T {INPUT MIRROR} -80 80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=M1 l=8u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.44p ad=2.72p ps=33.36u pd=16.68u}
C {lab_pin.sym} 20 150 1 0 {name=l13 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 250 3 0 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} -40 200 0 0 {name=l15 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 120 200 0 1 {name=l16 sig_type=std_logic lab=vss}
T {diode for ibias, L 8u
holds the mirror error
near 1 %} 210 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 200 0 0 {name=M2 l=8u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.44p ad=2.72p ps=33.36u pd=16.68u}
C {lab_pin.sym} 540 150 1 0 {name=l17 sig_type=std_logic lab=drain2}
C {lab_pin.sym} 540 250 3 0 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 200 0 0 {name=l19 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 640 200 0 1 {name=l20 sig_type=std_logic lab=vss}
T {matches M1} 730 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 200 0 0 {name=M3 l=8u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.44p ad=2.72p ps=33.36u pd=16.68u}
C {lab_pin.sym} 1060 150 1 0 {name=l21 sig_type=std_logic lab=drain3}
C {lab_pin.sym} 1060 250 3 0 {name=l22 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1000 200 0 0 {name=l23 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1160 200 0 1 {name=l24 sig_type=std_logic lab=vss}
T {matches M1} 1250 170 0 0 0.2 0.2 {}
T {OUTPUTS} 960 -600 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 -480 0 0 {name=M12 l=2u w=32u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=8.16p ad=5.44p ps=50.04u pd=33.36u}
C {lab_pin.sym} 1060 -530 1 0 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 -430 3 0 {name=l26 sig_type=std_logic lab=source_ota}
C {lab_pin.sym} 1000 -480 0 0 {name=l27 sig_type=std_logic lab=gate}
C {lab_pin.sym} 1160 -480 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {matches M10} 1250 -510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 -140 0 0 {name=M13 l=1u w=32u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=8.16p ad=5.44p ps=50.04u pd=33.36u}
C {lab_pin.sym} 1060 -190 1 0 {name=l29 sig_type=std_logic lab=source_ota}
C {lab_pin.sym} 1060 -90 3 0 {name=l30 sig_type=std_logic lab=ib_ota}
C {lab_pin.sym} 1000 -140 0 0 {name=l31 sig_type=std_logic lab=cascode}
C {lab_pin.sym} 1160 -140 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {matches M11} 1250 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 -480 0 0 {name=M14 l=2u w=32u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=8.16p ad=5.44p ps=50.04u pd=33.36u}
C {lab_pin.sym} 1580 -530 1 0 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 -430 3 0 {name=l34 sig_type=std_logic lab=source_hbt}
C {lab_pin.sym} 1520 -480 0 0 {name=l35 sig_type=std_logic lab=gate}
C {lab_pin.sym} 1680 -480 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {matches M10} 1770 -510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 -140 0 0 {name=M15 l=1u w=32u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=8.16p ad=5.44p ps=50.04u pd=33.36u}
C {lab_pin.sym} 1580 -190 1 0 {name=l37 sig_type=std_logic lab=source_hbt}
C {lab_pin.sym} 1580 -90 3 0 {name=l38 sig_type=std_logic lab=ib_hbt}
C {lab_pin.sym} 1520 -140 0 0 {name=l39 sig_type=std_logic lab=cascode}
C {lab_pin.sym} 1680 -140 0 1 {name=l40 sig_type=std_logic lab=vdd}
T {matches M11} 1770 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2080 -480 0 0 {name=M16 l=2u w=32u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=8.16p ad=5.44p ps=50.04u pd=33.36u}
C {lab_pin.sym} 2100 -530 1 0 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2100 -430 3 0 {name=l42 sig_type=std_logic lab=source_cmp}
C {lab_pin.sym} 2040 -480 0 0 {name=l43 sig_type=std_logic lab=gate}
C {lab_pin.sym} 2200 -480 0 1 {name=l44 sig_type=std_logic lab=vdd}
T {matches M10} 2290 -510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2080 -140 0 0 {name=M17 l=1u w=32u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=8.16p ad=5.44p ps=50.04u pd=33.36u}
C {lab_pin.sym} 2100 -190 1 0 {name=l45 sig_type=std_logic lab=source_cmp}
C {lab_pin.sym} 2100 -90 3 0 {name=l46 sig_type=std_logic lab=ib_cmp}
C {lab_pin.sym} 2040 -140 0 0 {name=l47 sig_type=std_logic lab=cascode}
C {lab_pin.sym} 2200 -140 0 1 {name=l48 sig_type=std_logic lab=vdd}
T {matches M11} 2290 -170 0 0 0.2 0.2 {}
T {WIRE LOADS} -380 380 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} -300 560 0 0 {name=C1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} -300 510 1 0 {name=l49 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -300 610 3 0 {name=l50 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} -160 560 0 0 {name=C2 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} -160 510 1 0 {name=l51 sig_type=std_logic lab=gate}
C {lab_pin.sym} -160 610 3 0 {name=l52 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} -20 560 0 0 {name=C3 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} -20 510 1 0 {name=l53 sig_type=std_logic lab=cascode}
C {lab_pin.sym} -20 610 3 0 {name=l54 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 120 560 0 0 {name=C4 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 120 510 1 0 {name=l55 sig_type=std_logic lab=ib_ota}
C {lab_pin.sym} 120 610 3 0 {name=l56 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 260 560 0 0 {name=C5 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 260 510 1 0 {name=l57 sig_type=std_logic lab=ib_hbt}
C {lab_pin.sym} 260 610 3 0 {name=l58 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 400 560 0 0 {name=C6 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 400 510 1 0 {name=l59 sig_type=std_logic lab=ib_cmp}
C {lab_pin.sym} 400 610 3 0 {name=l60 sig_type=std_logic lab=vss}
T {POWER-DOWN} -80 800 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 900 0 0 {name=MINVP l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.35p ad=0.35p ps=1.7u pd=1.7u}
C {lab_pin.sym} 20 870 0 1 {name=l901 lab=vdd}
C {lab_pin.sym} -20 900 0 0 {name=l902 lab=pd}
C {lab_pin.sym} 20 930 0 1 {name=l903 lab=pdb}
C {lab_pin.sym} 20 900 0 1 {name=l904 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 900 0 0 {name=MINVN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.35p ad=0.35p ps=1.7u pd=1.7u}
C {lab_pin.sym} 440 870 0 1 {name=l905 lab=pdb}
C {lab_pin.sym} 400 900 0 0 {name=l906 lab=pd}
C {lab_pin.sym} 440 930 0 1 {name=l907 lab=vss}
C {lab_pin.sym} 440 900 0 1 {name=l908 lab=vss}
T {pdb for the switches that close in run mode} 510 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1100 0 0 {name=MS2 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.4p ad=1.4p ps=4.7u pd=4.7u}
C {lab_pin.sym} 20 1070 0 1 {name=l909 lab=gate}
C {lab_pin.sym} -20 1100 0 0 {name=l910 lab=pdb}
C {lab_pin.sym} 20 1130 0 1 {name=l911 lab=drain2}
C {lab_pin.sym} 20 1100 0 1 {name=l912 lab=vss}
T {opens the reference branch, ibias still flows in M1} 90 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 1100 0 0 {name=MS3 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.4p ad=1.4p ps=4.7u pd=4.7u}
C {lab_pin.sym} 440 1070 0 1 {name=l913 lab=cascode}
C {lab_pin.sym} 400 1100 0 0 {name=l914 lab=pdb}
C {lab_pin.sym} 440 1130 0 1 {name=l915 lab=drain3}
C {lab_pin.sym} 440 1100 0 1 {name=l916 lab=vss}
T {opens the cascode branch} 510 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1300 0 0 {name=MUG l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.35p ad=0.35p ps=1.7u pd=1.7u}
C {lab_pin.sym} 20 1270 0 1 {name=l917 lab=vdd}
C {lab_pin.sym} -20 1300 0 0 {name=l918 lab=pdb}
C {lab_pin.sym} 20 1330 0 1 {name=l919 lab=gate}
C {lab_pin.sym} 20 1300 0 1 {name=l920 lab=vdd}
T {gate to vdd turns off every mirror} 90 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 1300 0 0 {name=MUC l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.35p ad=0.35p ps=1.7u pd=1.7u}
C {lab_pin.sym} 440 1270 0 1 {name=l921 lab=vdd}
C {lab_pin.sym} 400 1300 0 0 {name=l922 lab=pdb}
C {lab_pin.sym} 440 1330 0 1 {name=l923 lab=cascode}
C {lab_pin.sym} 440 1300 0 1 {name=l924 lab=vdd}
T {cascode to vdd} 510 1280 0 0 0.2 0.2 {}
