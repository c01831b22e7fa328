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
