# akari

akari is a low-noise front-end IP for SiPM readout in noble-liquid detectors, built on transistors in IHP SG13G2 for 3.0 to 3.6 V and -40 to 85 C. One channel reads a ganged SiPM tile of 5 to 20 nF and resolves single photoelectrons. An array of eight npn13G2 transistors in common emitter amplifies the tile, a fully differential folded-cascode OTA on sg13_hv devices closes the loop through R_F and a switched C_F bank from one output only, and a start-up calibration sets the bank code by injecting a test charge and watching an overshoot comparator.

The input core (the HBT array with its load, and the feedback bank) is drawn in Magic and every channel bench simulates it extracted. The other analog blocks are transistor schematics, and the calibration logic runs under ngspice's d_cosim. The Verilog-A model, the logic's own bench and its OpenROAD flow are not built yet.

## Block diagram

```
 vdd -- R_P --+-- col ------------> inp  +--------+  outp --+------------> out pair
              |  clamp  cref -RC-> inn  | ota_fc |  outn --+---> cmp_os (sig, code)
  in --+------+-- Q1..Q8 npn13G2        +--------+          |
       |                                                    |
       +---- cf_bank: R_F || C_F(code), reset switch -------+  (feedback from outp only)
       +---- injector: 1 pF, bottom plate to vtest on inj
 SiPM tile (C_D, R_S, 0.4 pC pulse)

 calib_fsm (SystemVerilog, 1.2 V) -- kit buffers -- lvl_up --> code[3:0], inj, clr, amp_rst
 cmp_os flag --> lvl_dn -- kit buffer --> calib_fsm
```

| cell | kind | ports |
|---|---|---|
| hbt_stage | xschem, drawn | in col vdd vss |
| hbt_bias | xschem | col cref vpark clamp_en ibias vdd vss |
| ota_fc | xschem | inp inn outp outn ibias vdd vss |
| cf_bank | xschem, drawn | out in vpark code3 code2 code1 code0 rst vdd vss |
| injector | xschem | in inj vtest vdd vss |
| cmp_os | xschem | sig clr code3 code2 code1 code0 flag ibias vdd vss |
| bias_gen | xschem | ibias ib_ota ib_hbt ib_cmp vdd vss |
| lvl_up, lvl_dn | xschem | a y vdd vdd_dig vss |
| akari_fe | SPICE top | in outp outn ibias vtest code_d3..0 inj_d clr_d rst_d flag_d vdd vdd_dig vss |
| calib_fsm | SystemVerilog | clk rst_n flag code[3:0] inj clr amp_rst done cal_fail |

## Results

Every figure below is from the schematic (leaf cells netlisted from xschem with junction areas and estimated wire loads, no layout), taken from one whole `signoff run signoff/akari.toml` through `.ci/run` in a fresh clone on the design machine (12 minutes on 8 cores). "Worst" is the worst value over the corners and C_D values that the row names (tt, ss_hot, ss_cold, ff_cold; 5, 10 and 20 nF), with R_S = 2 ohm.

| row | limit | worst | where | status |
|---|---|---|---|---|
| input noise at 1 MHz, 20 nF | at most 1.5 nV/rtHz | 0.87 nV/rtHz | ss_hot | met |
| input noise at 27 C (stretch) | at most 1.0 nV/rtHz | 0.62 nV/rtHz | tt | met |
| S/N after 300 kHz low-pass, 20 nF | at least 4 | 37.6 | tt | met |
| phase margin, calibrated code | at least 45 deg | 89.0 deg | ss_hot, 5 nF | met |
| rise time 10-90 %, 10 nF | at most 100 ns | 91.3 ns | ss_hot | met |
| overshoot after calibration | at most 10 % | 2.8 % | ss_hot, 5 nF | met |
| supply power at 3.3 V | at most 18 mW | 17.1 mW | tt | met |
| V_CE of the array, ramp to steady state | at most 1.5 V | 1.38 V | ss_cold | met |
| single photoelectron at typical, 10 nF | peak ratio 0.9 to 1.1 | 0.99 | tt | met |
| single photoelectron, every corner and C_D | peak ratio 0.8 to 1.2 | 0.96 | ss_hot, 20 nF | met |
| overshoot over 6 mismatch samples, 5 nF | at most 10 % | 2.3 % | tt | met |
| rise over 6 mismatch samples, 10 nF | at most 100 ns | 74.8 ns | tt | met |
| common-mode loop phase margin | at least 45 deg | 53.7 deg | ff_cold | met |
| follower-mode loop phase margin, 20 nF | at least 45 deg | 79.6 deg | ss_hot | met |
| start-up time, 20 nF | at most 200 us | 54.4 us | ss_cold | met |
| model agreement, logic bench and reset, flow and slack | | | | not built, listed in `signoff/pending` |

The calibration keeps code 0 in every one of these runs, because with R_S = 2 ohm the loop is well damped at code 0 (overshoot at the reset code at most 2.8 %). The project's own rows add a tile with R_S = 0.1 ohm at tt, 5 nF (code 0 kept, overshoot 8.7 %, phase margin 59.2 deg; the row that asks for a code above 0 is missed and listed) and the bank at its slowest code (code 15, 5 nF: peak ratio 0.89 to 0.96, rise at most 121 ns). The fe bench takes 123 to 173 CPU-seconds a point.

The calibration demonstration (`make calib-demo`: tt, 5 nF, R_S = 0.5 ohm, schematic, outside CI) was meant to show a ringing reset code and a higher code chosen. It does not: code 0 has 67 deg of margin there and overshoots by 6.3 %, so the logic keeps code 0 and the overshoot limit holds. No value of R_S alone makes code 0 ring enough for the comparator, which flags about 30 % at code 0; both facts are open items of the design review (C2, C3).

![Single photoelectron at tt, 10 nF](doc/plots/pulse.png)
![Loop gain at tt, 10 nF](doc/plots/loop.png)

The two plots come from the tt, 10 nF point of that run (schematic) and are drawn by `make plots` (benches/plots.tcl, with gnuplot).

## Sign-off and open items

The project is signed off by `signoff`, the sign-off command installed on the design machines (`signoff help`). It is a tool that this project needs, like ngspice and xschem. Only a last line of `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, which CI prints. The limits are the specification's and live in `signoff/akari.limits.toml`, an unchanged copy of the locked file; `signoff/akari.toml` adds the cells, benches and the project's own rows.

## Setting up and running

The design machines carry ngspice 45 (with OSDI and d_cosim), xschem, Verilator, Icarus Verilog, Tcl 8.6 with tcllib, the IHP SG13G2 PDK under `$PDK_ROOT` and `signoff`. `.ci/run` installs the Debian packages that the flow uses and then runs the test command.

```
make          # netlists, cosimulation libraries and the single-photoelectron run at typical
make check    # the project's tests (tests/all.tcl) and signoff run signoff/akari.toml
```

`make check` is the test command. Other targets: `make calib-demo` (calibration at tt, 5 nF, R_S = 0.5 ohm, outside CI), `make rtl-sim` (the logic in Icarus), `make cosim-smoke` (the logic under d_cosim alone), `make test` (the Tcl tests alone), `make cells-record` (cell benches: the bank code-step charge, the comparator on known steps, level shifters, injector, bias) and `make plots`.

## Layout

| folder | content |
|---|---|
| xschem/ | leaf cells |
| spice/ | the top `akari_fe` |
| rtl/ | calibration logic, cosimulation top and their make rules |
| benches/ | fe, startup, power, ota and cell benches |
| tcl/ | measurement library (package akari::measure) |
| tests/ | tcltest cases and the Icarus testbench |
| signoff/ | sign-off configuration, locked limits and the pending list |
| doc/ | design review table and design failures |
