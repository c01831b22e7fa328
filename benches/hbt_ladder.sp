hbt_stage straps as ladders against the lumped stand-in

* Run by hand, outside CI, at tt and ss_hot:
*   signoff sim benches/straps.toml ladder --corner tt,ss_hot -j 2 --out build/signoff/straps
* Four copies of the schematic's eight npn13G2 with R_P, each on its own servo:
* direct (hbt_stage's schematic, no straps), old (the first drawn straps, ladders
* of 1.02 and 1.06 ohm from one end), ladder (the drawn straps from the geometry
* that layout/hbt_stage.tcl prints, ports in the middle) and lumped (the two
* series resistors of benches/hbt.sp).
* Every strap resistor is ideal and stands for wiring that the extraction cannot see.

* SUPPLIES
Vvdd vdd 0 {vdd}

* HARNESS
* Collector servo through a 1 s low-pass, as in benches/hbt.sp
.subckt harness col in signal
Rservo col servo_lp 1meg
Cservo servo_lp 0 1
Eservo in signal servo_lp col_target 20
Vtarget col_target 0 1.0
Cload col 0 2.3p
.ends harness

* OLD STRAPS
.subckt stage_old in col vdd vss
Rb1 in b1 1.06
Re1 vss e1 1.02
XQ1 col b1 e1 vss npn13G2 Nx=10 selft=0
Rb2 b1 b2 1.06
Re2 e1 e2 1.02
XQ2 col b2 e2 vss npn13G2 Nx=10 selft=0
Rb3 b2 b3 1.06
Re3 e2 e3 1.02
XQ3 col b3 e3 vss npn13G2 Nx=10 selft=0
Rb4 b3 b4 1.06
Re4 e3 e4 1.02
XQ4 col b4 e4 vss npn13G2 Nx=10 selft=0
Rb5 b4 b5 1.06
Re5 e4 e5 1.02
XQ5 col b5 e5 vss npn13G2 Nx=10 selft=0
Rb6 b5 b6 1.06
Re6 e5 e6 1.02
XQ6 col b6 e6 vss npn13G2 Nx=10 selft=0
Rb7 b6 b7 1.06
Re7 e6 e7 1.02
XQ7 col b7 e7 vss npn13G2 Nx=10 selft=0
Rb8 b7 b8 1.06
Re8 e7 e8 1.02
XQ8 col b8 e8 vss npn13G2 Nx=10 selft=0
XRP vdd col vss rppd w=6u l=52u m=1 b=0
.ends stage_old

* DRAWN STRAPS
* TopMetal2 between devices (emitter 0.0264, base 0.0352 ohm a pitch, half a pitch
* from the port to the two middle devices) and each device's own via stack
* (emitter 0.2311, base 0.1596 ohm)
.subckt stage_ladder in col vdd vss
Rbs1 b2 b1 0.0352
Res1 e2 e1 0.0264
Rbv1 b1 bq1 0.1596
Rev1 e1 eq1 0.2311
XQ1 col bq1 eq1 vss npn13G2 Nx=10 selft=0
Rbs2 b3 b2 0.0352
Res2 e3 e2 0.0264
Rbv2 b2 bq2 0.1596
Rev2 e2 eq2 0.2311
XQ2 col bq2 eq2 vss npn13G2 Nx=10 selft=0
Rbs3 b4 b3 0.0352
Res3 e4 e3 0.0264
Rbv3 b3 bq3 0.1596
Rev3 e3 eq3 0.2311
XQ3 col bq3 eq3 vss npn13G2 Nx=10 selft=0
Rbs4 in b4 0.0176
Res4 vss e4 0.0132
Rbv4 b4 bq4 0.1596
Rev4 e4 eq4 0.2311
XQ4 col bq4 eq4 vss npn13G2 Nx=10 selft=0
Rbs5 in b5 0.0176
Res5 vss e5 0.0132
Rbv5 b5 bq5 0.1596
Rev5 e5 eq5 0.2311
XQ5 col bq5 eq5 vss npn13G2 Nx=10 selft=0
Rbs6 b5 b6 0.0352
Res6 e5 e6 0.0264
Rbv6 b6 bq6 0.1596
Rev6 e6 eq6 0.2311
XQ6 col bq6 eq6 vss npn13G2 Nx=10 selft=0
Rbs7 b6 b7 0.0352
Res7 e6 e7 0.0264
Rbv7 b7 bq7 0.1596
Rev7 e7 eq7 0.2311
XQ7 col bq7 eq7 vss npn13G2 Nx=10 selft=0
Rbs8 b7 b8 0.0352
Res8 e7 e8 0.0264
Rbv8 b8 bq8 0.1596
Rev8 e8 eq8 0.2311
XQ8 col bq8 eq8 vss npn13G2 Nx=10 selft=0
XRP vdd col vss rppd w=6u l=52u m=1 b=0
.ends stage_ladder

* LUMPED
.subckt stage_lumped in col vdd vss
Rstrap_in in in_strap 0.0441
Rstrap_vss vss_strap vss 0.0470
Xstage in_strap col vdd vss_strap hbt_stage
.ends stage_lumped

* BENCHES
Vsig_direct signal_direct 0 0.85 AC 1
Xharness_direct col_direct in_direct signal_direct harness
Xstage_direct in_direct col_direct vdd 0 hbt_stage
Vsig_old signal_old 0 0.85 AC 1
Xharness_old col_old in_old signal_old harness
Xstage_old in_old col_old vdd 0 stage_old
Vsig_ladder signal_ladder 0 0.85 AC 1
Xharness_ladder col_ladder in_ladder signal_ladder harness
Xstage_ladder in_ladder col_ladder vdd 0 stage_ladder
Vsig_lumped signal_lumped 0 0.85 AC 1
Xharness_lumped col_lumped in_lumped signal_lumped harness
Xstage_lumped in_lumped col_lumped vdd 0 stage_lumped

.control
set num_threads=1
op
ac lin 1 100k 100k
let g1_direct = vm(col_direct) / vm(in_direct)
echo "g1_direct = $&g1_direct"
let g1_old = vm(col_old) / vm(in_old)
echo "g1_old = $&g1_old"
let g1_ladder = vm(col_ladder) / vm(in_ladder)
echo "g1_ladder = $&g1_ladder"
let g1_lumped = vm(col_lumped) / vm(in_lumped)
echo "g1_lumped = $&g1_lumped"
* 1 MHz is point 20 of each sweep
noise v(col_direct) vsig_direct dec 20 100k 10meg
setplot previous
let en_nv_direct = 1e9 * inoise_spectrum[20]
echo "en_nv_direct = $&en_nv_direct"
noise v(col_old) vsig_old dec 20 100k 10meg
setplot previous
let en_nv_old = 1e9 * inoise_spectrum[20]
echo "en_nv_old = $&en_nv_old"
noise v(col_ladder) vsig_ladder dec 20 100k 10meg
setplot previous
let en_nv_ladder = 1e9 * inoise_spectrum[20]
echo "en_nv_ladder = $&en_nv_ladder"
noise v(col_lumped) vsig_lumped dec 20 100k 10meg
setplot previous
let en_nv_lumped = 1e9 * inoise_spectrum[20]
echo "en_nv_lumped = $&en_nv_lumped"
.endc

.end
