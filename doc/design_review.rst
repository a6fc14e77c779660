.. ------------------------------------------------------------------
.. design_review.rst  review findings and the runs that cover them
.. ------------------------------------------------------------------

Design review
=============

1. Findings on the plan
-----------------------

The plan was read by reviewers with no part in it, against the specification
only. Cases C1 to C3 came from a later reading of the plan. Each finding below gives the failing case, its severity, what was done
and the test or run that covers it. Benches are named as in
``signoff/wasp_tally.toml``; "pending" means the covering part is not built and
stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 1
     - kT/C noise written as sqrt(2 * 4kT/(Cs1 * OSR)) gives 12.6 uV, not 8.9 uV at 85 C.
     - minor
     - Formula sqrt(4kT/(Cs1 * OSR)) with Cs1 = 2 pF per side.
     - Model noise estimate (pending with the model).
   * - 2
     - A 40 uV noise budget cannot give 78 dB; a -6 dBFS tone allows 26.7 uV rms in all.
     - serious
     - Budget split into kT/C 8.9 uV, FIA1 at most 9 uV, quantisation about 15 uV.
     - int1_noise (noise1, ff_1v26_85c: 7.84 uV, an estimate from .noise, design notes
       1.14); model_sndr (pending with the model). Flicker in band is open (int1_flicker).
   * - 3
     - The first FIA offset is not cancelled; 5 mV sigma gives 0.8 % FS and fails dc_error_corners.
     - serious
     - Input inverters of 8 um x 6 um (48 um2 each), input-referred pair sigma near 0.5 mV by
       the kit's mismatch parameters; matched switches on both sides.
     - dc_error_corners with 2 mismatch samples at every corner; int1_offset_sigma
       (offset1, 3 samples at every corner: 0.61 to 0.62 mV).
   * - 4
     - Reservoirs written per side; a FIA shares one reservoir between its two inverters.
     - minor
     - One Cres per FIA: 20 pF (int1) and 10 pF (int2).
     - gain1, gain2, step1, step2.
   * - 5
     - With a1 = 0.5 the first integrator swings beyond the 0.6 Vpp of the gain row.
     - serious
     - a1 = 0.25 (Ci1 8 pF), c1 = 4, c2 = 8, Cx : Cv1 : Cv2 = 1 : 4 : 8. An ideal loop
       of these equations keeps v1 within 0.43 FS at -6 dBFS.
     - gain1 over -0.3 to +0.3 V; dc rows.
   * - 6
     - A one-bit loop gives 83 to 84 dB SQNR at -6 dBFS, so a 95 dB coefficient gate cannot pass.
     - serious
     - Gate at 83 dB; the ideal loop of the built coefficients gives 84.4 dB.
     - Model ideal-SQNR test (pending with the model).
   * - 7
     - CPU time of 39 whole-modulator runs could miss the 30 minute aim.
     - serious
     - Measured per run and recorded; step controls and device count kept low.
     - CPU times in design_notes.rst.
   * - 8
     - FIA2 level shift settles only 1.6 to 2.6 nepers with Cres2 5 pF and a 1.6 to 2.6 pF load.
     - serious
     - Cres2 10 pF; Ccls2 1.3 pF, twice the level-shift load, for gain; the estimate load
       is about 2 pF.
     - gain2 over the swing, stab2.
   * - 9
     - Model agreement: the sinc2 residue alone moves the code by up to 0.2 % FS.
     - serious
     - Model takes FIA1 offset and Cs1/Ci1 of the same sample and corner.
     - model_agreement (pending with the model).
   * - 10
     - Cv1 tracking v1 through all of phase 2 holds only part of v1(n-1) at the strobe.
     - serious
     - Cv1 tracks in the level-shift half of phase 2 only (l1) and is released with p2.
     - dc rows; clkgen_phase_order (l1 never high while the sum is joined).
   * - 11
     - A 1.2 mV offset on mismatch samples reaches the code while the model carries none.
     - serious
     - The model is to add each sample's integrator offsets (pending).
     - model_agreement on samples (pending with the model).
   * - 12
     - A strobe inside phase 2 met the comparator reset and Cv1 tracking.
     - serious
     - Decide window: sum joined after p1 falls, strobe 40 to 60 ns later, comparator reset
       and DAC only from the DAC edge about 300 ns into phase 2.
     - clkgen_phase_order and clkgen_gap at all three corners; dc rows.
   * - 13
     - An AVDD step also couples through clock drivers, wells and the DAC switches.
     - minor
     - step1 and step2 keep the clock generator, DAC switches and every driver on the stepped AVDD.
     - step1, step2, and their mismatch rows.
   * - 14
     - After a 1.3x full-scale burst the loop recovers only if the integrators clip.
     - minor
     - Amplifier clipping is relied on and must be benched.
     - overload_recovery and overload_common_mode at every corner: 12, 26 and 17 periods,
       not the 3 of the plan, because int2 clips only near 2.3 FS (design notes 7.1).
   * - C1
     - 400 Hz ripple enters when Cres1 recharges to AVDD, so each amplification starts from
       another reservoir voltage and the uncancelled FIA1 offset moves with it; a 5 mV/V
       slope gives a -75.6 dBFS spur while the step rows see almost nothing.
     - serious
     - step1 compares the output also one period after the step, once the reservoir has
       recharged at the new level. The clocked FIA1 offset at two AVDD levels with mismatch
       becomes the model's ripple input when the model is built.
     - step1 (second period compared); int1_offset_supply_slope (offset1, 3 samples at
       every corner: 0.442 mV/V worst, ss); model_ripple_spur (pending with the model).
   * - C2
     - The supply-step rows run on a perfectly matched circuit, where common-mode coupling
       cancels exactly.
     - serious
     - Project rows hold the same 1 mV with two fixed-seed mismatch samples at
       every corner and both AVDD edges.
     - int1_supply_step_mismatch and int2_supply_step_mismatch.
   * - C3
     - Headroom at ss, -20 C and 1.14 V (vcm transmission gates with 0.54 V of drive, the
       amplifiers' trip point, Cres2 droop) cannot be stated without simulation.
     - minor
     - Runs at the ss corner and at four crossing corners.
     - gain1, gain2, startup and stab at ss_1v14_m20c; each block's shortest bench at
       ss_1v26_m20c, ff_1v14_85c, ss_1v14_m20c_bcs and ff_1v26_85c_wcs, all rows met
       (design notes 3.10). gain1 at ss stops in the AVDD ramp (pending).

2. Findings on the first landing
--------------------------------

The first transistor landing was read as at a design review and two of its
runs were repeated (gain1 and the dc run at 0 FS, schematic, tt_1v20_27c).
The revised timing was then read again by hand. The edge-timed sequence
replaces the decide window of finding 12. Each finding is listed below with
its fix and the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R1
     - A dc run at 0 FS stops with "timestep too small" 0.29 us into phase 2, where a
       200 kohm rppd ramp's weak detector times the DAC edge.
     - serious
     - No resistor ramp or slow detector in wt_clkgen. The strobe follows the join through
       a gate chain and the DAC enable follows the comparator's ready output.
     - Every dc run of the sign-off completing 136 periods (dc_code.py fails otherwise);
       clkgen_phase_order at all three corners. In the last sign-off run the three dc
       runs without mismatch completed; the mismatch samples that stop stand in
       signoff/pending with their times (design_notes.rst 3.2).
   * - R2
     - int1's output common mode falls from 553 to 433 mV over 40 periods and the lowest
       gain is 42.9 dB at tt (37.8 dB at ff).
     - serious
     - A common-mode capacitor on each integrator output, emptied to vcm in the hold phase
       and connected while the amplifier works, sized from the measured push.
     - int1_common_mode and int2_common_mode at every corner; int1_dc_gain, int2_dc_gain.
   * - R3
     - One dc run takes about 12 minutes of CPU and gain1 6 min 45 s, past CI's 120 minutes
       on two cores.
     - serious
     - A clock generator of current-starved delay stages, tolerances checked against a
       tight run, only the needed nodes saved. The caps are not met (21 to 28 minutes a
       whole-modulator run at the reltol of 1e-4 that the latches need), and the faster
       settings tried gave wrong results (design_notes.rst 3.4, 3.5).
     - CPU time of every bench at every corner in design_notes.rst 3.4; run_time_caps in
       signoff/pending.
   * - 15
     - Halves decoded from the clock level reopen the estimate at every phase end, which
       costs about 40 dB of apparent gain.
     - serious
     - Halves from the divider's master latch, which toggles on the falling clock edge, so
       the phase's own fall ends the level shift.
     - clkgen_phase_order (fails on an estimate after a level shift) at all three corners;
       gain1, gain2.
   * - 16
     - With Ccls1 on vcm in the estimate the common-mode node is 5.7 pF and the phase-1 reset
       hands back about half of each correction, so a push of about 65 fC a period remains.
     - serious
     - Residual Q / (Ccm + Cs2); Ccm sized from Q measured at every corner and carried in
       the amplifier's load.
     - int1_common_mode, int2_common_mode, int1_dc_gain, int2_dc_gain, analog_power.
   * - 17
     - Caps of 4 and 3 minutes still give about 260 CPU-minutes for the locked runs.
     - serious
     - At most 3 minutes of CPU a whole-modulator run and 2 minutes any other bench, at every
       corner.
     - CPU time per bench and corner, and the .ci/run time, in design_notes.rst section 3.
   * - 18
     - If ready never comes, the plate stays on vcm while the latch repeats its previous bit.
     - minor
     - A gate-delay backstop after the strobe sets the DAC enable with the latch's held value.
     - comp bench case at 10 uV input.
   * - 19
     - A join a single gate delay after the track switches open breaks the 5 ns guard rule.
     - minor
     - Join at least 5 ns after Cx and Cv2 stop tracking.
     - clkgen_phase_order, clkgen_gap.
   * - 20
     - Equal join switches give branch time constants of 0.15, 0.6 and 1.2 ns at ss, so an
       early strobe weighs the sum wrongly.
     - minor
     - Join switch widths scaled 1 : 4 : 8 with the capacitors; strobe delay set at ss.
     - clkgen bench strobe delay at ss_1v14_m20c; dc rows.
   * - 21
     - Cv1 joining int1 only in the level shift makes CLS carry its charge.
     - minor
     - Cv1 tracks from the DAC enable to the end of phase 2.
     - gain1.
   * - 22
     - Cs2 carries int1's common-mode error into int2 (12.5 fC a period at 50 mV).
     - minor
     - int2's common-mode capacitor sized for its own push plus this charge.
     - int2_common_mode.
   * - 23
     - With the DAC edge tied to ready, a bench without a comparator never enables the DAC.
     - minor
     - gain1, gain2, step1, step2 and the clkgen bench carry wt_comp.
     - Those benches.

3. Findings on the documents
----------------------------

A reading of the README against the circuit and the noise bench found the
case below.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - D1
     - Running the clock in power-down makes the divider slave fight its keeper; the noise
       row hid that kT/C is left out.
     - minor
     - README: clk low in power-down; row renamed.
     - Design notes 5.13, 1.18; no run.
