# akari front-end datasheet

akari is one readout channel for a ganged SiPM tile of 5 to 20 nF in a noble-liquid detector, on IHP SG13G2 at 3.3 V. Eight npn13G2 transistors in common emitter amplify the tile node into an rppd collector load R_P. The collector drives a fully differential folded-cascode OTA on sg13_hv devices, whose inverting input sits at a filtered reference `cref`. R_F (200 kohm) in parallel with a switched C_F bank closes the loop from `outp` to the bases, so a charge Q gives a differential step of 2Q/C_F that decays with R_F C_F. The DC loop holds the collector at `cref`, so the array current and its gain G1 = (VDD - V_cref)/V_T follow the reference rather than R_P.

The bank has sixteen codes, C_F = 8 pF + (15 - code) x 2 pF, and units that are switched out stay on `outp`, parked on `vpark`, so the OTA's load is the same at every code. At start-up the calibration logic holds the loop in reset while the tile charges, then injects a test charge of 1 pF x 1.5 V at each code from 0 upwards and watches an overshoot comparator on `outn`. A clean reset code is kept. A walk that has flagged keeps two codes above its first clean one, and a walk that still flags at code 15 keeps 15 and asserts `cal_fail`. On every tile of the specification (R_S = 2 ohm) code 0 is clean, so the channel runs at its fastest code. The calibration guards tiles that ring (a partly populated tile, low R_S, series inductance).

The input core (the array with R_P, and the bank) is drawn in Magic and simulated extracted in every bench below. The other analog blocks are transistor schematics with junction areas and estimated wire loads. The logic is synthesisable SystemVerilog, run under ngspice's d_cosim in the channel benches.

## Ports and supplies

| port | direction | description |
|---|---|---|
| in | analog input | SiPM tile node (bases of the array) |
| outp, outn | analog outputs | differential output, 2 pF load each in every bench; feedback is taken from `outp` |
| ibias | current input | 20 uA bias current into the channel |
| vtest | analog input | 1.5 V level of the test charge |
| code_d3..code_d0 | logic inputs (vdd_dig) | bank code from the logic |
| inj_d, clr_d, rst_d | logic inputs (vdd_dig) | test-charge strobe, comparator clear, loop reset (`amp_rst`) |
| cmp_en_d | logic input (vdd_dig) | comparator enable: high only while the calibration walks or a test charge is fired, low in run mode, where the comparator draws no current and holds its flag low |
| pd_d | logic input (vdd_dig) | power-down: every bias of the channel off, outputs pulled to vss, the array off; the same line resets the logic |
| flag_d | logic output (vdd_dig) | latched overshoot flag |
| vdd | supply | 3.0 to 3.6 V analog supply |
| vdd_dig | supply | 1.08 to 1.32 V logic supply |
| vss | ground | |

The logic block `calib_fsm` has these ports:

| port | direction | description |
|---|---|---|
| clk | input | 20 MHz |
| rst_n | input | asynchronous reset, low active |
| flag | input | comparator latch, asynchronous |
| pd | input | power-down, asynchronous; asserts the logic's reset at once and releases it two clock edges after it falls |
| cal_start | input | rising edge in run mode runs the walk again |
| force_en, force_code[3:0] | inputs | static configuration: skip the walk and use force_code |
| tp_req | input | rising edge in run mode fires one test charge |
| code[3:0], inj, clr, amp_rst, cmp_en | outputs | to the analog blocks through kit buffers and lvl_up |
| done, cal_fail | outputs | readable by the slow control; `cal_fail` rises two cycles before `done` and is read with it |

The slow-control inputs pass two-flop synchronisers, and `cal_start` and `tp_req` act on their rising edge. `cmp_en` rises 64 cycles before the end of the settling wait, so the comparator's bias and offset stores have settled 80 cycles before the first `clr` release, and falls with the last `inj`, two cycles before `done`.

## Operating conditions

| quantity | min | typ | max | unit |
|---|---|---|---|---|
| vdd | 3.0 | 3.3 | 3.6 | V |
| vdd_dig | 1.08 | 1.2 | 1.32 | V |
| temperature | -40 | 27 | 85 | C |
| tile capacitance C_D | 5 | 10 | 20 | nF (the model is swept to 100 nF) |
| tile series resistance R_S | | 2 | | ohm (0.1 ohm is run on a 5 nF and a 2 nF tile) |
| bias current | | 20 | | uA |
| logic clock | | 20 | | MHz |
| output load | | 2 | | pF on each output |

The sign-off corners are tt (3.3 V, 27 C), ss_hot (3.0 V, 85 C, resistors, capacitors and HBTs wcs), ss_cold (3.0 V, -40 C, wcs) and ff_cold (3.6 V, -40 C, bcs). Crossings outside these (fast and hot at 3.0 V, passives against transistors, 10 nH in series with the tile) were run outside CI and are listed in the README.

## Electrical characteristics

Each figure below is the sign-off's own value at each corner. "transistors, core extracted" means the whole channel at transistor level with the drawn core extracted; "model" means the Verilog-A model with its parameters from block runs at the same corner; the logic rows come from RTL simulation and the flow.

<!-- characteristics: generated by benches/datasheet.tcl -->

Figures of the clean-clone CI run of revision ea12e25, from the sign-off's per-corner values. Min and max are taken over the corners (tt, ss_hot, ss_cold, ff_cold), the C_D values of the row and its mismatch samples; typ is tt (at 10 nF where the row spans C_D, the median where it spans samples). In the peak-ratio rows of the single photoelectron and of code 15, C_F is the bank's value at the capacitor corner, 0.9 of the design value at bcs (ff_cold) and 1.1 at wcs (ss_hot, ss_cold), while the test-charge rows divide by the design values.

| parameter | condition | min | typ | max | unit | limit | source |
|---|---|---|---|---|---|---|---|
| input-referred white noise at 1 MHz, C_D 20 nF: output noise over loop noise gain, from .noise | C_D 20n | 0.3659 | 0.5185 | 0.6895 | nV/rtHz | at most 1.5 | transistors, core extracted |
| single-photoelectron S/N after a 300 kHz first-order low-pass at C_D 20 nF, from .noise and a noiseless transient | C_D 20n, tt cd=20n | 43.2 | 43.2 | 43.2 |  | at least 4 | transistors, core extracted |
| loop phase margin with the calibrated code, worst unity crossing | C_D 5n, 10n, 20n | 87.01 | 109.3 | 125.5 | deg | at least 45 | transistors, core extracted |
| 10-90% rise of the output for the 0.4 pC pulse at C_D 10 nF, after calibration | C_D 10n | 63.3 | 73.73 | 88.76 | ns | at most 100 | transistors, core extracted |
| overshoot of the single-photoelectron response after start-up calibration, logic acting | C_D 5n, 10n, 20n | 0 | 0.001 | 0.001 | % | at most 10 | transistors, core extracted |
| idle power of both supplies at 3.3 V, taken from a transient | tt | 17.72 | 17.72 | 17.72 | mW | at most 18 | transistors, core extracted |
| largest collector-emitter voltage of the input array from supply ramp to steady state |  | 1.298 | 1.335 | 1.385 | V | at most 1.5 | transistors, core extracted |
| 0.4 pC into 10 nF: differential output peak over 2Q/C_F of the chosen code, whole circuit at typical | C_D 10n, tt cd=10n | 0.9647 | 0.9647 | 0.9647 |  | at least 0.9 at most 1.1 | transistors, core extracted |
| differential output peak over 2Q/C_F of the chosen code at every corner and C_D | C_D 5n, 10n, 20n | 0.938 | 0.9647 | 0.9828 |  | at least 0.8 at most 1.2 | transistors, core extracted |
| overshoot after calibration over fixed-seed mismatch samples | C_D 5n, 6 mismatch samples | 0 | 0 | 0.018 | % | at most 10 | transistors, core extracted |
| rise time after calibration over fixed-seed mismatch samples | C_D 10n, 6 mismatch samples | 73.14 | 73.74 | 73.78 | ns | at most 100 | transistors, core extracted |
| phase margin of the OTA common-mode loop with the outputs loaded as in the channel |  | 65.33 | 70.93 | 73.33 | deg | at least 45 | transistors, core extracted |
| phase margin of the loop with the reset switch closed (follower mode), C_D 20 nF |  | 97.55 | 106.7 | 113.2 | deg | at least 45 | transistors, core extracted |
| from supply ramp to all outputs within 1% of their steady state, C_D 20 nF |  | 153.9 | 153.9 | 153.9 | us | at most 200 | transistors, core extracted |
| single-photoelectron peak of the Verilog-A model against the transistors, parameters from block runs at the same corner |  | 0.303 | 0.446 | 0.498 | % | at most 10 | model |
| self-checking bench of the calibration logic around a model of the channel | tt | 0 | 0 | 0 |  | at most 0 | RTL (Icarus) |
| outputs that are unknown after reset in Icarus | tt | 0 | 0 | 0 |  | at most 0 | RTL (Icarus) |
| routing and DRC violations of the logic through the kit's stock OpenROAD flow | tt | 0 | 0 | 0 |  | at most 0 | OpenROAD flow |
| worst setup or hold slack at the slow corner with a 5% derate | tt | 0.3683 | 0.3683 | 0.3683 | ns | at least 0 | OpenROAD flow |
| worst setup or hold slack at the fast corner with a 5% derate | tt | 0.124 | 0.124 | 0.124 | ns | at least 0 | OpenROAD flow |
| input-referred white noise at 1 MHz, C_D 20 nF, 27 C | C_D 20n, tt cd=20n | 0.5185 | 0.5185 | 0.5185 | nV/rtHz | at most 1.0 (stretch) | transistors, core extracted |
| single-photoelectron S/N after the 300 kHz low-pass at C_D 50 nF, on the model | tt | 21.56 | 21.56 | 21.56 |  | at least 4 (stretch) | model |
| bank code chosen by the start-up calibration | C_D 5n, 10n, 20n | 0 | 0 | 0 |  | (stretch) | transistors, core extracted |
| overshoot at the reset code, before calibration | C_D 5n, 10n, 20n | 0 | 0.001 | 0.001 | % | (stretch) | transistors, core extracted |
| current from vdd in power-down, taken from a transient |  | 0.0171 | 0.0222 | 0.0288 | uA | at most 10 | transistors, core extracted |
| from the fall of pd to all outputs within 1% of run mode, C_D 20 nF | C_D 20n | 143.1 | 143.1 | 143.1 | us | at most 200 | transistors, core extracted |
| largest collector-emitter voltage of the input array while its current exceeds 10 uA, power-down entered from run mode at the calibrated code, C_D 20 nF | C_D 20n | 0.8744 | 0.9133 | 1.017 | V | at most 1.5 | transistors, core extracted |
| input-referred response to VDD at 1 MHz, C_D 10 nF, code 0 |  | 0.5762 | 0.6972 | 0.7624 | mV/V | at most 1 | transistors, core extracted |
| largest input-referred response to VDD from 100 kHz to 10 MHz, C_D 10 nF, code 0 |  | 0.6204 | 0.7641 | 0.7862 | mV/V | at most 2 | transistors, core extracted |
| phase margin with the calibrated code, R_S = 0.1 ohm, C_D 5 nF | C_D 5n, tt cd=5n | 75.88 | 75.88 | 75.88 | deg | at least 45 | transistors, core extracted |
| overshoot after calibration, R_S = 0.1 ohm, C_D 5 nF | C_D 5n, tt cd=5n | 0.227 | 0.227 | 0.227 | % | at most 10 | transistors, core extracted |
| overshoot after calibration on the ringing tile, C_D 2 nF, R_S = 0.1 ohm | C_D 2n | 1.622 | 1.622 | 3.026 | % | at most 10 | transistors, core extracted |
| phase margin with the calibrated code on the ringing tile, worst unity crossing, with 5 deg kept for the wiring of the blocks still to be drawn | C_D 2n | 63.45 | 74.86 | 74.86 | deg | at least 50 | transistors, core extracted |
| 1 where the reset code overshoots by more than 10 % and the calibration keeps it, on the ringing tile | C_D 2n | 0 | 0 | 0 |  | at most 0 | transistors, core extracted |
| overshoot of the ringing tile at the reset code, before calibration | C_D 2n | 2.13 | 7.401 | 10.73 | % | (stretch) | transistors, core extracted |
| bank code chosen by the calibration on the ringing tile | C_D 2n | 10 | 15 | 15 |  | (stretch) | transistors, core extracted |
| 10-90% rise of the output for the 0.4 pC pulse at C_D 10 nF, after calibration, with 10 ns kept for the wiring of the blocks still to be drawn | C_D 10n | 63.3 | 73.73 | 88.76 | ns | at most 90 | transistors, core extracted |
| rise time after calibration over fixed-seed mismatch samples at the slowest corner | C_D 10n, 6 mismatch samples | 87.83 | 88.79 | 88.93 | ns | at most 100 | transistors, core extracted |
| overshoot after calibration over fixed-seed mismatch samples at the slowest corner | C_D 5n, 6 mismatch samples | 0 | 0 | 0.016 | % | at most 10 | transistors, core extracted |
| cmp_en high after done, with the channel in run mode | C_D 5n, 10n, 20n | 0 | 0 | 0 |  | at most 0 | transistors, core extracted |
| cmp_en high after done on the ringing tile, whose walk leaves code 0 | C_D 2n | 0 | 0 | 0 |  | at most 0 | transistors, core extracted |
| input-referred white noise at 1 MHz, C_D 5 nF, from .noise | C_D 5n | 0.3927 | 0.5502 | 0.7268 | nV/rtHz | at most 1.0 | transistors, core extracted |
| 0.4 pC into 5 nF at code 15: differential peak over 2Q/C_F(15) | C_D 5n | 0.8844 | 0.8993 | 0.9188 |  | at least 0.8 at most 1.2 | transistors, core extracted |
| 10-90% rise at code 15, C_D 5 nF | C_D 5n | 61.15 | 85.43 | 118.5 | ns | at most 150 | transistors, core extracted |
| test-charge step at code 0 over 2 C_inj V_test / C_F(0) of the design values, C_D 10 nF | C_D 10n | 0.9875 | 0.9888 | 0.9892 |  | at least 0.95 at most 1.05 | transistors, core extracted |
| test-charge step at the chosen code over 2 C_inj V_test / C_F(code) of the design values, on the ringing tile | C_D 2n | 0.989 | 0.9989 | 0.9989 |  | at least 0.95 at most 1.05 | transistors, core extracted |
| differential peak of 100 photoelectrons (40 pC) over 100 times the peak of one, C_D 10 nF, calibrated code | C_D 10n | 0.9895 | 0.9895 | 1.014 |  | at least 0.98 at most 1.02 | transistors, core extracted |
| codes whose 10 % ringing test step is not flagged |  | 0 | 0 | 0 |  | at most 0 | transistors, core extracted |
| test steps of 3 % overshoot or less flagged, over all 16 codes |  | 0 | 0 | 0 |  | at most 0 | transistors, core extracted |
| codes whose 10 % ringing test step is not flagged, over mismatch | 24 mismatch samples | 0 | 0 | 0 |  | at most 0 | transistors, core extracted |
| test steps of 3 % overshoot or less flagged, over mismatch | 24 mismatch samples | 0 | 0 | 0 |  | at most 0 | transistors, core extracted |
| comparator's current from vdd with en low |  | 0.571 | 0.639 | 0.733 | nA | at most 10 | transistors, core extracted |
| current into the comparator's ibias from the bias_gen mirror with en low |  | 0.003 | 0.004 | 0.009 | nA | at most 10 | transistors, core extracted |
| highest flag with en low, clr low and a ringing step at sig |  | 0 | 0 | 0 | V | at most 0.3 | transistors, core extracted |
| 1 where the code-0 ringing step 3 us after en rises is not flagged |  | 0 | 0 | 0 |  | at most 0 | transistors, core extracted |
| 1 where the clean code-0 step 3 us after en rises is flagged |  | 0 | 0 | 0 |  | at most 0 | transistors, core extracted |
| codes whose 10 % ringing test step is not flagged, over mismatch at ss_hot | 24 mismatch samples | 0 | 0 | 0 |  | at most 0 | transistors, core extracted |
| test steps of 3 % overshoot or less flagged, over mismatch at ss_hot | 24 mismatch samples | 0 | 0 | 0 |  | at most 0 | transistors, core extracted |
| OTA transconductance into outp from the model's block run, bounded by the corners |  | 7.628 | 8.922 | 10.66 | mS | at least 6.9 at most 12.0 | model |

<!-- end of characteristics -->

## Power

The comparator sleeps in run mode, so its 147 uA (and its 20 uA bias branch in bias_gen) are drawn only while the calibration walks.

<!-- power: generated by benches/datasheet.tcl -->

Idle currents at tt (3.3 V, 1.2 V logic), 20 nF, code 0, run mode with the comparator asleep, from the power bench of the clean-clone CI run of revision ea12e25.

| block | supply | current (uA) |
|---|---|---|
| bias_gen | vdd | 80.0 |
| hbt_stage | vdd | 1053.5 |
| hbt_bias | vdd | 105.4 |
| ota_fc | vdd | 4130.9 |
| cf_bank | vdd | 0.0 |
| injector | vdd | 0.0 |
| cmp_os | vdd | 0.0 |
| level_shifters | vdd | 0.0 |
| logic | vdd_dig | 0.0 |
| all | vdd | 5369.9 |
| all | vdd_dig | 0.0 |

Power from both supplies: 17.72 mW.

<!-- end of power -->

## Calibration

The reset code is 0. The overshoot below is that of the 0.4 pC SiPM pulse at code 0, before calibration, and the code is the one that the logic chose in the same run.

<!-- calibration: generated by benches/datasheet.tcl -->

Figures of the clean-clone CI run of revision ea12e25.

| tile | corner | overshoot at the reset code (%) | code chosen |
|---|---|---|---|
| 5 nF, R_S 2 ohm | tt | 0.001 | 0 |
| 10 nF, R_S 2 ohm | tt | 0.001 | 0 |
| 20 nF, R_S 2 ohm | tt | 0.0 | 0 |
| 5 nF, R_S 2 ohm | ss_hot | 0.0 | 0 |
| 10 nF, R_S 2 ohm | ss_hot | 0.001 | 0 |
| 20 nF, R_S 2 ohm | ss_hot | 0.0 | 0 |
| 5 nF, R_S 2 ohm | ss_cold | 0.0 | 0 |
| 10 nF, R_S 2 ohm | ss_cold | 0.0 | 0 |
| 20 nF, R_S 2 ohm | ss_cold | 0.0 | 0 |
| 5 nF, R_S 2 ohm | ff_cold | 0.001 | 0 |
| 10 nF, R_S 2 ohm | ff_cold | 0.001 | 0 |
| 20 nF, R_S 2 ohm | ff_cold | 0.0 | 0 |
| 2 nF, R_S 0.1 ohm | tt | 7.401 | 15 |
| 2 nF, R_S 0.1 ohm | ss_hot | 10.732 | 10 |
| 2 nF, R_S 0.1 ohm | ss_cold | 8.795 | 15 |
| 2 nF, R_S 0.1 ohm | ff_cold | 2.13 | 15 |

<!-- end of calibration -->

On the ringing tile the test step (edge about 3 ns) rings far more at code 0 than the SiPM pulse, because the pulse's 10 ns decay hardly excites the 18 to 35 MHz ring. The walk on that tile ends at code 15 at tt, ss_cold and ff_cold, where the guard of two codes after the first clean one is cut short, and at code 10 at ss_hot (63.5 to 74.9 deg in the CI run of ea12e25).

The comparator watches `outn`, whose rest level follows the corner (2·vcmref − outp with vcmref at 0.44·VDD and `outp` lifted by R_X). Its slope bank and threshold steering switch through transmission gates, so its input range reaches down to the lowest rest level. The cmp bench runs the whole channel into run mode first and places its steps at the `outn` level of that corner (or sample) and 0.1 V below it.

<!-- comparator: generated by benches/datasheet.tcl -->

The comparator's test steps sit at the level that `outn` has in the channel at each corner and 0.1 V below it, from the cmp bench of the clean-clone CI run of revision ea12e25.

| corner | outn level (V) | missed at the level, below | false flags at the level, below |
|---|---|---|---|
| tt | 1.709 | 0, 0 | 0, 0 |
| ss_hot | 1.192 | 0, 0 | 0, 0 |
| ss_cold | 1.377 | 0, 0 | 0, 0 |
| ff_cold | 2.068 | 0, 0 | 0, 0 |

<!-- end of comparator -->

Outside CI, `make cmp-range` places the steps at fixed levels (nominal, schematic comparator, one run at each level and corner). From 1.1 to 2.4 V in steps of 0.1 V it missed no ring and flagged no clean step at any of the four corners: 1.1, 1.2, 2.3 and 2.4 V in a run recorded with revision 6089d56, and 1.3 to 2.2 V on revision 09ba916 (`make cmp-range CMP_LEVELS=1.3,...,2.2 JOBS=8`); `cmp_os` and the steps deck are the same in both. The comparator's input range is therefore at least 1.1 to 2.4 V at every corner, against the channel's own levels of 1.27 to 2.22 V above.

## Modes

A detector's slow control drives five inputs of the logic besides its reset. They are asynchronous to the clock and pass two-flop synchronisers, so every time below is counted from the logic's own clock edges at 20 MHz. Requests that arrive while a wait, a walk or a test charge is running are dropped, not queued, and `cal_start` wins where both requests arrive in the same cycle.

- **Power-down (`pd`).** The analog side takes `pd_d` through a kit buffer and `lvl_up`. In `bias_gen` the mirror branches are cut and the mirror gates pulled to vdd, in `ota_fc` the bias lines are pulled to their rails, the `vcmref` divider is opened and both outputs are pulled to vss, and in `hbt_bias` the park replica is opened, the clamp gates are held at vdd, `MSW` opens R_P's top (`varr`) from vdd and `MCD` holds `col` at vss. The logic is held in its reset state, so `amp_rst` is high and the reset switch ties `in` to `outp`, which the OTA holds at 0 V. In power-down the array therefore sits at V_CB = V_CE = 0 with no current. The 20 uA reference still flows into `bias_gen`'s diode, because it comes from the chip's own bias and not from vdd. On release the whole start-up sequence runs.
- **Recalibration (`cal_start`).** In run mode the walk runs again from code 0 without a power cycle, and `done` is low until it ends.
- **Forced code (`force_en`, `force_code`).** Read at the end of the hold and at `cal_start`: the walk is skipped, the code is loaded as `amp_rst` is released (or at once on `cal_start`), and `done` rises after the settling wait with the comparator asleep. `cal_fail` is never set in this mode.
- **Test charge (`tp_req`).** In run mode one test charge is fired with the comparator awake and its flag ignored. `done`, the code and `cal_fail` are unchanged.

Power-down may be entered from run mode at any time. At the `pd` edge `MSW` cuts R_P from vdd while C_D still holds the array's bases near V_BE, so the array pulls `col` down and its current stops within some 50 ns; V_CE never rises above its run-mode level. The wake bench measures it at 20 nF, code 0, some 40 us after `done`, as the largest V_CE while the array's current exceeds 10 uA (row `pd_entry_vce`, at most 1.5 V), with the logic acting under cosimulation. Figures of the clean-clone CI run of revision ea12e25 (transistors, core extracted):

| corner | largest V_CE above 10 uA (V) | current under 10 uA after `pd` (ns) | V_CE on waking (V) | current from vdd in power-down (uA) |
|---|---|---|---|---|
| tt | 0.913 | 49 | 1.302 | 0.022 |
| ss_hot | 0.874 | 53 | 1.263 | 0.024 |
| ss_cold | 1.017 | 44 | 1.341 | 0.017 |
| ff_cold | 0.964 | 30 | 1.341 | 0.029 |

| mode | sequence | cycles |
|---|---|---|
| start-up walk | `amp_rst` high for the hold, the wait, then the walk | `amp_rst` falls at 1800, `cmp_en` rises at 2760, first `clr` release at 2840 and `inj` at 2841, `done` at 2826 + 33n for n codes walked after the first (2826 to 3321) |
| forced start-up | `force_code` loaded as `amp_rst` falls, wait with `cmp_en` low | `amp_rst` falls at 1800, `done` at 2825 |
| power-down | reset state at once while `pd` is high | after `pd` falls, the logic's first cycle is the third clock edge, then as at start-up |
| recalibration | at R `done` falls and `cmp_en` rises, code 0 at R+65 | first `clr` release at R+80, `done` at R+66+33n for n codes walked |
| forced recalibration | at R `done` falls and the code is reloaded | `done` at R+1025 |
| test charge | `cmp_en` rises at R, `clr` low at R+64, `inj` high from R+65 to R+80 | `clr` rises and `cmp_en` falls at R+81 |

Cycle 1 is the first rising edge after `rst_n` is released, and R is the third rising edge after `cal_start` or `tp_req` rises. One code of the walk takes 33 cycles (16 of gap, one to arm and 16 of window).

The test charge turns into a gain as follows. Its differential step S is read 0.45 to 0.75 us after the `inj` edge, after the ring has died, with each sample multiplied by exp(t/(R_F·C_F)) to take off the decay, and averaged. S is 2·C_inj·V_test/C_F(code), and the channel's gain for a tile charge is 2/C_F, so the gain is S/(C_inj·V_test): with 1 pF and 1.5 V, a step of 78.9 mV at code 0 is 52.6 mV/pC. The injector's 1 pF and the bank are the same cap_cmim, so their ratio holds over the corners, and a drift of S over time is a drift of the channel's gain.

<!-- modes: generated by benches/datasheet.tcl -->

Figures of the clean-clone CI run of revision ea12e25, at each corner.

| row | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| current from vdd in power-down (uA) | 0.0222 | 0.0244 | 0.0171 | 0.0288 |
| release of pd to outputs within 1 % of run mode, 20 nF (us) | 143.1 | 143.1 | 143.1 | 143.1 |
| test-charge step over its design value, code 0, 10 nF | 0.9888 | 0.9892 | 0.9891 | 0.9875 |
| test-charge step over its design value, ringing tile at its chosen code | 0.9989 | 0.9928 | 0.9931 | 0.989 |

<!-- end of modes -->

## Output range

`outp` rests at V_BE·(1 + R_F/R_X) + I_B·R_F, where R_X (R_F/0.3, rppd beside the replicas in `hbt_bias`) draws a defined current from `in` through R_F. That lifts `outp` by 0.3·V_BE (0.20 to 0.24 V over the corners), so at ff_cold, where V_BE + I_B·R_F alone leaves it at 0.90 V, 100 photoelectrons no longer drive it into the OTA's floor. `vcmref` is 0.44·VDD, so `outn` keeps most of its level for the comparator. R_X's current noise (0.2 pA/rtHz) is negligible against nanofarads of C_D at 1 MHz.

The row below is the differential peak of 40 pC over 100 times that of 0.4 pC at 10 nF, code 0, each pulse taken as its record less a charge-free record from the same node sets, every record starting where the channel rests. The large pulse's edge needs some 16 V/us up on `outn`, which carries the 38 pF balance capacitor, so the OTA's output branches carry 0.44 mA (tt); with 0.2 mA `outn` slewed, and the figure from a flat start was 1.030 at ss_cold (doc/failures.md). The range's figures at each corner are in the table below.

<!-- range: generated by benches/datasheet.tcl -->

Figures of the clean-clone CI run of revision ea12e25, at each corner.

| row | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| peak of 100 photoelectrons over 100 times one, 10 nF | 0.9895 | 1 | 1.014 | 1.011 |

<!-- end of range -->

A tile's leakage current reaches `outp` through R_F as well, 0.2 V per uA. Outside CI, with a DC current source on `in` (fe bench at 10 nF on copies of the top at fac0b51, transistors, core extracted), the single-photoelectron rows held at tt and ss_hot from 2 uA drawn out of `in` to 2 uA into it (peak ratio 0.963 to 0.966, rise 73.0 to 73.2 ns at tt and 88.0 to 88.5 ns at ss_hot, overshoot at most 0.21 %), and failed at 5 uA either way (peak ratio 0.898 at tt with 5 uA into `in`, 0.566 at ss_hot with 5 uA out of it). The 100-photoelectron row held from 2 uA out of `in` (1.019 at tt, 1.012 at ss_hot) to 1 uA into it (1.002, 1.005), and not at 2 uA into it (0.919 at tt, 0.983 at ss_hot). The tolerated leakage is therefore 2 uA of either sign for single photoelectrons and 2 uA out to 1 uA in for the full range.

## Model

`model/akari_fe.va` (OpenVAF) is a small-signal model with the large-signal limits that matter for big pulses. Its parameters are measured by the `model` bench at each corner on the blocks at their channel operating point:

| parameter | block run |
|---|---|
| G1, collector resistance and capacitance, input capacitance | hbt_stage (with hbt_bias on `col`), bases held, AC and output admittance |
| array noise (white and 1/f), input-referred | hbt_stage, `.noise` at `col` |
| `cref` noise | hbt_bias, `.noise` at `cref` |
| g_md, its non-dominant pole, largest output current, input capacitance | ota_fc alone, inputs and outputs held at their levels |
| output admittances, common-mode loop | ota_fc, 2 x 2 admittance of the outputs |
| differential and common-mode output noise | ota_fc, `.noise` of the output short-circuit currents |
| output range | ota_fc, `outp` swept with `outn` free |
| C_F at each code, parked capacitance, R_F | cf_bank, one instance for each code |

The bench then runs the whole channel's transistors and the model on the same 0.4 pC pulse at 10 nF and prints the peak error (row model_agreement, 0.21 to 0.43 % over the corners). In the same CI run, at tt and 10 nF, the model's input noise at 1 MHz is 0.532 nV/rtHz against the transistors' 0.524 (fe bench), but its S/N after the 300 kHz low-pass is 78.7 against 68.4. Below 30 kHz the model's noise is 0.6 to 0.7 of the transistors' (tt, 10 nF, spectra compared point by point), because the noise of the bias mirrors and the 1/f noise of R_F are not in it, so the model's S/N figures read about 15 % high. The model also rises 5 to 8 % faster than the transistors (tt 72.1 against 77.5 ns, ss_hot 87.6 against 95.1 ns at 10 nF). Its rows are the peak agreement and the stretch S/N at 50 nF (21.7, against a limit of 4).

The tables below are the records of `make model-records`: the C_D sweep, and the peak from 1 to 100 photoelectrons. At 100 photoelectrons (40 pC) `outp` reaches the bottom of its range and the peak falls 8.7 % short of linear at tt.

<!-- model: generated by benches/datasheet.tcl -->

Model figures of make model-records on revision 293436a, R_S 2 ohm, code 0.

**tt**

| C_D (nF) | peak (mV) | rise (ns) | overshoot (%) | noise at 1 MHz (nV/rtHz) | S/N, 300 kHz low-pass | S/N, optimum filter |
|---|---|---|---|---|---|---|
| 5 | 20.6152 | 39.98 | 0.000 | 0.5780 | 109.03 | 182.90 |
| 7 | 20.5124 | 52.63 | 0.000 | 0.5484 | 95.64 | 161.11 |
| 10 | 20.3631 | 72.12 | 0.000 | 0.5317 | 78.70 | 137.57 |
| 15 | 20.1346 | 104.62 | 0.000 | 0.5224 | 59.34 | 111.93 |
| 20 | 19.9254 | 136.44 | 0.000 | 0.5191 | 47.27 | 95.26 |
| 30 | 19.5469 | 197.51 | 0.000 | 0.5165 | 33.64 | 74.63 |
| 50 | 18.8949 | 310.55 | 0.000 | 0.5151 | 21.72 | 53.70 |
| 70 | 18.3343 | 413.95 | 0.000 | 0.5147 | 16.34 | 42.80 |
| 100 | 17.6068 | 555.32 | 0.000 | 0.5144 | 12.15 | 33.39 |

**ss_hot**

| C_D (nF) | peak (mV) | rise (ns) | overshoot (%) | noise at 1 MHz (nV/rtHz) | S/N, 300 kHz low-pass | S/N, optimum filter |
|---|---|---|---|---|---|---|
| 5 | 18.7490 | 46.21 | 0.000 | 0.7652 | 85.04 | 144.43 |
| 7 | 18.6438 | 62.56 | 0.000 | 0.7279 | 74.38 | 127.58 |
| 10 | 18.4975 | 87.57 | 0.000 | 0.7069 | 61.08 | 109.26 |
| 15 | 18.2759 | 128.81 | 0.000 | 0.6951 | 46.05 | 89.12 |
| 20 | 18.0734 | 168.86 | 0.000 | 0.6908 | 36.74 | 75.92 |
| 30 | 17.7075 | 245.35 | 0.000 | 0.6876 | 26.26 | 59.47 |
| 50 | 17.0774 | 386.16 | 0.000 | 0.6858 | 17.09 | 42.68 |
| 70 | 16.5362 | 514.33 | 0.000 | 0.6852 | 12.93 | 33.92 |
| 100 | 15.8350 | 688.78 | 0.000 | 0.6849 | 9.66 | 26.35 |

**ss_cold**

| C_D (nF) | peak (mV) | rise (ns) | overshoot (%) | noise at 1 MHz (nV/rtHz) | S/N, 300 kHz low-pass | S/N, optimum filter |
|---|---|---|---|---|---|---|
| 5 | 18.7991 | 38.31 | 0.000 | 0.5209 | 119.75 | 203.65 |
| 7 | 18.7225 | 50.14 | 0.000 | 0.4931 | 105.75 | 180.65 |
| 10 | 18.6097 | 68.50 | 0.000 | 0.4775 | 87.63 | 155.48 |
| 15 | 18.4378 | 99.38 | 0.000 | 0.4687 | 66.45 | 127.59 |
| 20 | 18.2823 | 129.82 | 0.000 | 0.4655 | 53.05 | 109.19 |
| 30 | 18.0090 | 188.58 | 0.000 | 0.4631 | 37.80 | 86.08 |
| 50 | 17.5757 | 298.05 | 0.000 | 0.4618 | 24.47 | 62.29 |
| 70 | 17.2565 | 398.62 | 0.000 | 0.4614 | 18.51 | 49.78 |
| 100 | 16.9300 | 536.51 | 0.000 | 0.4611 | 13.96 | 38.92 |

**ff_cold**

| C_D (nF) | peak (mV) | rise (ns) | overshoot (%) | noise at 1 MHz (nV/rtHz) | S/N, 300 kHz low-pass | S/N, optimum filter |
|---|---|---|---|---|---|---|
| 5 | 22.8652 | 36.15 | 0.000 | 0.4102 | 148.35 | 245.53 |
| 7 | 22.7615 | 46.17 | 0.000 | 0.3878 | 130.58 | 215.64 |
| 10 | 22.6032 | 61.62 | 0.000 | 0.3752 | 107.79 | 183.55 |
| 15 | 22.3571 | 87.64 | 0.000 | 0.3681 | 81.38 | 148.92 |
| 20 | 22.1306 | 113.32 | 0.000 | 0.3656 | 64.79 | 126.62 |
| 30 | 21.7207 | 162.83 | 0.000 | 0.3637 | 45.97 | 99.19 |
| 50 | 21.0148 | 254.81 | 0.000 | 0.3626 | 29.51 | 71.52 |
| 70 | 20.4086 | 339.16 | 0.000 | 0.3623 | 22.09 | 57.14 |
| 100 | 19.6224 | 454.76 | 0.000 | 0.3621 | 16.34 | 44.75 |

Peak against the number of photoelectrons at 10 nF, as a deviation from n times the single photoelectron's peak (%):

| photoelectrons | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| 1 | 0.000 | 0.000 | 0.000 | 0.000 |
| 2 | -0.000 | 0.000 | 0.025 | 0.000 |
| 5 | -0.000 | -0.000 | 0.039 | -0.000 |
| 10 | -0.002 | -0.002 | 0.043 | -0.001 |
| 20 | -0.008 | -0.008 | 0.039 | -0.007 |
| 50 | -0.100 | -0.080 | -0.059 | -0.987 |
| 100 | -8.707 | -1.526 | -4.938 | -19.719 |

<!-- end of model -->

## Logic and flow

The calibration logic has its own self-checking testbench around a behavioural channel (a comparator that is off while `cmp_en` is low and unreliable for 2 us after it rises, a flag latch set by a ring at codes below a chosen first clean code, the settling ramp after reset, flag arrival swept over the clock phase, every code and no code flagged, and the modes: a recalibration that finds a different code, a forced code held through `cal_start`, `pd` in the middle of a walk, one test charge with its flag ignored and requests outside run mode dropped), and an Icarus reset test that counts unknown outputs after reset and after `pd`. The kit's stock OpenROAD flow routes `calib_fsm`.

| figure | value | run |
|---|---|---|
| testbench failures, clean design | 0 | logic bench, CI |
| testbench failures with the flag read before the latch is cleared (planted) | caught (317 with `signoff sim` on a patched copy of the grown logic) | fault flag_early, CI |
| unknown outputs after reset (Icarus) | 0 | logic bench, CI |
| cells, registers | 298 cells without fill, 56 registers (Yosys re-encodes the ten states one-hot) | flow bench, revision a01097a |
| die, core | 140 x 140 um, 100 x 100 um | flow bench |
| routing and antenna violations | 0 | flow bench, CI |
| worst slack at the slow corner (1.08 V, 125 C), 5 % derate | 0.368 ns (hold; setup 8.08 ns at a01097a) | flow bench, CI |
| worst slack at the fast corner (1.32 V, -40 C), 5 % derate | 0.124 ns (hold; setup 9.21 ns at a01097a) | flow bench, CI |

The clock is 20 MHz. `flag` and `rst_n` are asynchronous: they go to the two-flop synchroniser and the asynchronous reset, and are timed only against a 10 ns bound. The flow takes about 85 s on two cores on an idle machine, GDS included, and the whole bench about 100 CPU-seconds (131 s and 153 CPU-seconds in the CI run, beside the analog benches). Each corner is timed in its own OpenROAD session with only its Liberty loaded, on parasitics from the PDK's OpenRCX rules scaled by 1.12 (slow) and 0.88 (fast). The routed block is shown below.

![calib_fsm routed](plots/calib_fsm_layout.png)

## Plots

The pulse, noise and loop-gain plots are drawn by `make plots` (benches/plots.tcl, gnuplot) from the fe runs of the run named on each plot; the S/N plot from the model records.

![Single photoelectron at 5, 10 and 20 nF](plots/pulse.png)
![Input-referred noise at 20 nF](plots/noise.png)
![Loop gain at 10 nF](plots/loop.png)
![S/N against C_D on the model](plots/snr.png)
![hbt_stage layout](plots/hbt_stage_layout.png)
![cf_bank layout](plots/cf_bank_layout.png)

## Open items

`signoff/pending` holds these items:

- `ci_time`: CI takes longer than its 30-minute aim on 8 cores, most of it in the 52 comparator runs.
- `fast_supply_ramp_vce`: with a 1 us supply ramp the array's V_CE reaches 1.664 V at ss_cold (1.5 V is the limit for the bench's 10 us ramp). Run outside CI.
- `range_100pe_crossings`: 100 photoelectrons at the crossing corners (outside CI) read 0.909 to 1.020.
- `hbt_stage_wire_resistance`: Magic gives no wire resistance to an npn13G2, so the straps' effective resistance from the layout script stands in at the array's ports.

What we noticed and left as it is:

- The extracted array runs with the kit's self-heating (selft=1), the schematic without it. The run-mode records that left their operating point at the cold corners came from node sets on the SiPM's nodes, not from self-heating (doc/failures.md); fe still reruns a record from other node sets when it starts more than 0.3 V from the calibration's last output, which no point of the CI of ea12e25 did.
- The ringing tile's walk ends at code 15 at three corners, so its guard of two codes is cut short there. A tile that rings a little more would end in `cal_fail`.
- The model's tables below are from `make model-records` on revision 293436a, before the OTA's pair and tail were changed; they were not rerun. The model's block figures in CI (g_md 7.63 to 10.66 mS, CI of ea12e25) are from this revision.
- The model rises 5 to 8 % faster than the transistors and has 0.6 to 0.7 of their noise below 30 kHz (bias mirrors and the 1/f noise of R_F are not in it), so its S/N reads about 15 % high.
- `rst_n` reaches `calib_fsm`'s flops directly, without a reset synchroniser, so that the start-up timing stays as it was; its release is safe with the hold counts in use. `pd` has a synchroniser (asserted at once, released two edges after it falls), whose two flops are reset by `pd` alone and come out of an unknown power-up state within two clock edges while `rst_n` is low. `cal_fail` rises two cycles before `done` and must be read with `done`.
- The flow and its timing use the PDK's Liberty files, which are newer than the OpenROAD platform's copies.
