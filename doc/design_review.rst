Design review
=============

The plan of the channel was reviewed before design work by reviewers who had no part in it, working from the specification and the plan alone. They worked concrete cases through it and reported only faults they could show. A second reading of the plan added two cases on the calibration (C1 and C2). This table keeps each finding with its failing case, severity, the fix or the reason for none, and the test or run that covers it. "Run" means the run exists and its result is given; "to come" means it does not exist yet. Figures are from the schematic unless marked otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - id
     - failing case
     - severity
     - fix or reason for none
     - test or run, result
   * - R1
     - ss_hot, 10 nF, code 0: the SiPM charge leaves C_D through R_S as well as the amplifier, so the rise is about 2.2 (R_S C_D + 1/2 pi f_c) plus the pulse, and a 5 MHz loop misses 100 ns.
     - high
     - Pulse placed across C_D behind R_S in every bench. cref tracks V_BE + 0.2 V. OTA tail 2.9 mA into a 2 mm pair per side.
     - Run: rise_time in signoff run, pulse behind R_S: worst 91.3 ns at ss_hot, 10 nF (f_c 5.2 MHz). rise_time_mismatch at tt: at most 74.7 ns over 6 samples.
   * - R2
     - When the reset switch opens, ``outp`` settles by I_B R_F with tau = R_F C_F, and the ramp looks like overshoot to the comparator. The base, not ``outp``, was put at V_BE + I_B R_F.
     - high
     - 1024-cycle wait after release. DC levels corrected (``outp`` rests at 0.86 to 1.23 V in run mode).
     - Run: fe at ss_hot, 10 and 20 nF, logic acting: code 0 chosen at both (and at every other corner and C_D). The logic_bench case with this settling is to come with the logic bench.
   * - R3
     - A short flag pulse at a fixed phase after ``inj`` is missed by a clock that samples every 50 ns.
     - high
     - cmp_os holds the flag in a set-reset latch cleared by ``clr``. The logic reads it through two flip-flops at the end of the window.
     - Run: Icarus testbench ``tests/rtl/calib_fsm_tb.sv`` (latched flag model, code 5 kept). The swept-phase logic_bench case is to come.
   * - R4
     - Fixed test charge and threshold over a 16:1 C_F range: the test step's own tail flags at high codes, and the walk ends at code 15.
     - high
     - Bank of 8 to 38 pF (R_F C_F of 1.6 us or more). Test charge 1.5 pC. Code 15 kept with ``cal_fail`` when every code flags.
     - Run: tcltest ``overshoot-*`` cases, where an exponential decay with no ringing reads as 0. cmp bench (``signoff sim``, outside ``signoff run``): the code-15 step on its 1.6 us tail never flags at the four corners, nor in 24 mismatch seeds at tt. Icarus testbench walks to code 15 with ``cal_fail``.
   * - R5
     - A static collector clamp leaks at 85 C and needs 1.7 V to sink 1.1 mA at -40 C.
     - high
     - Clamp referenced to cref through a replica PMOS, enabled by ``amp_rst``. A second clamp on the same replica voltage with its well on vdd is always on: strong while vdd ramps, off at full supply.
     - Run: startup bench. V_CE peaks at 1.38 V (ss_cold) and 1.34 V (ff_cold), at most 1.38 V over the corners. Run-mode clamp current 3e-9 uA (ss_cold) and 5e-5 uA (ff_cold), at most 1e-4 uA. The crossing at ff, 85 C, 3.0 V is still to come.
   * - R6
     - ``vpark`` built at the wrong level moves several test charges into the input at the 7 to 8 code step.
     - medium
     - ``vpark`` is a V_BE replica of its own at the array's density. The code changes only with ``inj`` low, 16 cycles before the next ``inj``.
     - Run: cfstep bench. With ``vpark`` at the input level the largest step is 0.066 to 0.083 pC. The bank moves about 15 pC/V of level error at 7 to 8, so the 30 mV budget gives 0.38 to 0.56 pC and misses 0.1 pC. As built, ``vpark`` sits 4 to 7 mV below ``in`` (fe, nominal). See C3.
   * - R7
     - A PMOS input pair of 17 mS puts about 3.4 pF on ``col``, so the collector pole falls to about 20 MHz and the margin at ff_cold, 5 nF, small R_S drops.
     - medium
     - PMOS pair kept (input common mode near 0.9 V leaves no headroom for an NMOS pair). Margin read at every crossing.
     - Run: ota bench input capacitance 2.21 to 2.47 pF, g_md 13.3 to 18.6 mS. Channel margin at least 89.0 deg over every corner and C_D; 59.2 deg at tt, 5 nF, R_S = 0.1 ohm.
   * - R8
     - The fault "one array base left open" moves no figure.
     - medium
     - Faults replaced by "collector clamp left unconnected" and "R_P at half length".
     - Run: the fault ``clamp_open`` (both clamps off ``col``) is planted in ``signoff run`` against hbt_vce. The fault R_P at half length waits for the model.
   * - R9
     - The calibration transient under d_cosim may take several CPU-minutes per fe point.
     - medium
     - fe starts in the follower state with a 32-cycle hold; the wait keeps its 1024 cycles.
     - Run: fe prints ``cpu_s``: 123 to 173 CPU-s per point over every corner, C_D and sample, including the code-15 pulse (clean-clone CI run).
   * - R10
     - The level shifters are never simulated at 1.08 V in and 3.6 V out.
     - low
     - Crossing added to the lvl bench runs.
     - Run: ``make crossings`` (lvl at ss_hot and ss_cold with vdd 3.6 V, vdd_dig 1.08 V): lvl_up delays 1.25 to 2.10 ns, lvl_dn 0.22 to 0.70 ns. The ff crossings at 1.08 V were run once in a scratch deck: 0.68 to 1.46 ns.
   * - R11
     - ``outp`` rests low and every signal drives it down, so the output cascode has little margin.
     - medium
     - Output floor of the OTA kept at or below 0.5 V.
     - Run: ota bench output floor 0.39 to 0.40 V. fe prints the lowest ``outp`` of the calibration: 0.66 V (ss_hot) to 0.81 V. The highest-code test step is still to come in a run that reaches code 15.
   * - C1
     - The logic raised ``clr`` and ``inj`` together and dropped ``clr`` two cycles later, so a ringing step that peaks 25 to 40 ns after ``inj`` is over before the latch is armed.
     - high
     - ``clr`` is released one cycle before ``inj`` rises and raised again with its fall.
     - Run: Icarus testbench checks the order every cycle. fe calibration runs use it.
   * - C2
     - With a dead comparator every row still passes, because R_S = 2 ohm keeps code 0 well damped.
     - high
     - Low-resistance case added (R_S = 0.1 ohm, 5 nF, tt) with rows on code, phase margin and overshoot.
     - Run: fe_lowrs in ``signoff run``: code 0 kept, overshoot 8.7 %, margin 59.2 deg. The code row misses and is listed: in this design no value of R_S makes code 0 ring enough to flag. The stuck-low flag fault is to come with a case that flags.
   * - C3
     - Found in the first cut: the comparator flags ringing of about 30 % at code 0 (slope signal about 4.4 mV against a 2.2 mV threshold), so a tile that rings by 10 to 25 % at code 0 keeps code 0. The threshold cannot drop much, because the tail of the code-15 test step alone gives 0.9 mV and the comparator's offset adds about 0.6 mV (one sigma).
     - medium
     - None yet. A test charge that scales with C_F, or a threshold that follows the code, would remove the conflict.
     - Run: cmp bench (known steps on ``outn``, ``signoff sim``): 30 % flags at the four corners and in 17 of 24 mismatch seeds at tt; 10 % and the clean code-15 step never flag. Listed as open.

Review of the first channel
---------------------------

The first channel was read as built, with its sign-off run, its waveforms and short runs of copies of its decks. The second table keeps those findings (F) and those of a reading of the revised plan (V). Figures marked "CI" come from the clean-clone run of ``.ci/run`` recorded in the README, with ``hbt_stage`` and ``cf_bank`` extracted from their layouts and every other block from its schematic. The others name their run.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - id
     - failing case
     - severity
     - fix or reason for none
     - test or run, result
   * - F1
     - The comparator could not see 10 % ringing: 0.045 mV of slope signal at code 0 against a 1.8 to 2.4 mV threshold and 0.7 mV of offset.
     - high
     - New cmp_os. The slope detector's delay and its threshold current both run through a resistor bank that copies the feedback bank's weights, so the delay follows the ring period and the threshold follows the step (1/C_F). Three extra threshold steps for codes 12 to 15 follow the clean tail. The first two gain stages are auto-zeroed while ``clr`` is high.
     - Run: cmp bench in ``signoff run`` (CI): no code of 0 to 15 misses the 10 % ring and no 3 % or clean step flags, at the four corners. Over 24 mismatch samples at tt nothing is missed or flagged, once the third gain stage is auto-zeroed as well (sample 16 had missed the code-0 ring).
   * - F2
     - The test step's 1 ns edge overshot 13 % where the SiPM pulse overshot 8.7 %.
     - medium
     - The edge was first made 10 kohm (10 ns, like the pulse). That left the ringing tile at code 0 with 28.5 to 42.1 deg, because a 10 ns edge hardly excites the 18 to 35 MHz ring (F3), so the edge resistor is 1.1 kohm again (10-90 % of 2.8 to 3.8 ns at the bottom plate, injector bench at the crossing corners). The calibration then judges the step's ring, which follows the loop's margin, and moves a tile whose step rings by more than 10 % up by several codes, within every row (5 nF, R_S = 0.1 ohm, tt: code 0 has 55 to 59 deg, the walk keeps code 9 with 72.0 deg and 0.96 %).
     - Run: fe prints the test step's and the pulse's overshoot at the reset code (``os_test_reset_pct``, ``os_reset_pct``). On the ringing tile the step rings by 24.7 to 37.5 % where the pulse overshoots by 1.7 to 8.9 % (fe_ring, every corner). The tiles of the specification keep code 0 at every corner (fe in CI).
   * - F3
     - On every tile of the specification code 0 is the right code, so the row asking for a code above 0 asked the calibration to slow a loop within the limits.
     - high
     - Row ``low_rs_code`` removed, ``fe_lowrs`` keeps its margin and overshoot rows. The ringing tile (2 nF behind 0.1 ohm) runs at every corner with rows on overshoot, margin and the code. Its margin at code 0 (28.5 to 42.1 deg) is set by the collector pole near 24 MHz. A walk that stops at the first code whose step rings by less than 10 % still left 42.1 deg at ss_cold, so a walk that has flagged keeps two codes above its first clean one.
     - Run: fe_ring in CI (figures in the README). ``signoff sim`` on this revision: codes 9, 7, 8 and 15 with 55.9, 56.8, 47.6 and 69.3 deg at tt, ss_hot, ss_cold and ff_cold.
   * - F4
     - No CI run exercised the comparator, so a flag stuck low passed every row.
     - high
     - cmp bench in ``signoff run``. Fault ``flag_stuck_low`` (latch set input on vss).
     - Run: the fault is caught by the ringing tile's ``ring_phase_margin``: the tile keeps code 0. Its overshoot row cannot catch it, because its pulse stays within 10 % at code 0 (F3).
   * - F5
     - 9.6 mV/V of input-referred supply signal.
     - high
     - ``cref`` reaches ``inn`` through 2.3 Mohm and 10 pF (about 7 kHz) returned to a node that follows VDD with the lag of ``col``. ``vcmref`` from a high-resistance divider with 10 pF.
     - Run: supply bench in CI, at most 1 mV/V at 1 MHz and 2 mV/V from 100 kHz to 10 MHz at every corner.
   * - F6
     - The startup bench held reset for the whole run, so it measured only the follower charge-up.
     - high
     - The bench ramps the supply with the full-hold logic acting and reports the time to ``done`` with every output within 1 %. Hold cut to 1800 cycles, sized at ss_cold with the filter in place (``in`` settles to 0.1 % in 1552 cycles there).
     - Run: startup in CI, 153.9 us at every corner (set by ``done``).
   * - F7
     - ``cref`` and the common-mode path added 0.3 to 0.47 nV/rtHz, and more at small C_D.
     - medium
     - The ``cref`` filter. OTA bias lines filtered (250 kohm with 20 pF), cascode lines decoupled, CMFB sense resistors 800 kohm, error amplifier pair 80/1 um over a 40/2 um diode.
     - Run: fe in CI, input noise at 20 and 5 nF at every corner. Row ``input_noise_5n`` (at most 1.0 nV/rtHz at every corner).
   * - F8
     - 10 nH in series with the tile made code 0 ring by 21 % and the walk end at code 15 with ``cal_fail``.
     - medium
     - No damping at the input: 1.5 ohm in series with the bases slows the 10 nF pulse past 100 ns. With the fast test step (F2) the comparator sees the ring, and the walk moves off code 0.
     - Run: ``make crossings`` (fe with 10 nH at tt and ff_cold, 5 nF, R_S = 0.1 ohm): the step rings by 181 and 274 % at code 0, and the walk keeps code 14 (tt) and 15 (ff_cold) with 0.13 and 0 % overshoot and 82.4 and 79.5 deg.
   * - V1
     - The filter on VDD holds ``inn`` above ``cref`` after the ramp and delays start-up.
     - high
     - A 2/0.45 um switch shorts the filter resistor while ``amp_rst`` is asserted.
     - Run: startup in CI (``settle_us``, ``vce_max_v``, ``reset_pm_deg`` at every corner).
   * - V2
     - 1 mV/V from 10 kHz cannot be met with a filter of 30 kHz.
     - medium
     - Rows at 1 mV/V at 1 MHz and 2 mV/V from 100 kHz to 10 MHz. The bench also prints 10 and 100 kHz for the record.
     - Run: supply in CI.
   * - V3
     - The margin was 180 deg plus the unwrapped phase, so a loop negative at DC read 233.7 deg and passed.
     - medium
     - The margin is folded into (-180, 180] deg. The ota bench breaks the common-mode loop at the sinks' gate, held at the level that the error amplifier returns, and takes the loop gain there.
     - Run: tcltest ``pm-1.2`` and ``pm-1.3`` (a loop negative at DC reads -89.8 deg and fails 45 deg). Fault ``cmfb_polarity`` in CI, caught by ``cmfb_phase_margin`` (-104.6 deg at ff_cold, ``signoff sim`` on a patched copy).
   * - V4
     - "R_P at half length" moves neither G1 nor the rise.
     - medium
     - Replaced by "OTA tail at half width" (``ota_tail_half``), caught by ``rise_time`` in the channel and by the model bench's g_md (row ``model_gmd``, with a goal of the same bounds). In this OTA half the tail leaves the fixed sinks carrying more than the pair, so the common-mode loop rails and the channel's peak ratio falls to 0.48 as well (ss_hot, 10 nF); the rise is 100.8 ns there against 95.1 ns, not the 190 ns that the plan expected.
     - Run: faults ``ota_tail_half`` and ``ota_tail_half_model`` in CI; the figures above from ``signoff sim`` on a patched copy (fe at ss_hot, 10 nF; model at the four corners: g_md 5.19, 4.35 and 6.30 mS at tt, ss_hot and ff_cold, ss_cold without an operating point in range).
   * - V5
     - A slope threshold that trips at 10 % at the slowest ring trips at 5.5 % at the fastest.
     - medium
     - The cmp bench's 10 % case is at the slowest ring (16 MHz times C_F/38 pF) and its 3 % case at the fastest (32 MHz times C_F/38 pF).
     - Run: cmp in CI.
   * - V6
     - ``vpark`` was soft (5.4 pF behind 125 kohm), so the crossover at code 15 was 0.51 of code 0's.
     - medium
     - ``vpark`` replica at 100 uA (24 kohm, Nx = 8 at the array's density) with 20 pF.
     - Run: fe prints ``f_code15_ratio``: 0.18 to 0.21 at 5 nF (``signoff sim``, every corner).

Changes to the partition found on the way: the array and R_P (``hbt_stage``) are apart from their references and clamps (``hbt_bias``), so the drawn core holds only the matched devices, and C_0 is drawn as four bank units for the common centroid.

Review of the drawn core, the model and the logic
-------------------------------------------------

The channel with its drawn core, the model and the logic was read as built, with a clean-clone sign-off run and copies of its decks changed one line each. The third table keeps those findings (G). "CI" marks figures of the clean-clone run recorded in the README; the others name their run.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - id
     - failing case
     - severity
     - fix or reason for none
     - test or run, result
   * - G1
     - The comparator was proven only on steps at 1.77 V, while `outn` rests at 1.30 V (ss_hot) to 2.21 V (ff_cold) in the channel. At 1.30 V the ss_hot deck missed the 10 % ring at 9 of 16 codes: its PMOS bank switches, bodies on vdd, were nearly off, so the bank acted as about six times its drawn resistance.
     - high
     - The slope bank and the threshold steering switch through transmission gates. The cmp bench (now a command) runs the channel into run mode and places its steps at that corner's or sample's `outn` level and 0.1 V below it.
     - Run: cmp in CI at every corner and over 24 samples at tt and at ss_hot, both levels, nothing missed and nothing flagged. ``make cmp-range`` at 1.1, 1.2, 2.3 and 2.4 V, every corner: nothing missed or flagged (the levels between were not run that way).
   * - G2
     - The array's emitter and base straps (1.2 um Metal3 and 2 um Metal2, each fed from one end) were in no simulation; as ladders they cost 16 % of noise and 10 % of G1 at tt.
     - high
     - Straps stacked up to TopMetal2 with via fields under every device, ``vss`` and ``in`` taken out at the middle. The script prints 0.047 ohm (emitter) and 0.044 ohm (base) from its geometry. Magic's resistance extraction leaves the npn13G2 terminals on the port nets, so the two figures stand in as resistors at the ports in the hbt bench and in the top (a pending row starting with 'tool:').
     - Run: core_noise in CI with the straps in. tests/straps.test holds the stand-ins to the printed figures. benches/hbt_ladder.sp (by hand): the lumped stand-in equals a ladder of the eight devices to five digits at tt and ss_hot (0.5152 nV/rtHz, G1 84.31 at tt).
   * - G3
     - Mismatch ran at tt only, while the rise and the comparator are thinnest at ss_hot.
     - medium
     - Project rows with 6 samples at ss_hot on the rise at 10 nF and the overshoot at 5 nF, and the comparator's rows over 24 samples at ss_hot.
     - Run: CI.
   * - G4
     - The planted OTA-tail fault was said to halve the crossover, but half the tail rails the common-mode loop and halves the peak, while the rise row failed by 0.8 ns only.
     - medium
     - The patch and the configuration say what it does. Its channel catch is the peak-ratio row at typical (single_pe_typical, one fe run; the row at every corner would rerun fe twelve times); the model's g_md row stays, its bounds moved with the new OTA to 6.9 to 12.0 mS (10 % outside the corners' 7.72 to 10.89 mS).
     - Run: faults ``ota_tail_half`` and ``ota_tail_half_model`` in CI. ``signoff sim`` on a patched copy: peak ratio 0.484 (tt) and 0.480 (ss_hot) at 10 nF.
   * - G5
     - ``outp`` rests at V_BE + I_B R_F, so the channel leaves linearity between 50 and 100 photoelectrons.
     - medium
     - Not in this revision: it comes with the output-range work.
     - To come.
   * - G6
     - The README said nothing was pending while ``ci_time`` was, and its CPU figures came from a loaded machine.
     - low
     - CI timed on a clean clone with nothing else running; the README's sign-off paragraph lists what ``signoff/pending`` holds.
     - Run: the README's CI paragraph.
   * - G7
     - ``make`` stopped with an error on a fresh clone: the demo built no layout and asked for the code-15 rows at 10 nF.
     - high
     - ``make`` builds the layout, and the demo runs its own configuration (benches/demo.toml) with rows only on the figures it shows. ``.ci/run`` runs ``make`` before the tests.
     - Run: ``.ci/run`` in CI.

Margin for the blocks still to be drawn, asked of the schematic with the same review: project rows hold the rise at 10 nF to 90 ns at every corner and the ringing tile to 50 deg. The OTA's input pair was in moderate inversion, so a wider pair (2.7 against 2 mm) with 8 % more tail (3.5 mA) reached 88.2 ns at ss_hot at 17.71 mW, paid for by the comparator's sleep in run mode. A narrower pair with 20 % more tail rose in 96.6 ns, and more tail alone (11.6 %) in 92.1 ns (ss_hot, 10 nF, code 0, a run-mode copy of the fe deck without the calibration). The wider pair puts 2.8 pF on ``col`` against 2.1 pF, so the ringing tile's walk ends at code 15 at every corner, with at least 62.6 deg.

Review of the modes
-------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - id
     - failing case
     - severity
     - fix or reason for none
     - test or run, result
   * - H1
     - ``pd`` raised in run mode: clamps release ``col`` while C_D holds the bases.
     - high
     - MSW cuts R_P from vdd and MCD holds ``col`` at vss in power-down.
     - Run: wake bench, row pd_entry_vce, 0.874 to 1.017 V, met.
