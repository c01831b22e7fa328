# Design failures

Each entry is a failure met while building the first cut of the channel, with its cause and the fix that landed.

## Operating point lost at -40 C
- **Failure:** at ff_cold the run-mode operating point did not converge (gmin and source stepping failed) and ngspice fell back to a transient operating point with the input array off and `outp` at the rail.
- **Cause:** the npn13G2 self-heating node stalls Newton at low current and low temperature. The array dissipates about 0.1 mW a device, so self-heating is negligible there.
- **Fix:** every npn13G2 in hbt_stage has `selft=0`.

## Second run-mode solution
- **Failure:** even with self-heating off, a plain `op` in run mode at ff_cold landed on a second DC solution (`in` near 0 V, `outp` at vdd, `outn` at ground).
- **Cause:** with the reset switch open the DC loop is closed only through R_F, and the solver can settle with the array cut off and the OTA saturated. The follower state (reset switch closed) converges every time.
- **Fix:** the fe bench takes node sets for every run-mode analysis from the end of the calibration transient, when the channel has settled in run mode at its code, and checks `in` afterwards. The power and startup benches start in the follower state and release it in a transient.

## Common-mode loop saturated
- **Failure:** `outn` sat 0.4 to 0.9 V above its intended level (common mode 1.6 V at tt against 1.4 V), with the error amplifier fully steered.
- **Cause:** the folding sinks run at about 0.35 V of drain voltage while their mirror diodes sit at 0.9 V, so the sinks carried less than their width ratio; the controlled share of the sink current (18x the error amplifier's diode) could not make up the shortfall.
- **Fix:** fixed sinks reduced to 60x and the controlled part raised to 35x, so the error amplifier works near the middle of its range at every corner.

## Comparator blind to ringing (first cut)
- **Failure:** the first comparator (three gain stages with mirror loads) never flagged a 30 % overshoot at code 0. Its last stage also rested at the tail voltage (1.2 V) instead of ground, so the set buffer sat near its threshold and drew current.
- **Cause:** the slope pulse of a ringing code-0 step is about 1 to 4 mV above threshold for 5 to 10 ns, far shorter than the settling time of mirror-loaded stages at 10 uA. The large input pair also loaded the delay node with about 1 pF of gate capacitance, so the delay grew to about 18 ns and the slope signal shrank.
- **Fix:** three resistor-loaded stages of 40 uA (pole near 100 MHz), a final pair whose mirror output is compared against a 10 uA sink so that the set signal swings rail to rail, a smaller input pair (40/1 um) and an explicit 1 pF delay capacitor.

## Comparator offset walked the calibration to code 15
- **Failure:** one of six mismatch samples of fe at tt, 10 nF flagged every code, ended at code 15 with `cal_fail`, and gave a 170 ns rise.
- **Cause:** the 40/1 um input pair of cmp_os has an offset of about 2 mV (one sigma), against a 3 mV threshold. A large input pair had been avoided because its gate capacitance, multiplied by the first stage's gain, slowed the delay node.
- **Fix:** a 100/2 um input pair with cascodes on its drains, so that only its gate-source capacitance loads the delay node (0.6 pF added as the delay capacitor), and a threshold of 2.2 mV. In 24 mismatch seeds at tt, the 10 % step and the code-15 tail never flagged and the 30 % step flagged in 17.

## Common-mode loop margin below 45 degrees
- **Failure:** the ota bench measured 40.3 to 47.5 degrees of common-mode phase margin (ff_cold worst).
- **Cause:** the second pole sits at the error amplifier's tail and diode nodes, which were small and loaded by the pair's wells.
- **Fix:** error amplifier doubled at the same mirror ratio, and its input pair's wells tied to vdd. The margin is now 53.7 to 59.0 degrees for 45 uA more supply current.

## Parked units fed outp back into cref
- **Failure:** at codes above 0 the rise time grew to 165 ns (code 8) and 412 ns (code 15) at 5 nF, while code 0 was normal.
- **Cause:** `vpark` and `cref` were taken from one replica transistor. Parked units hang between `outp` and `vpark`, so the output signal moved `vpark`, and with it `cref`, the OTA's inverting input. That local feedback cut the OTA gain. The benches at R_S = 2 ohm only used code 0 and did not show it.
- **Fix:** `vpark` has its own replica transistor fed through 125 kohm from vdd. The fe bench now also runs the pulse at code 15, with rows on its peak ratio and rise time.

## Logic outputs undefined at the operating point
- **Failure:** the fe calibration started with `amp_rst` low for the first 25 ns.
- **Cause:** d_cosim holds every output at 0 until the first time step, and the Verilated model applies its asynchronous reset only at the first clock edge when `rst_n` starts low.
- **Fix:** the cosimulation top sends `clr` and `amp_rst` inverted (the deck inverts them back) and forces their reset values while `rst_n` is low.

## Overshoot window past the record
- **Failure:** the fe bench failed at 20 nF with a tail-fit window that ended after the transient.
- **Cause:** the rise at 20 nF is 110 to 170 ns and the fit window runs from 10 to 40 rise times after the peak.
- **Fix:** the pulse transient runs to 9 us.

## Single-injection loop gain
- **Failure:** the first loop-gain probe (voltage injection only) showed |T| rising again above 10 MHz.
- **Cause:** the bank presents a low impedance at the break, so one injection is not enough.
- **Fix:** Tian's method with a voltage and a current injection at `outp`.

## lvl_dn with one inverter
- **Failure:** a single inverter on vdd_dig driven from the 3.3 V latch tripped near 0.5 V and gave a negative delay.
- **Cause:** the hv inverter's threshold on the low supply sits far below the mid-point of the 3.3 V input swing.
- **Fix:** an hv inverter on vdd followed by one on vdd_dig.

## Collector clamp late at power-up
- **Failure:** in the startup bench V_CE of the array reached 1.73 V (ff_cold) to 2.24 V (ss_cold) during the supply ramp, against 1.5 V.
- **Cause:** the clamp was enabled only by `amp_rst` through lvl_up, whose output stays low until vdd_dig reaches 0.6 to 0.8 V. Until then the array is off and `col` follows vdd through R_P.
- **Fix:** a second, always-on clamp (400/0.45 um PMOS) on the replica's gate voltage, with its well on vdd. While vdd ramps the body effect is small and the clamp is strong; at full supply the body effect raises its threshold, so it leaks at most 0.1 nA in run mode (limit 10 uA, 1 % of the array current). A first version with its well on `col` and a 0.2 V offset leaked up to 7.6 uA and added enough capacitance to `col` to push the rise at ss_hot, 10 nF to 106 ns.

## Clamp gate charge kicked the replica
- **Failure:** with the always-on clamp in place, V_CE still jumped to 1.75 V at ss_cold at the moment `amp_rst` reached the clamp.
- **Cause:** the switched clamp's gate, parked at vdd, was connected to the weak replica node (272 kohm) and pulled it up by about 1 V for a microsecond, which turned both clamps off.
- **Fix:** 4 pF on the replica node. V_CE now peaks at 1.26 to 1.38 V.

## Poly contact enclosure in the bank's switches
- **Failure:** the first cf_bank layout had 136 DRC markers of rule Cnt.d in the kit's deck.
- **Cause:** Magic's poly contact leaves 0.05 um of poly around the cut, and the kit asks for 0.07 um.
- **Fix:** the poly is drawn 0.1 um beyond each gate contact.

## Notch in the bank's vss rail
- **Failure:** one DRC marker of rule M1.b in cf_bank.
- **Cause:** the vss Metal1 line was thinner than the 1 um substrate tap tiles it joins, which left a notch.
- **Fix:** the line is drawn at the tiles' full height.

## Bank deck parameters
- **Failure:** the bank deck stopped with "Undefined parameter", and later lost its figures.
- **Cause:** `alterparam` does not evaluate an expression, and `destroy all` also removed the vectors made inside the transient plot.
- **Fix:** the code bits are computed as vectors before `alterparam`, and the figures are created before the loop over codes.

## Ringing tile that did not ring
- **Failure:** the tile chosen for the calibration's case, 2 nF behind 0.1 ohm, has 40.6 deg of margin at code 0 (tt) but its SiPM pulse overshoots by only 1.2 %, and the test step, now shaped like the pulse, by 0.6 %. No comparator can flag it without flagging a clean step.
- **Cause:** the pulse's 10 ns decay filters the 27 MHz ring, so a loop with 40 deg shows little overshoot on this pulse.
- **Fix:** the tile is 1 nF behind 0.1 ohm, where code 0 overshoots by 16.1 % (pulse) and 13.7 % (test step) at tt.

## Supply rejection flat at 1.5 mV/V after the cref filter
- **Failure:** with `cref` filtered onto VDD, the supply bench still read about 1.5 mV/V across the band.
- **Cause:** the OTA's `vcmref` divider followed VDD, so `outn` moved by twice 0.42 V per volt of supply.
- **Fix:** a high-resistance divider (rhigh, 2 uA) with 10 pF to vss on `vcmref`.

## Supply band limit missed at 10 MHz
- **Failure:** 2.10 mV/V at 10 MHz at ss_hot.
- **Cause:** the filter capacitor made `inn` follow VDD at once, while `col` follows it through R_P and its own capacitance.
- **Fix:** the filter capacitor returns to a node that lags VDD as `col` does (1.1 kohm and 1 pF). A first try with 4.5 kohm alone became the largest noise term after the array (about 0.15 nV/rtHz at ss_hot), so the same delay is set with a smaller resistor.

## Slow follower charge-up with filtered bias lines
- **Failure:** at ss_cold the follower charge-up ended at 106 us against 55 us before.
- **Cause:** 1 Mohm filters on the OTA's bias lines held the PMOS sources off after the ramp, and the 1.6 Mohm `vcmref` source was slow.
- **Fix:** 250 kohm with 20 pF on the bias lines and a 0.4 Mohm `vcmref` source (89.6 us).

## Startup bench too slow with an analog clock
- **Failure:** the start-up run with the logic acting over the whole hold took more than 10 minutes, and stopped on "timestep too small" at the first `inj` edge (ss_cold) and at the release (ff_cold).
- **Cause:** every 20 MHz clock edge through an analog source and a bridge forces small steps, and 1 ns bridge edges into the buffer cells were sharper than needed.
- **Fix:** the clock comes from a digital oscillator straight into the logic, which is the only block that sees it, the bridges drive the buffers with 5 ns edges, and the steps are 10 ns at most.

## Comparator blind at code 0 over the chain's speed
- **Failure:** the redesigned comparator did not flag the code-0 ring with 0.37 mV of overdrive.
- **Cause:** the amplifier chain was too slow and its gain (about 226) too low for the 10 ns lobe.
- **Fix:** the third stage's load raised from 30 to 60 kohm, and the last stage given a 40 uA tail with a 20 uA pull-down.

## Long-channel threshold sinks
- **Failure:** the threshold sinks gave about a quarter of their design current.
- **Cause:** scaling the current by the length from a 1 um reference does not hold for these long devices.
- **Fix:** sinks of equal length, sized by simulation.

## Threshold linear in the code
- **Failure:** a threshold that grows linearly with the code flagged clean steps at codes 12 to 15.
- **Cause:** the clean step's tail slope grows as 1/C_F squared.
- **Fix:** three extra threshold steps switched by the code bits, for codes 12 to 15, 14 to 15 and 15.

## Channel operating point lost with the new comparator
- **Failure:** with the new comparator in the channel, the follower-state operating point failed in gmin stepping, source stepping and the transient operating point (tt, C_D 1 nF).
- **Cause:** the comparator's threshold stacks leave nodes between series switches that are off, held only by leakage.
- **Fix:** the channel decks set `rshunt=1e12` (1 Tohm from every node to ground). The option is kept out of the common options, because it broke the ota bench's operating point at the tight tolerance that it needs.

## CMFB margin read with the loop broken
- **Failure:** the first broken-loop ota bench, with the input node held by a source, lost its operating point or found another one when the common-mode sense was reversed, and at some corners with the correct sense too.
- **Cause:** with the common-mode loop broken the output common mode moves by volts per millivolt at the sinks' gate, and the fixed point of a reversed loop sits next to railed solutions that also meet the held level.
- **Fix:** the gate is swept with the channel's DC loop closed, the crossing where the return is steepest is kept, and the loop gain is taken there with 10 nF on the input node in place of the tile. The transconductance and output floor runs keep the closed common-mode loop and run only when the margin is positive.

## Run-mode records that start off their level
- **Failure:** fe stopped at tt, 20 nF with "record starts above 10 % of the peak": the differential output moved by about 20 mV in the first 300 ns of the run-mode transient and then drifted down by 2.4 mV/us before the charge arrived, so the pulse's tail crossed the baseline.
- **Cause:** the transient does not start exactly at the operating point found from the node sets, and what is left decays with R_F C_F of the code (7.6 us at code 0). The 21 mV pulse of 20 nF is no larger than that start. The cause of the start itself was not found.
- **Fix:** the records are read from 0.5 us, and a term A exp(-t/(R_F C_F)) fitted to 0.5 to 0.95 us, before the charge, is taken off the whole record. On runs without the drift (ss_cold, 20 nF) the figures stay as they were (rise 138.5 ns both ways).

## Input damping resistor that slowed the pulse
- **Failure:** 1.5 ohm of rsil between the pad and the bases gave the 2 nF, 0.1 ohm tile 52.4 deg (ff_cold) and 54.0 deg (ss_cold) at code 0, but the 10 nF pulse then rose in 106.7 ns at tt and 133.4 ns at ss_hot (limit 100 ns), against 77.5 and 95.1 ns without it.
- **Cause:** the resistor is in the signal's path. With C_D it puts a pole at 1/(2 pi (R_S + R) C_D) into the charge's way to the summing node, 35 ns at 10 nF with R_S = 2 ohm, on top of the loop's own response.
- **Fix:** none in the input. The resistor was taken out again, and the margin on such tiles is left to the calibration (next entries).

## Ringing tile kept at code 0 by a test step shaped like the pulse
- **Failure:** with the injector's 10 ns edge the ringing tile kept code 0 at every corner with 28.5 to 42.1 deg, because neither its SiPM pulse (1.7 to 8.9 %) nor its test step overshot by 10 %. A 3 ns edge (3.1 kohm) still stopped the walk at code 7 with 41.5 deg at ff_cold.
- **Cause:** the collector pole (R_P of 2.25 kohm against about 3 pF at `col`, most of it the OTA pair's gate, cgg 2.4 pF) sits near 24 MHz, so code 0 on a 2 nF tile crosses over at 18 to 35 MHz with little margin. A pulse with a 10 ns edge hardly excites a ring at that frequency, so overshoot on such a pulse does not show the margin.
- **Fix:** the injector's edge resistor is 1.1 kohm again, so the test step rises in about 3 ns (10-90 % at the bottom plate) and its ring shows the loop's margin (31 to 37 % at code 0 on the ringing tile). The calibration moves off code 0 there at every corner, while every tile of the specification keeps code 0 (5 nF at ss_cold and ff_cold, R_S = 2 ohm).

## Walk that stopped just below 45 deg
- **Failure:** with the fast test step the walk stopped at code 6 on the ringing tile at ss_cold with 42.1 deg (tt: code 7, 49.6 deg).
- **Cause:** a step that rings by just under 10 % still has only 42 to 50 deg of margin in this loop, and each code adds only about 3 deg there (ss_cold: codes 6 to 9 give 42.1, 44.7, 47.6 and 50.9 deg).
- **Fix:** a walk that has flagged keeps two codes above its first clean one (`GUARD` in calib_fsm, at most code 15). A tile whose reset code is clean keeps code 0.

## Comparator missed the code-0 ring in one mismatch sample
- **Failure:** mismatch sample 16 of 24 at tt did not flag the 10 % ring at code 0.
- **Cause:** the third gain stage (MC1, MC2) had no offset store. Its offset in that sample was 6.4 mV at its input, 0.2 mV referred to the comparator's input, against about 0.25 mV of ring margin.
- **Fix:** CC1 and CC2 with reset switches MZ5 and MZ6 between the third stage and the last pair. The effective threshold now spreads by 0.018 mV (one sigma) over 72 comparators (24 samples, three copies each).

## Small ring margin at ss_hot
- **Failure:** with the third stage auto-zeroed, the code-0 ring was flagged at ss_hot with only 0.07 mV of margin.
- **Cause:** the chain recovers slowly from the overload of the rising edge, and the 20/1 um input pair loaded the first stage's output.
- **Fix:** the input pair is 10/0.5 um, which costs no offset because it is auto-zeroed. The ss_hot margin is now 0.16 mV, the smallest over the corners (tt 0.28, ss_cold 0.32, ff_cold 0.35 mV, found at code 0 by bisecting an offset step added after reset).

## Code-15 loop run without an operating point
- **Failure:** fe with 10 nH in series (tt, 5 nF, R_S = 0.1 ohm) stopped in its code-15 loop run with "Transient op failed, timestep too small", after the walk had kept code 14.
- **Cause:** the run-mode node sets come from the end of the calibration at code 14, and from there Newton did not reach the code-15 solution at the usual tolerance. Without node sets, or at reltol 1e-3 with rshunt 1e10, the run passed with the same loop gain (83.8 deg at 3.3 MHz both ways).
- **Fix:** a small-signal run (loop gain or noise) that loses its operating point is tried once more at the looser tolerance. Transients are not retried.

## Model: common-mode loop read as an output conductance
- **Failure:** the model bench read a negative own conductance on `outp` (-4.5 uS at tt) and stopped.
- **Cause:** each output's admittance was taken as the current at that output less the current at the other for the same drive, with the indices of the 2 x 2 admittance crossed. The common-mode loop draws about 1.45 mS at each output per volt on either, so the own conductance (about 10 uS) was the small difference of two large, wrongly paired numbers.
- **Fix:** the common-mode loop is y12 + y21 and each output's own admittance y11 - y12 and y22 - y21, as the model's equations have them (tt: 2.87 mS, 10 and 9 uS).

## Model: output range read on the common-mode loop
- **Failure:** the output-range sweep of `outp` found no tenfold rise of the conductance on either side of the operating point.
- **Cause:** with `outn` held by a source too, sweeping `outp` moved the common mode, and the sweep showed the common-mode loop saturating at 0.2 to 0.6 mA.
- **Fix:** `outp` is swept with `outn` free, so the common-mode loop moves `outn` the other way, as the signal does (tt: 0.40 to 2.47 V).

## Model bench gave no figure for a broken OTA
- **Failure:** with the OTA tail at half width the model bench stopped on out-of-range admittances, so the planted fault read as a crash and not as a low g_md.
- **Cause:** in ota_fc half the tail current is less than the fixed sinks take, so the common-mode loop rails (vcmfb 42 mV, `outn` at 0.14 V at tt) and the admittances are not those of a working OTA.
- **Fix:** the bench prints the block figures it has measured, and where they are out of the model's range it says so and builds no model, so the model's rows read no value. g_md then reads 5.19 mS at tt and 4.35 mS at ss_hot against a lower bound of 6.0 mS.

## Comparator bench spent its time re-reading the deck
- **Failure:** the cmp bench took 1.2 to 2.4 CPU-minutes a run, about a third of the channel's CPU time in CI, and CI took 34 minutes.
- **Cause:** each of the 16 codes was set by `alterparam` and `reset`, which re-reads the deck and the PDK's models, and each operating point then failed gmin stepping and needed source stepping.
- **Fix:** the code is set by sources that the control loop alters (C_F on one node, the code bits on four), and the deck has 1 Tohm from every node to ground, as the channel decks have, so gmin stepping finds the operating point at once. The flags of every code were the same as before at the four corners and the 24 samples of tt (`signoff sim` on both revisions), and none was missed or false over 24 samples at each of the other three corners.

## Comparator woken late with a shortened wait
- **Failure:** in the logic bench with the shortened start-up of the Tcl tests (`-hold 40 -wait 32`), `cmp_en` rose only with ST_GAP, 16 cycles before the first `clr` release, and the channel model's comparator was still waking when its latch was released (35 failures).
- **Cause:** the wake test compared the counter with `count_t'(WAKE)`. The counter is only as wide as the longest state needs (6 bits for a hold of 40 cycles), so WAKE = 64 wrapped to 0 and the test was never true.
- **Fix:** the counter is compared with WAKE as an int, so with WAIT at most WAKE the comparator wakes with the first cycle of ST_WAIT. With the hold and wait in use (11-bit counter) `cmp_en` rises on the same cycle as before.

## Array straps outside every simulation
- **Failure:** the extracted hbt_stage carried no wiring resistance, while the emitters returned through one Metal3 strap 1.2 um wide to a `vss` pin at one end and the bases were fed through a 2 um Metal2 strap from one end. With the straps as resistor ladders the array read 0.608 against 0.514 nV/rtHz and G1 75.7 against 84.5 at tt (schematic, benches/hbt_ladder.sp).
- **Cause:** extraction is capacitance only, and Magic's resistance extraction leaves the npn13G2 terminals on the port nets, so no bench could see the straps.
- **Fix:** both straps are stacked from Metal3 (emitter) or Metal1 (base) up to TopMetal2 over the width of each device, with via fields under every device, and `in` and `vss` are taken out in the middle of their TopMetal2 straps. layout/hbt_stage.tcl computes the effective series resistance from its own geometry (0.047 ohm emitter, 0.044 ohm base), the hbt bench puts those values in series with the ports, and tests/straps.test holds the bench to the printed figures and to 0.3 ohm.

## Comparator bench lost its device
- **Failure:** once `en` was in the port list of cmp_os, every run of the cmp deck stopped with "unknown subckt" at every corner, so its rows read no value.
- **Cause:** the deck's instance still had the port list without `en`.
- **Fix:** the cmp bench is now a command bench (`benches/cmp.tcl`) whose instances carry `en`, and a run that stops fails.

## Comparator blind at the low outn of ss_hot
- **Failure:** with the test steps at 1.2 V (the run-mode `outn` of ss_hot less 0.1 V) the 10 % ring was missed at most codes.
- **Cause:** the slope bank's switches were PMOS with their bodies on vdd. With sig at 1.2 V they were nearly off, so at code 0 sd sat 2.36 mV below sig in place of 0.36 mV, and the bank read about six times its drawn resistance.
- **Fix:** each bank switch is a transmission gate, with NMOS halves on inverted code bits.

## Threshold current moved with the low input level
- **Failure:** with transmission gates in the bank, the ring was still missed at codes 0, 3, 7 and 15 at 1.2 V, ss_hot.
- **Cause:** the PMOS switches that steer the threshold current between sig and sd were weak at that level. `ith` sat 0.4 V below sd and rose for 150 ns after `clr` fell, and the current that charged it added to the threshold.
- **Fix:** both steering switches are transmission gates, so `ith` stays at sd. With the steps at the run-mode `outn` and 0.1 V below, none is missed or falsely flagged at the four corners.

## Comparator steps run at a typed level
- **Failure:** the cmp bench placed every step on 1.77 V, while `outn` rests at 1.32 V (ss_hot) to 2.21 V (ff_cold) in the channel.
- **Cause:** the level was a constant of the deck.
- **Fix:** the bench runs the channel (20 nF, code 0, run mode reached by a transient from the follower state, then an operating point from node sets at the end of that transient) and places the steps at its `outn` and 0.1 V below, in the same corner and sample.

## Rise at ss_hot with no room for the wiring still to come
- **Failure:** the 0.4 pC pulse at 10 nF rose in 95.1 ns at ss_hot against the 90 ns that the blocks still to be drawn need in hand (their wiring lands on `col`, the folding nodes and `outp`).
- **Cause:** the loop crossed at 6.4 MHz there. The OTA's input pair (2 mm, 1.45 mA each) was in moderate inversion, not weak inversion as its comment said, so its width still set g_m: a 1.4 mm pair with 20 % more tail rose in 96.6 ns, and 3 mm with the same tail in 88.8 ns (ss_hot, 10 nF, code 0, a run-mode copy of the fe deck without the calibration).
- **Fix:** a 2.7 mm pair with 8 % more tail (3.5 mA), paid for by the comparator's sleep in run mode: 88.2 ns at ss_hot, 17.71 mW at tt. The wider pair puts 2.8 pF on `col` against 2.1 pF, so code 0 on the ringing tile has 4 to 5 deg less. With the comparator's new input range as well, the walk on the ringing tile ends at code 15 at every corner, with 62.6 to 78.5 deg.

## Run-mode records that leave their operating point
- **Failure:** in the first clean-clone run of this revision, fe at ss_cold and ff_cold, 20 nF stopped in its overshoot measurement, and in an earlier whole run tt at 20 nF and two tt samples did: the run-mode record started 1 to 1.6 V off in the differential output (outp at the floor, outn at the rail) and relaxed with R_F C_D through the whole record, although the operating point itself was right.
- **Cause:** the transient leaves the operating point within 0.2 us. With the extracted array's self-heating off (selft=0, as in the schematic) the same deck stays at its operating point, so the array's thermal nodes are the likely cause, with the node sets of the comparator, which is still going to sleep when the calibration stops at `done`, deciding how far it goes: without node sets on the comparator tt at 20 nF started flat and ss_cold started 1.3 V off, and with them the other way round. The 20 to 250 mV start offset that fe has fitted out since the comparator was first added is probably the same effect.
- **Fix:** a run-mode transient that starts more than 0.3 V from the calibration's last differential output is run once more from node sets without the comparator, and the record nearer that level is kept. ss_cold, ff_cold and tt at 20 nF then passed (`signoff sim`). The self-heating itself is not mended: the extracted netlist is signoff's, and the kit's npn13G2 sets selft=1.

## Calibration stopped on an array device
- **Failure:** one mismatch sample (tt, 5 nF) stopped in the calibration walk with 'timestep too small' on an extracted npn13G2.
- **Cause:** not found; the extracted array runs with the kit's self-heating, which the schematic does not.
- **Fix:** a calibration that stops that way is run once more with a 5 ns largest step instead of 10 ns. At reltol 1e-3 the same sample stopped again; with the finer step, and at reltol 5e-5, it finished with code 0 (its deck run by hand).

## Cosimulation library with a deck still on the 3-bit input list
- **Failure:** with `akari_cosim` grown to 11 inputs, the old smoke deck (`afsm [d_flag d_rst_n d_clk] ...`) ran to the end and measured no `done`, no `cmp_en` and code 0 in both runs (failures = 4).
- **Cause:** d_cosim only prints "mismatched XSPICE/co-simulator input counts: 3/11" and goes on, and the logic never left its reset state. Why the three listed inputs did not reach din[2:0] was not examined.
- **Fix:** every deck that loads the library lists all 11 inputs, MSB first: `[d_tp_req d_fc3 d_fc2 d_fc1 d_fc0 d_force_en d_cal_start d_pd d_flag d_rst_n d_clk]`. The smoke deck does, and a deck that keeps the old list must be treated as broken even though ngspice exits with status 0.

## Clamp gates held high in power-down
- **Failure:** the first plan for power-down pulled `gref` to vdd, so that the clamps `MPUP` and `MCL` stay off while `col` sits at vdd. Read from the netlist before any run, this forward-biases the drain junction of `MREP`, whose well is on `vrep`, and vdd would then feed the replica through the pull-up (`vrep` near 2.6 V, some 100 uA through `RREF` and `QR`).
- **Cause:** `gref` is both the replica's output and the clamps' gate.
- **Fix:** `MISO` (an NMOS closed in run mode) separates the clamps' gate `gref` from the replica's own node `greplica`. In power-down `MHOLD` and `MGCL` hold `gref` and `gcl` at vdd while `greplica` rests at vss through `RPD`, which therefore draws nothing from vdd. The wake bench measured 0.029 uA from vdd in power-down at tt.

## Wake-up run stopped at ss_cold
- **Failure:** the wake bench at ss_cold, 20 nF stopped with 'timestep too small' on an extracted npn13G2 at 183.85 us, as `inj` fell at the end of the first test charge, so `done` was never read.
- **Cause:** not found. It is the same kind of stop on an array device as in the calibration above.
- **Fix:** a wake run that stops that way is run once more with an 8 ns largest step in place of 10 ns. That deck, run by hand, reached `done` at 183.96 us.

## 100 photoelectrons compressed at ff_cold and expanded at ss_cold
- **Failure:** with `outp` at its built rest level (V_BE + I_B·R_F), the differential peak of 40 pC over 100 times that of 0.4 pC (10 nF, code 0, fe bench) was 1.0017 at tt, 1.0065 at ss_hot, 1.0228 at ss_cold and 0.9537 at ff_cold, against 0.98 to 1.02.
- **Cause:** at ff_cold `outp` rests at 0.90 V and a 1.17 V swing takes it into the OTA's floor. At ss_cold the large pulse expands by about 2 % at every rest level tried, because the loop's large-signal gain rises (not isolated further).
- **Attempts:**
  - A servo that held `outp` at 0.46 vdd and sank the difference from `in` (a helper's branch, not kept): 1.0189, 1.0107, 1.0332 and 1.0224 at tt, ss_hot, ss_cold and ff_cold. It also lost the supply row over 0.1 to 10 MHz (2.148 mV/V at ss_hot, 3.379 at tt, because `outp` followed the divider inside the servo's band), halved S/N at 10 nF (67.9 to 32.5 at tt, from the servo's low-frequency noise) and fe at tt, 20 nF lost its run-mode start.
  - A resistor RX from `in` to vss (R_F/RX = 0.3, 0.4 and 0.5) with `vcmref` unchanged: ss_cold 1.0204, 1.0248 and 1.0334, ff_cold 1.0206, 1.0161 and 1.0161 (study copies of the top, `signoff sim` at 10 nF).
- **Fix:** RX = R_F/0.3 in `hbt_bias`, which lifts `outp` by 0.3 V_BE, with `vcmref` raised from 0.424 to 0.44 vdd so that `outn` keeps nearly its level for the comparator. On a study copy: 1.0158, 1.0112, 1.0181 and 1.0183 at tt, ss_hot, ss_cold and ff_cold, with the single-photoelectron rows as before. The margin at the cold corners is under 0.2 %.

## Model record creeping at 100 nF
- **Failure:** in the clean-clone CI run of fac0b51 the model bench at tt stopped in its sweep: the model's 100 nF record returned below its baseline inside the overshoot's tail window.
- **Cause:** the model's record creeps by about 2.5 mV in the first microsecond after its operating point (0.5137 to 0.5161 V), which is of the order of the pulse's tail at 100 nF. With RX the rest level moved and the creep came out on the other side of the baseline.
- **Fix:** each sweep point takes a charge-free record of the same model deck off its pulse. All four corners then passed (`signoff sim`, model bench).

## Code-15 peak read high with 2 ns steps
- **Failure:** the code-15 pulse (fe at tt, 5 nF, forced through the logic) read a peak ratio of 0.9257 with its transient at 2 ns steps at most. With 0.25 ns steps and a time point on every corner of the charge's current it reads 0.9006, so the sign-off figure was 2.8 % high. The calibrated pulse at 1 ns steps was 0.04 % low on the same comparison.
- **Cause:** the photoelectron's current rises in 1 ns and decays with 10 ns, and no time point was placed on its corners. The pulse is some 20 mV on levels near 1.5 V, so the relative truncation tolerance does not shorten the steps while the charge arrives, and the charge integrated into C_D depends on where the steps fall. With 4 ns steps the 5 nF peak read 14 % high, the reason the pulse runs had been held at 1 ns.
- **Fix:** fe puts a source that the channel does not see beside every charge and test step, with a PWL corner every 1 ns for 60 ns and every 2 ns to 500 ns after the event; the largest step is then 10 ns. Code 15 reads 0.9012 (0.07 % from the fine run) and the calibrated 5 nF pulse 0.04 % from it, in a third of the CPU time of the 1 ns runs (fe at tt, by hand on the decks of `signoff sim`).

## CI over its 30-minute aim
- **Failure:** the clean-clone `.ci/run` took 45.9 minutes on 6089d56 and 59.8 minutes on 35c9b0e on 8 cores, against 30.
- **Cause:** the channel's runs add up to some 22,100 CPU-s, 13,200 of them in the 52 comparator runs (24 mismatch samples at tt and 24 at ss_hot, each with six comparators at 16 codes), and the planted faults run after the rows, four corners one after another, for another 473 s. Without the comparator's mismatch samples the rest still needs close to 30 minutes (see `ci_time` in `signoff/pending`).
- **Attempts:**
  - The comparator deck's numerics (two codes by hand at tt): looser truncation or relative tolerances and trap integration stop with 'timestep too small'; itl4, xmu and the largest step save nothing.
  - The comparator deck split by step kind (the two ringing steps in one deck, the four others in another) and reltol 3e-4, on the ff_cold deck by hand with six runs side by side. Code 0 took 12.3 s for the six comparators as they are, 13.9 s split (6.0 and 7.9 s), 10.0 s unsplit at 3e-4 and 8.3 s split at 3e-4; run over the 16 codes, the split decks at 3e-4 stopped with 'timestep too small' at code 1 (the ringing steps' deck, on `sig` at 193 ns, during the ring) and at code 7 (the other deck, on `rcb` at 109 ns).
  - Kept: the main job's fe run stops after the single photoelectron (`-scope single`); the test charge runs only at the C_D of its rows; the code-15 crossover only at 5 nF; and the pulse runs take the fine steps only around the charge (above), which halves the fe runs.
- **Fix:** none that meets 30 minutes without cutting rows. With the kept changes the clean-clone run of 3bd732d took 43.4 minutes (2605 s; channel rows 2100 s, faults 411 s), against 59.8 before; `ci_time` stays in `signoff/pending` with that figure and the analysis. Later, with fe's records started flat (no second run, no fit), the clean-clone run of ea12e25 took 40.3 minutes (2417 s).

## Array at V_CB = vdd in power-down
- **Failure:** in power-down the array's bases are held at 0 V through the reset switch while `col` rests at vdd through R_P, so V_CB and V_CE are up to 3.6 V at ff_cold (wake bench). The kit's process specification (Bipolar Parameters, npn13g2) gives BVCBO at least 3.8 V and BVCEO at least 1.4 V, on its monitor device at room temperature; avalanche breakdown sits lower at -40 C.
- **Cause:** power-down cuts every bias but leaves R_P on vdd, and with no array current nothing drops across it.
- **Attempt, taken out again:** `hbt_bias` fed R_P's top (`varr`) from vdd through `MSW`, a PMOS 1 mm wide that `pd` opens, and `MCD` held `col` at vss in power-down (revisions ffcfe96 and 3bd732d). At ff_cold `col` then sat under 1 uV in power-down, and the rows run by `signoff sim` at one or more corners each held (power 17.686 mW at tt, hbt_vce, wake, standby, supply, fe at every corner and C_D, fe samples at tt and ss_hot, six comparator samples at ss_hot). With typed diffusion areas the follower-state operating point of the 10 nH crossing at tt failed; with the kit's own formula it converged. In the clean-clone CI of 3bd732d, though, the run-mode record at tt, 20 nF left its operating point from both node sets (`col` moves 3 mV in the first 50 ps, `outp` reaches its floor in 0.2 us), so the pulse's tail window fell outside the record and the bench stopped; 5ffdf8b takes the switch out again. The cause of that start, which fe's second set of node sets had covered before, was not found.

## Array past 1.5 V on entering power-down
- **Failure:** the wake bench raises `pd` again some 40 us after `done`, with the channel in run mode at code 0 (20 nF). The array's V_CE passes 1.5 V 9 to 20 ns after the edge, with 0.70 to 1.06 mA still flowing, and reaches 3.273 V (tt), 2.971 V (ss_hot), 2.973 V (ss_cold) and 3.575 V (ff_cold) before its current falls below 10 uA, 1.0 to 3.4 us later. At ff, 3.6 V, 85 C (crossing) it reaches 3.572 V.
- **Cause:** `pd` turns on `MHOLD` and `MGCL` in `hbt_bias`, so `MPUP` and the clamp `MCL` let go of `col` at once. The array's current then falls only as C_D drains through the reset switch into `outp`, which the OTA pulls to vss, and with nothing on `col` the array sits at V_CE = vdd − I·R_P.
- **Attempts:**
  - `MSW`, a 1 mm PMOS from vdd to R_P's top that `pd` opens, and `MCD`, which holds `col` at vss in power-down (ffcfe96, 3bd732d). In the clean-clone CI of 3bd732d fe at tt, 20 nF lost its run-mode start, and 5ffdf8b took the pair out (the note above).
  - The same pair with the entry bench (`signoff sim`, not landed). With R_P cut the array pulls `col` down and its current is under 10 uA 31 to 52 ns after the edge, so the row reads the run-mode V_CE: 0.913 V (tt), 0.874 V (ss_hot), 1.017 V (ss_cold) and 0.964 V (ff_cold), and 0.813 to 1.015 V at the three crossings and at ff, 3.6 V, 85 C. Standby (0.017 to 0.029 uA), the wake time (143.05 us), V_CE on waking (1.26 to 1.34 V), hbt_vce (1.298 to 1.385 V) and the ramps (1.665 and 1.607 V at 1 us, 1.366 and 1.186 V at 1 ms, ss_cold and ff_cold) held. fe at tt, 20 nF stopped, though, because both of its run-mode records started 1.9 V off (`outp` at its floor), and range_100pe at ss_cold read 1.0318 where it had read 1.0191.
  - The same pair with fe's node sets leaving out the SiPM's nodes (`ser`, `xsipm.det`), so that every run-mode record starts within 0.01 V of rest (`signoff run --only spec` on a copy, not landed). 53 of the 54 items passed, the entry row and the array at 0 V in power-down among them, and range_100pe failed with 1.0305 at ss_cold. The circuit without the pair reads 1.0303 there from a flat start.
- **Cause of the blocked attempts:** the switch pair leaves the run-mode figures as they were (1.0305 against 1.0303, the other fe figures within 0.2 %), but any change to the netlist moves where ngspice puts `ser` against `in` in the run-mode operating point. The range row at ss_cold held in CI only from a record that started 0.68 V off, and from a flat start it was out of its bounds whatever the power-down circuit (the two entries below).
- **Fix:** the switch pair (the reverse of 5ffdf8b), landed with fe's flat start and the OTA's wider output branches (below). In the clean-clone CI run of ea12e25 the entry row reads the run-mode V_CE: 0.913 V (tt), 0.874 V (ss_hot), 1.017 V (ss_cold) and 0.964 V (ff_cold), with the array's current under 10 uA 30 to 53 ns after the edge, and the array sits at V_CB = V_CE = 0 in power-down at every corner (standby and wake benches).

## Records started off rest by node sets on the SiPM's nodes
- **Failure:** fe's run-mode records started up to 0.98 V off the channel's rest (0.68 V at ss_cold, 10 nF, the range row's corner), and fe took a fitted exponential off every record and kept the nearer of two starts.
- **Cause:** the node sets, taken from the calibration's last point, included `ser` and the SiPM's internal node. With them ngspice's sparse solver left `ser` 1.5 to 2.1 mV from `in` across the 0 V source between them, and at t = 0+ C_D dumped that charge into C_F (design review H3). The self-heating named in "Run-mode records that leave their operating point" was not the cause.
- **Fix:** fe sets no node on `ser` or `xsipm.*`, and every run-mode record is checked at its first point (`ser` within 1 uV of `in`) and must stay within 1 mV of it until 0.7 us, or the bench stops; nothing is fitted off. The guard against the second solution stays: a record more than 0.3 V from the calibration's last output is run from the other node sets. That level is not a rest level after a walk: on the ringing tile, where the walk ends at code 10 to 15, the run-mode operating point lies 0.05 to 0.16 V from it, which a first check against it at 0.02 V wrongly failed. With the fix every fe point starts with `ser` on `in` and no drift before the charge.

## 100 photoelectrons slewed on outn
- **Failure:** from a flat start the differential peak of 40 pC over 100 times that of 0.4 pC at 10 nF read 1.0305 at ss_cold, against 0.98 to 1.02 (1.0091 at tt, 1.0186 at ff_cold).
- **Cause:** the 100-photoelectron edge needs some 16 V/us up on `outn` (42 pF with the balance capacitor), and the output branch carried 0.21 mA, 5 V/us. The input pair is fully steered for the first 0.2 us (`col` 0.18 V down), the folding node `f1` rises 1.4 V with its cascode off, and the common-mode loop holds `outp` back to `outn`'s pace. When the pair lets go both outputs overshoot: `outp` reaches 0.984 and `outn` 1.020 of Q/C_F at the peak, against 0.972 on the single photoelectron. The large pulse's expansion at the cold corners noted in "100 photoelectrons compressed at ff_cold and expanded at ss_cold" is this slew.
- **Attempts:** on the range decks of `signoff sim` at ss_cold, 10 nF, by hand:
  - `outp`'s rest level lifted with 2 and 4 uA drawn from `in`: 1.0336 and 1.0360, so the floor is not the cause.
  - The balance capacitor on `outn` cut from 38 pF to 20, 10 and 0.6 pF: 1.066, 1.044 and 0.995, the last with `outn` ringing in the first 40 ns (0.71, 0.50 and 0.84 of Q/C_F at 20, 30 and 40 ns, against 0.25 to 0.63 on `outp`), since the common-mode loop then has little load.
  - The output branches (MP, MPC, MC) at twice and three times their width, with the sinks widened by the added current: 1.0128 and 0.9993, for 1.4 and 2.8 mW more than the 18 mW row allows.
- **Fix:** the output branches at twice their width (0.44 mA at tt) and the tail from 3.5 to 3.1 mA (MT 1570 to 1380 um), which keeps the power at 17.72 mW at tt. The clean-clone CI run of ea12e25 reads the range as 0.9895 (tt), 1.0004 (ss_hot), 1.0137 (ss_cold) and 1.0113 (ff_cold); the rise at ss_hot, 10 nF is 88.76 ns against 88.2 before, and the common-mode margin 65.3 to 73.3 deg.
