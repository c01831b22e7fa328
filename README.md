# akari

akari is a low-noise front-end IP for SiPM readout in noble-liquid detectors, built on transistors in IHP SG13G2 for 3.0 to 3.6 V and -40 to 85 C. One channel reads a ganged SiPM tile of 5 to 20 nF and resolves single photoelectrons. An array of eight npn13G2 transistors in common emitter amplifies the tile, a fully differential folded-cascode OTA on sg13_hv devices closes the loop through R_F and a switched C_F bank from one output only, and a start-up calibration sets the bank code by injecting a test charge and watching an overshoot comparator.

The input core (the HBT array with its load, and the feedback bank) is drawn in Magic and every channel bench simulates it extracted. The other analog blocks are transistor schematics, and the calibration logic runs under ngspice's d_cosim. A Verilog-A model of the channel (`model/akari_fe.va`, OpenVAF) takes its parameters from block runs at each corner and carries the records that are too long for CI. The logic has its own self-checking testbench and reset test, and goes through the PDK's stock OpenROAD flow.

The datasheet is `doc/datasheet.md`: ports, operating conditions, the electrical characteristics at every corner, the calibration, the model's sweep from 5 to 100 nF and the open items.

## Block diagram

```
 vdd -- R_P --+-- col ------------> inp  +--------+  outp --+------------> out pair
              |  clamp  cref -RC-> inn  | ota_fc |  outn --+---> cmp_os (sig, code)
  in --+------+-- Q1..Q8 npn13G2        +--------+          |
       |                                                    |
       +---- cf_bank: R_F || C_F(code), reset switch -------+  (feedback from outp only)
       +---- injector: 1 pF, bottom plate to vtest on inj
 SiPM tile (C_D, R_S, 0.4 pC pulse)

 calib_fsm (SystemVerilog, 1.2 V) -- kit buffers -- lvl_up --> code[3:0], inj, clr, amp_rst, cmp_en
 pd (slow control) -- kit buffer -- lvl_up --> bias_gen, hbt_bias, ota_fc; pd also resets calib_fsm
 cmp_os flag --> lvl_dn -- kit buffer --> calib_fsm
```

| cell | kind | ports |
|---|---|---|
| hbt_stage | xschem, drawn | in col vdd vss |
| hbt_bias | xschem | col cref vpark clamp_en ibias in pd varr vdd vss |
| ota_fc | xschem | inp inn outp outn ibias pd vdd vss |
| cf_bank | xschem, drawn | out in vpark code3 code2 code1 code0 rst vdd vss |
| injector | xschem | in inj vtest vdd vss |
| cmp_os | xschem | sig clr en code3 code2 code1 code0 flag ibias vdd vss |
| bias_gen | xschem | ibias ib_ota ib_hbt ib_cmp pd vdd vss |
| lvl_up, lvl_dn | xschem | a y vdd vdd_dig vss |
| akari_fe | SPICE top | in outp outn ibias vtest code_d3..0 inj_d clr_d rst_d cmp_en_d pd_d flag_d vdd vdd_dig vss |
| calib_fsm | SystemVerilog | clk rst_n flag pd cal_start force_en force_code[3:0] tp_req code[3:0] inj clr cmp_en amp_rst done cal_fail |

## Results

The figures below come from a whole run of `.ci/run` in a fresh clone on the design machine with nothing else running (named "CI" elsewhere in the documents; its revision and time are given below). `hbt_stage` and `cf_bank` are simulated from their extracted layouts in every channel bench, with the straps' effective resistance at the array's ports, and every other block from its schematic with junction areas and estimated wire loads. signoff words every figure of a configuration of kind models "on the schematic", also where a cell is extracted. "Worst" is the worst value over the corners and C_D values that the row names (tt, ss_hot, ss_cold, ff_cold; 5, 10 and 20 nF), with R_S = 2 ohm unless stated.

| row | limit | worst | where | status |
|---|---|---|---|---|
| input noise at 1 MHz, 20 nF | at most 1.5 nV/rtHz | 0.690 nV/rtHz | ss_hot | met |
| input noise at 27 C (stretch) | at most 1.0 nV/rtHz | 0.518 nV/rtHz | tt | met |
| input noise at 1 MHz, 5 nF (project row) | at most 1.0 nV/rtHz | 0.727 nV/rtHz | ss_hot | met |
| S/N after 300 kHz low-pass, 20 nF | at least 4 | 43.2 | tt | met |
| phase margin, calibrated code | at least 45 deg | 87.0 deg | ss_cold, 5 nF | met |
| rise time 10-90 %, 10 nF | at most 100 ns | 88.8 ns | ss_hot | met |
| rise time 10-90 %, 10 nF, with 10 ns kept for the blocks still to be drawn (project row) | at most 90 ns | 88.8 ns | ss_hot | met |
| overshoot after calibration | at most 10 % | 0.001 % | tt, 5 nF | met |
| supply power at 3.3 V, comparator asleep | at most 18 mW | 17.72 mW | tt | met |
| V_CE of the array, ramp to steady state | at most 1.5 V | 1.385 V | ss_cold | met |
| single photoelectron at typical, 10 nF | peak ratio 0.9 to 1.1 | 0.965 | tt | met |
| single photoelectron, every corner and C_D, with C_F at the capacitor corner (0.9 of the design value at bcs, 1.1 at wcs) | peak ratio 0.8 to 1.2 | 0.938 | ss_hot, 20 nF | met |
| overshoot over 6 mismatch samples at tt, 5 nF | at most 10 % | 0.018 % | tt | met |
| rise over 6 mismatch samples at tt, 10 nF | at most 100 ns | 73.8 ns | tt | met |
| overshoot over 6 mismatch samples at ss_hot, 5 nF (project row) | at most 10 % | 0.016 % | ss_hot | met |
| rise over 6 mismatch samples at ss_hot, 10 nF (project row) | at most 100 ns | 88.9 ns | ss_hot | met |
| comparator asleep after `done` in every fe run (project rows) | cmp_en low | low | every corner and tile | met |
| common-mode loop phase margin, loop broken | at least 45 deg | 65.3 deg | ss_cold | met |
| follower-mode loop phase margin, 20 nF | at least 45 deg | 97.6 deg | ss_hot | met |
| start-up to `done`, outputs within 1 %, 20 nF | at most 200 us | 154.0 us | every corner | met |
| current from vdd in power-down (project row) | at most 10 uA | 0.029 uA | ff_cold | met |
| release of `pd` to `done`, outputs within 1 %, 20 nF (project row) | at most 200 us | 143.1 us | every corner | met |
| V_CE of the array while it carries over 10 uA, `pd` raised in run mode, 20 nF (project row) | at most 1.5 V | 1.017 V | ss_cold | met |
| test-charge step over 2 C_inj V_test / C_F, code 0, 10 nF (project row) | 0.95 to 1.05 | 0.988 to 0.989 | ff_cold, ss_hot | met |
| test-charge step on the ringing tile at its chosen code (project row) | 0.95 to 1.05 | 0.989 to 0.999 | ff_cold, tt | met |
| 100 photoelectrons over 100 times one, 10 nF (project row) | 0.98 to 1.02 | 0.990 to 1.014 | tt, ss_cold | met |
| supply, input-referred, at 1 MHz (project row) | at most 1 mV/V | 0.762 mV/V | ss_hot | met |
| supply, input-referred, 0.1 to 10 MHz (project row) | at most 2 mV/V | 0.786 mV/V | ss_hot | met |
| comparator at `outn`'s level and 0.1 V below: 10 % ring flagged at codes 0 to 15 (project row) | none missed | 0 | every corner | met |
| comparator at both levels: 3 % and clean steps never flagged (project row) | none flagged | 0 | every corner | met |
| comparator over 24 mismatch samples at tt and 24 at ss_hot, both levels (project rows) | none missed, none flagged | 0, 0 | tt, ss_hot | met |
| comparator asleep: current from vdd, from ibias, flag (project rows) | at most 10 nA, 10 nA, 0.3 V | 0.733 nA, 0.009 nA, 0 V | ff_cold, ss_hot | met |
| comparator 3 us after waking: code-0 ring flagged, clean step not (project rows) | | met | every corner | met |
| ringing tile, 2 nF, R_S = 0.1 ohm: overshoot after calibration (project row) | at most 10 % | 3.03 % | ff_cold | met |
| ringing tile: phase margin after calibration (project row, 5 deg kept for the blocks still to be drawn) | at least 50 deg | 63.5 deg | ss_hot | met |
| ringing tile: code above 0 where code 0 overshoots by more than 10 % (project row) | | kept nowhere | every corner | met |
| low R_S, 5 nF, R_S = 0.1 ohm, tt (project rows) | at least 45 deg, at most 10 % | 75.9 deg, 0.23 % (code 12) | tt | met |
| code 15 at 5 nF, forced through the logic, C_F at the capacitor corner as above (project rows) | peak ratio 0.8 to 1.2, rise at most 150 ns | 0.884, 118.5 ns | ss_hot, ss_hot | met |
| array noise alone, extracted with the straps (core) | at most 1.5 nV/rtHz | 0.696 nV/rtHz | ss_hot | met |
| C_F against design, 16 codes, extracted (core) | at most 20 % | 1.12 % | ff_cold | met |
| model against the transistors, 0.4 pC peak at 10 nF | at most 10 % | 0.498 % | ss_hot | met |
| model S/N after 300 kHz low-pass at 50 nF (stretch) | at least 4 | 21.6 | tt (model) | met |
| OTA g_md from its block run (project row and goal) | 6.9 to 12.0 mS | 7.63 to 10.66 mS | ss_hot, ff_cold | met |
| logic testbench failures | 0 | 0 | RTL | met |
| unknown outputs after reset (Icarus) | 0 | 0 | RTL | met |
| routing and antenna violations of calib_fsm | 0 | 0 | flow | met |
| worst slack, slow corner, 5 % derate | at least 0 ns | 0.368 ns (hold) | 1.08 V, 125 C | met |
| worst slack, fast corner, 5 % derate | at least 0 ns | 0.124 ns (hold) | 1.32 V, -40 C | met |

The logic now has the modes that a detector's slow control needs: power-down (`pd`), a recalibration from run mode (`cal_start`), a forced code (`force_en`, `force_code`) and one test charge for gain monitoring (`tp_req`); the datasheet's Modes section gives each sequence in clock cycles. In power-down every bias is off (bias_gen's mirrors, the OTA's bias lines, its `vcmref` divider and outputs, the park replica and the clamps in hbt_bias, the comparator asleep), `MSW` in hbt_bias cuts R_P's top from vdd and `MCD` holds `col` at vss, and the logic holds the loop in reset with the array's bases at 0 V, so the array sits at V_CB = V_CE = 0, the channel draws 0.02 to 0.03 uA from vdd, and after `pd` falls the whole start-up runs to `done` in 143.1 us at every corner. The wake bench runs that from a supply ramp with `pd` high, the logic acting through its cosimulation, and then raises `pd` again some 40 us after `done`, with the channel in run mode: R_P is cut at the edge, the array's current is under 10 uA 30 to 53 ns later, and its V_CE never rises above the run-mode level (0.874 to 1.017 V, row `pd_entry_vce`). The standby bench is the same run stopped as `pd` first falls. The fe bench fires the test charge as the logic does (comparator woken 65 cycles ahead, `clr` released one cycle before `inj`) and reads its step 0.45 to 0.75 us after the edge with the R_F·C_F decay taken off: 0.989 to 0.991 of 2·C_inj·V_test/C_F at code 0 and 0.987 to 1.008 on the ringing tile at code 15. Its code-15 runs take the code from the logic's forced mode; only the code-15 loop gain, an AC analysis with no logic acting, sets the code by sources.

`outp` rested at V_BE + I_B·R_F, 0.90 V at ff_cold, where 100 photoelectrons drove it into the OTA's floor (0.954 of 100 single photoelectrons). A resistor R_X = R_F/0.3 from `in` to vss in hbt_bias lifts it by 0.3·V_BE, and `vcmref` is raised from 0.424 to 0.44·VDD so that `outn` keeps most of its level for the comparator. Every fe record now starts where the channel rests (no node set on the SiPM's own nodes, `ser` checked against `in` at the first point, no drift before the charge), and from there the large pulse's edge slewed on `outn`, whose output branch carried 0.2 mA against the 38 pF balance capacitor: the range read 1.030 at ss_cold. The OTA's output branches now carry 0.44 mA (tt), paid for by a tail of 3.1 mA instead of 3.5 mA, and the range row reads 0.9895 (tt) to 1.0137 (ss_cold) in the clean-clone CI run of ea12e25 (doc/failures.md, "100 photoelectrons slewed on outn"). A servo on the rest level was tried first and not kept, because it lost the supply row and halved S/N (doc/failures.md). Outside CI the single-photoelectron rows held with up to 2 uA of tile leakage of either sign at tt and ss_hot, and the 100-photoelectron row from 2 uA out of `in` to 1 uA into it (the datasheet's Output range).

The OTA's input pair is 2.7 mm wide and its tail 3.1 mA (tt); each output branch carries 0.44 mA, so that `outn` can follow the edge of 100 photoelectrons. The pair is in moderate inversion at this current, so its width still buys g_m, and the loop crosses over at 7.3 MHz at ss_hot, 10 nF: the rise there is 88.8 ns. The wider pair puts 2.8 pF on `col` (tt). The comparator sleeps in run mode (142 uA and its 20 uA bias branch), so the channel draws 17.72 mW at tt (the clean-clone CI run of ea12e25). The block currents are in the datasheet.

The calibration keeps code 0 at every corner on the tiles of the specification. On the ringing tile the test step rings strongly at code 0, the walk leaves code 0 at every corner and ends at code 15, but at code 10 at ss_hot, with 63.5 to 74.9 deg and at most 3.0 % overshoot; no walk ends in `cal_fail`. The 5 nF tile with R_S = 0.1 ohm goes to code 12 (75.9 deg). These are from the clean-clone CI run of ea12e25.

The comparator's slope bank and threshold steering switch through transmission gates, so it works from the lowest `outn` (1.21 V over the ss_hot samples) to the highest (2.09 V at ff_cold). Its bench runs the channel into run mode first, reads `outn` there, and places the test steps at that level and 0.1 V below it, in every corner and sample. While `cmp_en` is low it draws under 1 nA, takes under 0.01 nA from its bias line and holds `flag` at 0 V, and 3 us after waking it flags the code-0 ring and not the clean step.

The array's straps are stacked to TopMetal2 and leave at their middle, 0.047 ohm (emitters) and 0.044 ohm (bases) by the layout script's own figures. They stand in as resistors at the array's ports, because Magic gives no wire resistance to an npn13G2; that is listed in `signoff/pending` with a reason that starts with 'tool:'. A ladder of the eight devices from the same geometry gives the same noise and G1 as the lumped stand-in to five digits (benches/hbt_ladder.sp, run by hand at tt and ss_hot).

The figures of the table come from a clean-clone run of `.ci/run` of revision ea12e25 on 8 cores with nothing else running, with an empty HOME: 40.3 minutes (2417 s) in all, of which the channel's 53 rows took 1913 s and its seven planted faults 421 s; 186 passed and 0 failed, and signoff/akari.toml and signoff/core.toml both ended SIGNOFF PASS. The CPU time of the channel's runs adds up to about 14,300 s: the 52 comparator runs 10,340 s (128 to 262 s each with eight runs side by side), the 36 fe points 1,730 s (38 to 102 s), the ringing tile 880 s (four points), the wake bench 420 s and the startup bench 360 s. CI is therefore over its 30-minute aim; that is listed in `signoff/pending` as `ci_time`.

All seven planted faults of the channel and the core's bank fault were caught in that run. With the park replica left on in power-down (`signoff sim` on a patched copy) the standby bench reads 105.45 uA at tt.

## Start-up with other supply ramps

The startup bench ramps the supply in 10 us. Run once outside CI with a 1 us and a 1 ms ramp (`make ramps`, benches/ramps.toml, 20 nF, on the tree of ea12e25 before its CI, with the power-down switch pair and the OTA's 0.44 mA output branches):

| ramp | corner | largest V_CE | time to `done`, outputs settled |
|---|---|---|---|
| 1 us | ss_cold | 1.664 V, 0.1 us after the ramp ends | 145.0 us |
| 1 us | ff_cold | 1.606 V, at the ramp's end | 145.0 us |
| 1 ms | ss_cold | 1.366 V, mid-ramp | 1144 us (144 us after the ramp ends) |
| 1 ms | ff_cold | 1.166 V, at the reset release | 1144 us (144 us after the ramp ends) |

With a 1 us ramp the array's collector passes the 1.5 V that hbt_vce sets for the bench's own ramp: the clamps do not hold `col` in the first 0.1 us after the ramp ends. This is listed in `signoff/pending`. The logic is held in reset until 1 us after the ramp, so with a 1 ms ramp the time to `done` counts the ramp itself. In the slow ramp at ss_cold `rst_h` is only 0.92 V with vdd at 2.2 V, so the clamp switch is only partly on during the ramp.

![Single photoelectron at tt, 5, 10 and 20 nF](doc/plots/pulse.png)
![Loop gain at tt, 10 nF](doc/plots/loop.png)

The plots come from the fe runs of the clean-clone CI run of b0d4c0b (transistors, core extracted) and are drawn by `make plots` (benches/plots.tcl, with gnuplot); the datasheet has them with the noise spectrum and the model's S/N against C_D. The datasheet's tables are written by benches/datasheet.tcl from the same run's per-corner values and from `make model-records`.

![hbt_stage layout](doc/plots/hbt_stage_layout.png)
![cf_bank layout](doc/plots/cf_bank_layout.png)

The layout pictures are drawn from the built GDS by `make layout-plots` (layout/plot.py with KLayout). hbt_stage is 295 by 22.5 um: ten npn13G2 with Nx = 10 in one row, the two at the ends dummies on vss, and R_P in line with the row. The emitter and base straps are stacked from Metal3 and Metal1 up to TopMetal2 with via fields under every device, and `vss` and `in` leave at the middle of their TopMetal2 straps. The script computes each strap's effective series resistance from its own geometry and prints it in its log: 0.047 ohm for the emitters and 0.044 ohm for the bases, against the 0.3 ohm that the array's noise allows. Magic's extraction gives no wire resistance to an npn13G2, so these two figures stand in as resistors at the array's ports in the top and in the core's hbt bench; a ladder of the eight devices from the same geometry gives the same noise and G1 to five digits at tt and ss_hot (benches/hbt_ladder.sp, run by hand). cf_bank is 390 by 276 um: a 3 by 7 core of 2 pF units in common centroid (C_0 as four units and the binary units), a ring of 24 dummy units with two more inside, the switches, inverters, reset switch and R_F in a row below.

## Crossings

Before the corners count as closed, each block's shortest bench was run once at corners that the specification's ranges allow but the sign-off corners do not pair (`make crossings`, configuration `benches/crossings.toml`, outside CI): ff_hot_low (ff, 3.0 V, 85 C, passives and HBT bcs), ss_passive_bcs (ss, 3.0 V, 85 C, passives and HBT bcs) and ff_passive_wcs (ff, 3.6 V, -40 C, passives and HBT wcs). `hbt_stage` and `cf_bank` are extracted in these runs, the rest is schematic.

| bench | ff_hot_low | ss_passive_bcs | ff_passive_wcs |
|---|---|---|---|
| cmp: missed rings, false flags (both levels) | 0, 0 | 0, 0 | 0, 0 |
| ota: CMFB margin (broken loop), deg | 67.0 | 67.1 | 72.8 |
| startup: time to `done` with outputs settled, us | 153.95 | 153.95 | 153.95 |
| startup: largest V_CE, V | 1.216 | 1.263 | 1.396 |
| supply: at 1 MHz, largest 0.1 to 10 MHz, mV/V | 0.97, 1.07 | 0.92, 1.01 | 0.52, 0.58 |
| power (supply of the corner), mW | 15.9 | 15.6 | 20.1 at 3.6 V |
| injector: charge, pC | 1.35 | 1.35 | 1.65 |
| fe at 10 nF: code, rise, margin, noise | 0, 87.5 ns, 111.5 deg, 0.62 nV/rtHz | 0, 90.6 ns, 111.7 deg, 0.62 nV/rtHz | 0, 62.5 ns, 99.2 deg, 0.42 nV/rtHz |
| fe at 10 nF: test charge, 100 photoelectrons over 100 times one | 0.988, 0.909 | 0.987, 0.911 | 0.989, 1.020 |
| fe on the ringing tile: code, overshoot, margin | 15, 0 %, 80.3 deg | 14, 0.38 %, 79.6 deg | 14, 4.92 %, 60.9 deg |
| wake: largest V_CE while the array carries over 10 uA, `pd` raised in run mode, V | 0.813 | 0.818 | 1.015 |

These figures are from `make crossings` on the tree of ea12e25 (the power-down switch pair, fe's flat start and the OTA's 0.44 mA output branches) before its CI (`hbt_stage` and `cf_bank` extracted). The target stopped once on two points, and both were mended and run again with the target's own commands on the same tree: the wake bench's run-mode operating point at ff_hot_low with a 3.6 V supply (fast, hot, high supply, passives and HBT bcs), which ngspice's default solver no longer found and KLU did, and the 10 nH tile below, whose series node `ser_l` still had a node set. With R_P cut at the `pd` edge, V_CE stays at 0.814 V there. The level shifters switch in 1.25 to 2.10 ns up and 0.22 to 0.70 ns down at that crossing. Every block works at these corners but for the output range: 100 photoelectrons are compressed to 0.909 and 0.911 of 100 single ones at ff_hot_low and ss_passive_bcs (3.0 V, 85 C, HBT bcs, where `outp` rests lowest and a 2 V swing reaches the OTA's floor; 0.929 and 0.930 on ffcfe96, before the output branches were widened) and expanded to 1.020 at ff_passive_wcs (1.030 before), against the 0.98 to 1.02 that the range row asks at the sign-off corners. That is listed in `signoff/pending` as `range_100pe_crossings`. The rise at ss_passive_bcs, 90.6 ns, is over the 90 ns that the project keeps at the sign-off corners for the wiring still to be drawn, and within the specification's 100 ns. Power at ff_passive_wcs is taken at 3.6 V, where no limit applies (the limit is set at 3.3 V, typical), and the supply's response at 1 MHz keeps 3 % of its limit at ff_hot_low.

The tile with 10 nH in series (5 nF, R_S = 0.1 ohm) rings at code 0: its pulse overshoots by 16.1 % (tt) and 22.1 % (ff_cold), and the loop crosses unity again at 832 and 940 MHz. The fast test step rings by 209 and 330 % there, so the walk leaves code 0 and ends at code 14 (tt) and 15 (ff_cold), where the pulse overshoots by 0 and 0.06 %, with 80.7 and 77.4 deg; no walk ends in `cal_fail`. These runs are from the same tree as the table above.

## Sign-off and open items

The project is signed off by `signoff`, the sign-off command installed on the design machines (`signoff help`). It is a tool that this project needs, like ngspice and xschem. Only a last line of `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, which CI prints. The limits are the specification's and live in `signoff/akari.limits.toml` and `signoff/core.limits.toml`, unchanged copies of the locked files. `signoff/akari.toml` adds the cells, benches, the project's own rows, one goal and seven planted faults: collector clamps off `col` (caught by hbt_vce), CMFB sense reversed (cmfb_phase_margin), comparator flag stuck low (ring_phase_margin), OTA tail at half width, twice (single_pe_typical in the channel, and the model bench's g_md row), the flag read before the latch is cleared (logic_bench), and the park replica left on in power-down (standby_current, on the standby bench, which is the wake bench stopped as `pd` falls). signoff takes no goal as a fault's catch, so the g_md goal has a project row with the same bounds beside it. `signoff/pending` holds four items: `hbt_stage_wire_resistance`, whose reason starts with 'tool:' because Magic's resistance extraction cannot serve the array, with the straps' stand-in and its test named; `ci_time` (CI over its 30-minute aim); `fast_supply_ramp_vce` (V_CE above 1.5 V with a 1 us supply ramp, outside CI); and `range_100pe_crossings` (100 photoelectrons outside 0.98 to 1.02 at the crossings, outside CI). `signoff/core.toml` signs off the drawn core (DRC, LVS, extraction, one row on each block alone) and plants a bank unit shorted to its neighbour in the layout script.

## Setting up and running

The design machines carry ngspice 45 (with OSDI and d_cosim), OpenVAF, xschem, Magic, KLayout, Verilator, Icarus Verilog, Yosys, OpenROAD with OpenROAD-flow-scripts (`$FLOW_HOME`, default /opt/orfs/flow), Tcl 8.6 with tcllib, the IHP SG13G2 PDK under `$PDK_ROOT` and `signoff`. `.ci/run` installs the Debian packages that the flow uses and then runs the test command.

```
make          # netlists, cosimulation libraries, layout and the single-photoelectron run at typical
make check    # the project's tests (tests/all.tcl), then signoff run on signoff/akari.toml and signoff/core.toml
```

`make` runs the fe bench at tt, 10 nF, with `-scope single`: the calibration with the logic acting, the pulse and its noise, which are all that its rows (benches/demo.toml) read; it prints each row with its figure. `make check` is the test command. `make layout` builds the two drawn cells under `build/layout/` from `layout/*.tcl` (Magic, with the kit's PCells made by KLayout) and `make layout-plots` draws their pictures. Other targets: `make cmp-range` (the comparator's steps at fixed levels, `CMP_LEVELS=...`, `JOBS=...` runs side by side, outside CI), `make ramps` (start-up with a 1 us and a 1 ms supply ramp, outside CI), `make crossings` (the corners that the sign-off corners do not pair, power-down from run mode fast and hot at 3.6 V, and the tile with 10 nH, outside CI), `make calib-demo` (calibration at tt, 5 nF, R_S = 0.5 ohm, outside CI), `make rtl-sim` (the logic in Icarus), `make cosim-smoke` (the logic under d_cosim alone), `make test` (the Tcl tests alone), `make cells-record` (cell benches: the bank code-step charge, the comparator on known steps, level shifters, injector, bias), `make model` (the Verilog-A model), `make model-records` (the model's long records at every corner, outside CI), `make flow` and `make flow-plot` (the logic through the stock flow and its picture) and `make plots RUN=...` (the datasheet curves).

## Layout

| folder | content |
|---|---|
| xschem/ | leaf cells |
| layout/ | Magic scripts of hbt_stage and cf_bank, the PCell generator and the picture script |
| spice/ | the top `akari_fe` |
| rtl/ | calibration logic, cosimulation top and their make rules |
| model/ | Verilog-A model of the channel |
| flow/ | the stock flow's configuration and constraints for calib_fsm |
| benches/ | fe, startup, wake (and standby), supply, power, ota, cmp, model, logic, flow, hbt and bank benches, cell benches, crossings and records configurations, plot and datasheet scripts |
| tcl/ | measurement library (package akari::measure) |
| tests/ | tcltest cases, the Icarus testbench and the planted faults |
| signoff/ | sign-off configurations (akari: the channel, core: the drawn input core), locked limits and the pending list |
| doc/ | datasheet, design review table and design failures |
