# akari

akari is a low-noise front-end IP for SiPM readout in noble-liquid detectors, built on transistors in IHP SG13G2 for 3.0 to 3.6 V and -40 to 85 C. One channel reads a ganged SiPM tile of 5 to 20 nF and resolves single photoelectrons. An array of eight npn13G2 transistors in common emitter amplifies the tile, a fully differential folded-cascode OTA on sg13_hv devices closes the loop through R_F and a switched C_F bank from one output only, and a start-up calibration sets the bank code by injecting a test charge and watching an overshoot comparator.

This is the first whole channel. Every analog block is a transistor schematic, the calibration logic runs under ngspice's d_cosim, and nothing is drawn yet.

## Block diagram

```
 vdd -- R_P --+-- col ------------> inp  +--------+  outp --+------------> out pair
              |  clamp  cref ----> inn  | ota_fc |  outn --+---> cmp_os (sig)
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
| hbt_stage | xschem | in col cref vpark clamp_en ibias vdd vss |
| ota_fc | xschem | inp inn outp outn ibias vdd vss |
| cf_bank | xschem | out in vpark code3 code2 code1 code0 rst vdd vss |
| injector | xschem | in inj vtest vdd vss |
| cmp_os | xschem | sig clr flag ibias vdd vss |
| bias_gen | xschem | ibias ib_ota ib_hbt ib_cmp vdd vss |
| lvl_up, lvl_dn | xschem | a y vdd vdd_dig vss |
| akari_fe | SPICE top | in outp outn ibias vtest code_d3..0 inj_d clr_d rst_d flag_d vdd vdd_dig vss |
| calib_fsm | SystemVerilog | clk rst_n flag code[3:0] inj clr amp_rst done cal_fail |

## Results

RESULTS_TABLE

## Sign-off and open items

The project is signed off by `signoff`, the sign-off command installed on the design machines (`signoff help`). It is a tool that this project needs, like ngspice and xschem. Only a last line of `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, which CI prints. The limits are the specification's and live in `signoff/akari.limits.toml`, an unchanged copy of the locked file; `signoff/akari.toml` adds the cells, benches and the project's own rows.

## Setting up and running

The design machines carry ngspice 45 (with OSDI and d_cosim), xschem, Verilator, Icarus Verilog, Tcl 8.6 with tcllib, the IHP SG13G2 PDK under `$PDK_ROOT` and `signoff`. `.ci/run` installs the Debian packages that the flow uses and then runs the test command.

```
make          # netlists, cosimulation libraries and the single-photoelectron run at typical
make check    # the project's tests (tests/all.tcl) and signoff run signoff/akari.toml
```

`make check` is the test command. Other targets: `make calib-demo` (calibration at tt, 5 nF, R_S = 0.5 ohm), `make rtl-sim` (the logic in Icarus) and `make test` (the Tcl tests alone).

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
