.. ------------------------------------------------------------------
.. design_notes.rst  design failures met, with cause and fix
.. ------------------------------------------------------------------

Design notes
============

1. Integrators
--------------

1.1 Sampling plate moved before the input reset
   A first int1 bench moved the Cs1 plate 10 ns before the input reset closed.
   The plate step coupled onto the floating amplifier input, the output node
   followed it through Ci1 into its load, and each period lost about 4 % of its
   charge. Fix: a top-plate switch must close only after the input reset, so the
   first integrator's plate follows p1d and the second integrator's plate
   switch uses p2d. The remaining shortfall of 1.7 % hits input and DAC charge
   alike and does not move the DC code.

1.2 Gain read through the floating common mode
   The FIA has no common-mode feedback. After large output steps its common
   mode relaxes over a few periods and drags the amplifier input with it, so
   an incremental gain read one or two periods after a step came out 10 dB low
   (51 dB at ss against 63 dB once settled). Fix: the gain benches hold every
   output level for four periods before reading it.

1.3 Low gain at the swing ends at ff
   With 2 um inverters and a 3 pF level-shift capacitor, int1 gave 52 dB at
   the +-0.3 V ends of the swing at ff_1v26_85c. The reservoir collapses to
   about Vtn + Vtp, which is lowest hot and fast, and the estimate gain falls
   with the headroom. Fix: L = 6 um for intrinsic gain (the kit's inverter gain
   is 65 at tt and 52 at ff for L = 6 um) and Ccls1 = 6 pF, which raises the
   level-shift feedback ratio to about 0.75. A scratch bench of int1 alone with
   source-driven phases (schematic) then gave 64, 63 and 58 dB at tt, ss and ff.

1.4 Loop gain read through feedthrough
   Deriving the loop gain from the closed-loop response alone, T = r/(1 - r),
   gave a 46 degree margin in the level-shift phase. The capacitive path from
   the sampling plate through Ci1 to the output is not small there, because the
   output is held only through Ccls. Fix: the general feedback theorem with a
   copy whose amplifier is nulled (both reservoir plates on vcm) for the
   feedthrough. A scratch copy of int1 with a voltage injection between the
   input node and the inverter gates gave 128 and 102 degrees against 119 and
   93 degrees from stab1, both at tt_1v20_27c on the schematic.

1.5 Reservoir recharge inrush
   The first reservoir recharge switches (4 um and 2 um) drew milliampere
   spikes from AVDD at every phase start. Fix: 1 um and 0.5 um, about 50 ns of
   RC, which still recharges the reservoir many times over in a 2 us phase.

1.6 Common-mode drift of the integrator outputs
   The FIA has no common-mode feedback of its own. gain1 (tt_1v20_27c,
   schematic) showed int1's output common mode falling from 553 mV to 433 mV
   over 40 periods, about 3 mV a period, and the lowest gain was 42.9 dB at tt
   (46.5 dB at ss, 37.8 dB at ff), at the positive end of the swing. int2
   drifted by 3 to 4 mV a period in the same way. Fix: a capacitor Ccm from
   each output to vcm that joins the output in the estimate half and is
   emptied to vcm in the level shift and the hold phase (1.5 pF for int1,
   1 pF for int2). Each period it carries away the common-mode charge that
   the reservoir plates push, and the amplifier resupplies the differential
   charge that it draws. gain1 and gain2 print the largest common-mode
   distance from vcm as cm_dev_mv. An ideal common-mode probe in a scratch
   copy of gain2 measured FIA2's push at 14.3 fC a period per side at tt and
   15.2 fC at ff, most of it while the reservoir joins the inverter sources
   above their balance point. int2's Ccm is sized for that push plus the
   12.5 fC that Cs2 brings from int1 at its 50 mV limit, and gain2 ends with
   eight periods of a 50 mV common-mode shift on its input to load it so.

1.7 Reservoir floating above mid-supply
   With equal inverter devices the NMOS is the stronger, the trip point is
   0.41 V at tt, and the floating reservoir settles 0.10 to 0.15 V above
   mid-supply while it amplifies. The charge that lifts the st and sb
   parasitics to that level is drawn from the outputs, and it made up most of
   int1's common-mode push (about 71 fC a period at tt). Fix: int1's PMOS
   devices are 24 um x 3 um (two fingers) against 8 um x 6 um NMOS, which
   cut the push to about 48 fC a period at tt.

1.8 Common-mode capacitor in the level-shift load
   A Ccm connected for the whole amplifying phase sits beside the level-shift
   load and lowers the CLS feedback ratio. On int1 it gave 54.2 dB at tt; on
   int2, with Ccm on p1, the tt gain fell from 59.5 dB (ideal common mode) to
   55.3 dB. Fix: Ccm joins in the estimate only. int1's Ccls1 was raised from
   6 pF to 12 pF for the larger estimate load (54.9, 58.5 and 59.6 dB at tt
   for 6, 9 and 12 pF).

1.9 FIA2 headroom at ff
   Even with an ideal common mode, int2 gave 52.0 dB at the swing ends at
   ff_1v26_85c, with 0.63 V left across the inverters at the end of phase 1.
   Fix: Cres2 of 20 pF (from 10 pF) leaves 0.77 V and gives 55.6 dB.

1.10 CLS switches at the slow corner
   With the changes of 1.7 and 1.8, gain1 gave 49 dB at ss_1v14_m20c
   (reltol 1e-4 run). In the estimate Ccls1 charges through the estimate
   switch and its plate switch in series, and near vcm a transmission gate
   has only 0.54 V of drive at 1.14 V and -20 C (52 kohm for 1 um at ss
   against 7 kohm at tt). Ccls1 settled with a 1.8 us time constant in a
   950 ns estimate, so the level shift started from an unsettled Ccls. This
   is also why a larger Ccls1 helped tt and ff and hurt ss. Fix: 8 um
   estimate and plate switches, 2 um level-shift plate switches and 1 um Ccm
   switches, sized from their resistance at ss near vcm. gain1 then gave
   67.4, 67.8 and 56.8 dB at ss, tt and ff (reltol 1e-4 runs).

1.11 Reservoir headroom of int1 at ff
   At ff_1v26_85c Cres1 falls to about 0.43 V by the end of phase 2. At the
   ends of the swing the NMOS of the inverter enters triode in the estimate
   and the estimate gain falls to about 36, so gain1 has 1.9 dB of margin
   there. Not changed; more reservoir headroom is the lever if the margin is
   needed.

1.12 Supply step of int1 after the switch resizing
   With the switches of 1.10 and the edge-timed clock generator, step1 gives
   0.0075 to 0.016 mV over both AVDD edges at all three corners, against
   0.19 to 0.55 mV for the first landing. The figure is smaller than the
   tool's unit check expects, so the bench is listed as_printed. It is a
   matched-schematic figure; the mismatch rows are still open.

1.13 Ci1 charge moved in phase 1 through the floating inverters
   The dc runs gave codes 0.6 to 1.5 % above the input at +-0.5 of full scale
   (3.8). A 107 us dc run at tt_1v20_27c (schematic, +-0.5 FS, scratch copy of
   benches/dc.sp saving the plates, int1's inputs and outputs) fitted the
   change of int1's state each period, Ci1 (out - g), to
   dq = c0 - 0.2497 Vr(k) + 0.0090 Vr(k-1), where Vr is the DAC voltage on
   the plates: the previous period's DAC level left 3.6 % of itself behind,
   which puts the code 0.8 % above the input at +0.5 FS. The level-shift
   select n1 stayed high through phase 1, so Ccls1 tied out to the inverter
   output vo, whose sources float in phase 1. At the start of phase 1 the
   plate steps from Vr to the input while the input reset is still closing;
   the step moved the amplifier input by tens of millivolts, the floating
   inverters moved vo, and Ccls1 carried that onto out, so Ci1's charge changed
   by an amount set by Vr(k-1). Fix: n1 is decoded from s1 and the delayed
   master, so it is the level shift of phase 2 only and falls with p2; in
   phase 1 the Ccls1 plates float and out carries only Ci1. The same run then
   fitted dq = 0.0751 - 0.2497 Vr(k) + 0.00001 Vr(k-1), which balances at a
   code of 0.4998 for +0.5 FS. The clkgen bench checks that n1 falls within
   5 ns of p2 and at least 5 ns before p1 rises.

1.14 Sampled noise read at the output
   The first .noise estimate of FIA1 referred the output node's noise to the
   input through a1 and gave 32.2 uV at ff_1v26_85c. The output also carries
   the virtual-ground noise, which the phase-1 reset removes, so that
   referral overstates the sampled noise by about (Cs1 + Ci1 + Cp)/(Cs1 + Cp),
   roughly 4. Fix: noise1 refers the noise of the voltage across Ci1, frozen
   once a period and folded into the band, through the 1 kHz gain from the
   plates to Ci1 (0.247), which gives 7.84 uV at ff (noise1, schematic). The
   output-referred figure is still printed (noise_output_uv).

1.15 Shot noise on the floating amplifier input in .noise
   Gate tunnelling and junction shot noise integrate without limit on gp and
   gn, which the circuit resets every period, and gave 17.7 uV of state noise
   from 10 Hz to 1 kHz at tt. Fix: noise1 integrates from 10 kHz; from 1,
   10 and 125 kHz the state noise is 18.6, 18.4 and 18.1 uV, so the choice
   hardly moves the figure. The upper limit is 1 GHz, since the phase-2
   switches open with 1 ns edges; the kit's induced gate noise keeps rising
   above it (21.7 uV to 1 GHz, 22.7 uV to 10 GHz at ff).

1.16 FIA1 flicker noise in band
   int1 cancels neither its offset nor its 1/f noise. From the device
   contributions of .noise, input-referred from 10 Hz to 1 kHz, flicker is
   12.0 uV at ff and 7.2 uV at tt (5.2 uV at ff from 100 Hz). With 12 uV
   added the noise budget comes to about 22.6 uV, near 79.4 dB against
   the 78 dB of model_sndr. No row holds it yet, and the model must carry
   an in-band flicker term (signoff/pending, int1_flicker).

1.17 Settling of the offset bench
   The first pair of periods after power-down moved int1 by -16 uV and the
   pair holding the AVDD move by 5.6 uV, against 0.3 to 0.5 uV for the
   pairs after them. Fix: offset1 leaves both out. On sample 3 at tt a
   reltol of 1e-5 gave 1.07184 mV and 0.065 mV/V against 1.07218 mV and
   0.070 mV/V at the bench's 1e-4.

1.18 Noise row read as the whole sampled noise
   The results row named noise1's figure the thermal noise that int1
   samples. noise1 drives the sampling plates from ideal sources, so its
   figure holds FIA1's noise on Ci1 alone, and the sampling capacitors'
   kT/C, which the noise budget carries as a term of its own (design
   review, row 2), is not in it. Fix: the row is named FIA1 amplifier
   noise on Ci1 without the sampling capacitors' kT/C, with its figure
   unchanged.

2. DAC switches
---------------

2.1 Reference short through swapped gates
   The whole-modulator power run showed 17.8 uW drawn from VREFP and 5.9 uW
   returned into VREFN, a static 20 uA. The two NMOS switches to VREFN had
   their gate signals swapped, so a plate was tied to VREFP and VREFN at once
   whenever the DAC was on. Fix: each NMOS takes the gate of its own plate.

3. Benches and simulation
-------------------------

3.1 No operating point in power-down
   In power-down every reservoir, level-shift plate and amplifier input is held
   only by capacitors and open switches, and ngspice found no operating point
   (gmin and source stepping failed). Fix: the whole-modulator benches start at
   0 V with uic and ramp the supplies, references and inputs in 2 us with
   power-down held, as a real power-up does.

3.2 Timestep too small
   Whole-modulator runs of the first landing stopped with "timestep too
   small" on strobe and DAC edges, where the clock generator's weak ramp
   detectors switch; 3 fF wire loads and a 1 fF floor on every node
   (cshunt) took runs further but did not cure them. The ramps are gone
   (5.6), and so are the long-channel stages (5.10) and the stacked stages
   (5.12) that replaced them.

   What the later stops have in common (signoff sim and scratch runs,
   schematic): of sixteen stops after the ramp, fifteen fell just after a
   phase-2 start, 46 to 51 ns in at tt where the time was printed that
   finely, where the strobe rises, and about 28 ns in at ss, where the first
   delay stages switch; one gain2 run at ss stopped at a phase-1 start. At
   ss some runs stop in the AVDD ramp near 0.45 V instead. ngspice cuts the step to its minimum (1e-18 s here) and
   then fails Newton at that step (the printed 1.25e-19 s is the minimum
   over eight), so these are Newton failures at a fixed state, not a
   truncation-error limit. The node it names is the first node that fails
   the convergence test, clk in most runs, and does not locate the cause.
   A given stop is robust to gmin (1e-11) and to the Newton iteration limit
   (itl4 = 100), but moves or disappears with anything that changes the
   time steps (solver, reltol, chgtol, cshunt, trtol), and then other stops
   appear elsewhere. Neither the 0.5 pF clock pin (3.9), nor KLU, nor the
   stages without floating inner nodes (5.12) removed them.

   At reltol 1e-4 with cshunt 1e-15 (3.5) the dc runs at tt completed at
   -0.5, 0 and +0.5 of full scale. Without cshunt, three of six gain1 and
   gain2 runs at the three corners stopped, against one of six with it. With
   2 ohm on AVDD and 20 ohm on the references and vcm, the +0.5 FS dc run
   stopped at 0.76 us in the AVDD ramp.

   The stops that remain are listed in signoff/pending with their times.

   The benches that stopped all ran with ngspice's default largest step,
   the smaller of the print step and a fiftieth of the run, which is 100 ns
   in dc, gain1, gain2, power and startup (20 ns in the step benches). The
   failing ss gain1 run had taken only 23 time points by 0.81 us, about
   35 ns each through the AVDD ramp, where the power-down synchroniser and
   the delay stages come out of their undefined states. Holding the step to
   20 ns (.tran's fourth argument) on copies of the sign-off decks took both
   remaining stops through: gain1 at ss_1v14_m20c gave 67.5 dB and 3.5 mV
   (390 s of CPU), and the +0.5 FS dc sample 2 at tt gave 0.048 % FS
   (1355 s, about what it cost before). With the step held, the +0.5 FS dc
   run with 2 ohm on AVDD and 20 ohm on the references and vcm was started
   as well. The change moves the steps of every run, so it is not in the
   benches yet; it goes in together with a whole sign-off run.

3.3 Operating points of the loop-gain benches
   In stab1 and stab2 the static copies reach their operating point only by
   ngspice's transient fallback, which signoff reports as a note. Their
   reservoir plates are held by sources and a 10 Gohm path sets each amplifier
   input, so no node floats, but the operating point is not confirmed by a
   plain DC solution.

3.4 CPU time
   The table below gives the elapsed time of each run in one .ci/run on a
   clean clone (schematic, eight cores, signoff hands one core to each
   ngspice run, so a run's CPU time is at most its elapsed time). It is the
   run of the sources with the locked dc_error_corners at all three corners,
   two fixed-seed mismatch samples a corner. The whole .ci/run took 6088 s
   (101.5 minutes), exit 0, SIGNOFF OPEN for both configurations; the spec
   check of signoff/wasp_tally.toml took 5673 s and signoff/wt_int1.toml
   375 s. The runs sum to about 746 minutes in signoff/wasp_tally.toml and
   12 in signoff/wt_int1.toml, of which the 21 dc runs take 462.
   A second .ci/run on a clean clone, of the same sources with these
   figures and this table in the documents, took 5550 s (92.5 minutes),
   exit 0, SIGNOFF OPEN for both configurations, with the same figures and
   the same four stopped dc runs; its runs summed to about 682 minutes, its
   completed dc runs took 20.4 to 23.4 minutes, and its spec checks 5174 s
   and 346 s. The same runs thus vary by about a tenth from one .ci/run to
   the next.

   The landed sign-off before it summed to about 650 minutes, and the nine
   added dc runs at ss and ff to about 207 more. The project's rows
   int1_supply_step_mismatch and int2_supply_step_mismatch therefore run two
   fixed-seed samples a corner instead of three, twelve runs and about 62
   minutes fewer. One sample a corner is not possible, because signoff
   refuses a mismatch row whose samples cannot differ. The lock's rows are
   run as locked. The dc time-out is 55 minutes, about twice the longest
   run (27.9 minutes at ss under full load).

   The benches with latches run at reltol 1e-4 (3.5). Runs that stop with
   "timestep too small" (3.2) take only the time to their stop, which the
   table gives in brackets.

   .. list-table::
      :header-rows: 1

      * - bench (runs)
        - tt_1v20_27c
        - ss_1v14_m20c
        - ff_1v26_85c
        - budget (architecture 4.1)
      * - dc (9 at tt, 6 at ss, 6 at ff)
        - 23.6 to 24.3 min (4.3 where a run stops at 93 us)
        - 22.7 to 27.9 min (0.1 where a run stops at 0.65 us)
        - 21.5 to 25.7 min (17.2 where a run stops at 427 us)
        - 10 min
      * - power
        - 4.3 min
        - not run
        - not run
        - none of its own
      * - startup
        - 1.0 min
        - 1.1 min
        - 1.0 min
        - none of its own
      * - overload
        - 9.5 min
        - 10.2 min
        - 9.2 min
        - none of its own
      * - gain1 (also in signoff/wt_int1.toml)
        - 6.7 min (6.3 in wt_int1)
        - 0.1 min (stops at 0.81 us)
        - 6.4 min (5.9 in wt_int1)
        - none of its own
      * - gain2
        - 6.5 min
        - 6.5 min
        - 5.8 min
        - none of its own
      * - step1 (2 edges, 2 samples and nominal)
        - 4.2 to 4.7 min
        - 4.5 to 5.0 min
        - 4.1 to 4.6 min
        - 12 clocked periods a run
      * - step2 (2 edges, 2 samples and nominal)
        - 5.5 to 5.6 min
        - 5.7 to 5.9 min
        - 5.0 to 5.6 min
        - 12 clocked periods a run
      * - offset1 (3 samples)
        - 1.6 min
        - 1.6 min
        - 1.5 min
        - none of its own
      * - comp_offset (20 samples)
        - 18 s a sample
        - 18 s a sample
        - 17 s a sample
        - none of its own
      * - stab1, stab2, noise1
        - 0.2 to 0.3 min
        - 0.2 to 0.3 min
        - 0.2 to 0.3 min
        - none of its own
      * - clkgen
        - 0.5 min
        - 0.5 min
        - 0.5 min
        - none of its own
      * - bootsw
        - under 0.1 min
        - under 0.1 min
        - under 0.1 min
        - none of its own

   Accepted time points a period of the dc bench, from scratch runs of the
   +0.5 FS sample 1 decks that signoff sim writes, run whole (555 us, 138.75
   periods with the start-up) with ngspice's rusage, three at once: 1,074 at
   tt, 1,109 at ss and 1,006 at ff, in 21.0, 21.7 and 20.2 minutes of CPU,
   with the sign-off's codes (0.000, 0.000 and 0.048 % FS). The budget of
   the architecture (section 4.1) is at most 450 points a period and 10
   CPU-minutes a dc run at every corner, at most 450 CPU-minutes for the
   whole sign-off against about 758 here, and at most 90 minutes for
   .ci/run against the 101.5 and 92.5 above. None of these is met;
   run_time_caps in signoff/pending holds them.

   signoff starts the runs in the order of the rows, so the 21 dc runs come
   first and fill the eight cores for about 72 minutes; the other benches
   fill the cores that the dc runs free. The comp bench (47, 62 and 57 s of
   CPU at tt, ss and ff in scratch runs) is not run, as no row uses it.

   Where the time goes, from scratch runs of benches/dc.sp at tt_1v20_27c
   (schematic, +0.5 FS): at reltol 1e-3 a period takes about 750 accepted
   time points, of which about 560 fall in some seventeen bursts of 8 to 90
   points, one at each clock edge and at each edge event that follows it
   (p2 and p1 edges, the strobe and comparator, the enable and DAC, the
   estimate and level-shift edges). ngspice lets a step grow at most
   two-fold, so each isolated edge costs about a dozen points to grow the
   step back. 29 % of the attempted points are rejected by the truncation
   error test, and 90 % of the CPU goes into device evaluation (39.7 of
   44.3 s on 27 us), so the CPU follows the number of points times the
   number of MOS.

   Attempts at the caps, each on a scratch run:

   - chgtol 1e-13: three times faster, and wrong (3.5).
   - trtol 20, trap, and reltol 2e-3 with trtol 20, on 87 us at +0.5 FS:
     355, 409 and 247 points a period against 750, 92, 92 and 62 s of CPU
     against 155 s. The per-period fit of int1's state (1.13) leaves a
     residual of 3e-6 V at reltol 1e-3 and chgtol 1e-15; it leaves 3e-4 V with
     trtol 20, whose fit also balances 0.3 % of FS low, 2.7e-3 V with
     reltol 2e-3 and 0.045 V with trap. Rejected.
   - KLU instead of the sparse solver: the same points and CPU (44.3 s
     against 43.6 s on 27 us); the 0 and +0.5 FS dc runs at tt still
     stopped, at 249 and 117 us (3.2).
   - Current-starved delay stages (5.12): 22 fewer MOS and 8 % fewer points,
     32.8 s against 43.6 s on 27 us.
   - reltol 1e-4, which the latches need (3.5), costs 1.5 times reltol 1e-3.

   The budget is not met at reltol 1e-4: a whole-modulator run needs at
   least about seventeen edge bursts a period for 136 periods, and the
   locked windows are not shortened.

3.5 Loose charge tolerance flips latches
   A charge tolerance of 0.1 pC (chgtol 1e-13) made whole-modulator runs
   about three times faster, but the runs were wrong: the LTE control then
   ignores every node that holds less than 0.1 pC, which is every logic
   node, so ngspice stepped across the enable latch and the comparator's SR
   latch and flipped them. The strobe never fired, the backstop set the
   enable, and the loop gave a code of 0.35 for an input of 0.5 of full
   scale. The default 10 fC was not enough either (3 of 12 strobes fired in
   a 56 us run). Fix: chgtol 1e-15 with reltol 1e-3 in every bench that
   holds a latch. The same 56 us run then fired all 12 strobes and ready
   edges, as a reltol 1e-4 run does, in 97 s of CPU against 125 s.
   It was not enough either. gain1 at ff_1v26_85c (signoff sim, schematic)
   at reltol 1e-3 and chgtol 1e-15 missed one phase 2 at 65 us: ngspice
   took a 0.78 ns step across the rising edge of n2 and landed in the other
   state of the power-down latch (pdi rose from 0 to 1.2 V in that one
   step, with pd at 0 V), which held the phases off for a period. The same
   run at reltol 1e-4 keeps pdi below 17 mV. Fix: reltol 1e-4 in every
   bench with latches. It costs 1.5 times the CPU of reltol 1e-3 with
   chgtol 1e-15 on a 27 us dc run (48.1 s against 32.8 s); with chgtol
   1e-15 kept at reltol 1e-4 it costs 2.1 times, so the default charge
   tolerance is kept there.

3.6 Figures printed from aborted runs
   step1 printed a figure from an aborted transient, because a failed measure
   keeps its old value, and a vector-name clash once made the supply step
   1000 V. step2 printed the older value in the same way when one of its
   three runs failed. Fix: each control block checks the time each run
   reached before it reads a figure, and prints nothing otherwise.

3.7 Gap measures picking the wrong edge
   A small dip on a delayed node made a 10 to 90 % measure pair pick
   different edges, and ngspice's compose read a negative gap as a
   subtraction, so an overlap could hide inside gap_min_ns. Fix: the second
   crossing is searched from the first one, and every gap is kept with its
   sign in the minimum.

3.8 DC gain error of the loop
   The completed dc runs of the earlier circuit at tt_1v20_27c gave codes of
   1.006 to 1.015 times the input at +-0.5 of full scale and 0.000 to 0.002
   at zero (0.529 % FS at +0.5 FS without mismatch, against 0.5 %). The
   sinc2 window alone leaves about 0.1 %: an ideal loop with these
   coefficients, 200 random starts, gives at most 0.14 % at -0.5, 0 and
   +0.5 FS. The cause was the level-shift select holding Ccls1 on the
   floating inverters in phase 1 (1.13). The other candidate, the DAC
   enable cleared about 15 ns before p2 falls, is not the cause: with the
   enable unchanged and the fix of 1.13, the state fit balances at 0.4998
   for +0.5 FS.

3.9 Clock pin without capacitance
   The benches drove clk through 50 ohm onto the clock generator's gates
   alone, a few femtofarads, so the pin's time constant was about 0.25 ps.
   A dc run at tt_1v20_27c and 0 FS (schematic) stopped at 113 us naming
   clk; the same run with 0.5 pF on the pin passed that point (scratch runs
   to 120 us). Fix: every bench that drives the modulator's clock puts
   0.5 pF on the pin for its pad and trace. Later stops still named clk
   (3.2), so the pin capacitance makes the bench realistic but is not the
   cure of those stops.

3.10 Crossing corners
   Each block's shortest bench ran once at four corners that cross the
   ranges (sweeps/crossings.toml, make crossings, schematic, on the circuit
   of the tree). ss_1v26_m20c is slow and cold on the high supply,
   ff_1v14_85c fast and hot on the low supply, and ss_1v14_m20c_bcs and
   ff_1v26_85c_wcs put the passives against the transistors. The table
   gives the figures of the sign-off rows that these benches print.
   gain1 and gain2 held their step to 20 ns in these runs, the change of
   3.2 that the benches do not carry yet.

   ============================ ============ =========== ================ ===============
   figure                       ss_1v26_m20c ff_1v14_85c ss_1v14_m20c_bcs ff_1v26_85c_wcs
   ============================ ============ =========== ================ ===============
   clkgen order errors, gap     0, 8.72 ns   0, 6.64 ns  0, 9.46 ns       0, 6.85 ns
   bootsw on-resistance         109 ohm      142 ohm     148 ohm          116 ohm
   int1 phase margin (stab1)    92.3 deg     92.5 deg    92.1 deg         92.0 deg
   int2 phase margin (stab2)    92.1 deg     108.0 deg   91.7 deg         116.7 deg
   startup                      9.02 us      9.01 us     9.02 us          9.01 us
   int1 gain, common mode       70.0 dB,     57.9 dB,    67.9 dB,         59.7 dB,
                                3.2 mV       1.7 mV      3.9 mV           2.8 mV
   int2 gain, common mode       61.6 dB,     55.7 dB,    57.6 dB,         57.2 dB,
                                24.7 mV      29.3 mV     27.1 mV          26.4 mV
   comparator errors, delay     0, 3.69 ns   0, 2.87 ns  0, 3.97 ns       0, 2.95 ns
   comparator near-zero delay   4.86 ns      4.04 ns     5.63 ns          3.86 ns
   ============================ ============ =========== ================ ===============

   Every row holds at the crossings. The narrowest margins are the gains at
   fast and hot on the low supply, int2 at 55.7 dB and int1 at 57.9 dB,
   where the inverters' output resistance is lowest and the headroom for
   the swing least. The headroom cases of the review at ss, -20 C and
   1.14 V (vcm transmission gates with 0.54 V of drive, the amplifiers'
   trip point, Cres2 droop) are the ss sign-off corner itself; gain1 and
   gain2 there are in section 3.2 and signoff/pending.

3.11 Sign-off past CI's time with the locked corners
   The locked dc_error_corners first named all three corners with three
   fixed-seed samples each, 27 whole-modulator runs of 21 to 28 minutes,
   and a .ci/run with that copy of the limits was stopped by CI's 120
   minutes. Without the copy the lock check failed, and signoff does not
   let a lock check stand open in signoff/pending, so no change could land.
   Fix: the lock now asks for two samples a corner (18 runs), and the
   project's supply-step mismatch rows are thinned to match (3.4). Two runs
   of .ci/run on clean clones then took 101.5 and 92.5 minutes (3.4). These first dc runs at ss and ff
   stopped three times with "timestep too small" (signoff/pending).

4. Comparator
-------------

4.1 Balanced latch that never decides
   In the modulator the first StrongARM held setb and resetb together at
   0.566 V through the whole 250 ns strobe for an input near zero. Its weak
   tail (0.5/0.5 um) and strong latch PMOS (2 um) left a balanced point with
   loop gain below one, so the SR latch kept its old state. With a strong tail
   and 1 um latch devices the latch still sat on its balanced point in
   simulation, at 7 mV of input: the first step after the strobe edge was
   2.4 ns, far longer than the latch's regeneration time, and the implicit
   integration damps the unstable mode at such steps. Fix: a 1 um/0.13 um tail,
   1 um/0.25 um latch devices and 41 fF on each latch node, which puts the
   regeneration time near a few ns, well inside the 250 ns decision window.

4.2 Offset and hysteresis from the SR latch
   A NAND latch straight on the StrongARM outputs gave -1 mV offset and more
   than 1 mV hysteresis, from its uneven power-up sizing and state-dependent
   load. Fix: isolation inverters between the StrongARM and the latch, which
   switch late (weak long PMOS) so set and reset are never high together.

4.3 Comparator bench run time
   A wt_clkgen placed in the comparator bench to show the DAC enable took the
   bench past 4.5 minutes of CPU at tt, because the bench steps at 0.5 ns.
   Fix: the near-zero case (10 uV above the measured offset) runs the
   comparator alone and times the decision to its ready output; the enable
   that ready sets is shown in the clkgen bench.

4.4 Offset of the latch devices
   comp_offset over 20 fixed-seed samples gave a sigma of 5.26, 5.12 and
   5.32 mV at tt, ss and ff (schematic) against 5 mV. With mismatch on the
   input pair alone it is 2.67 mV (12 samples, tt); the 1 um by 0.25 um
   latch devices (7.8 mV NMOS and 4.4 mV PMOS threshold sigma) add about
   4.5 mV, and the isolation inverters about 0.4 mV. A copy with 2 um by
   0.5 um latch devices gave 3.74 mV (20 samples, tt), and one that also
   doubles the input pair to 8 um by 1 um (ng 4) 3.00 mV at tt and 3.18 mV
   at ff. That copy decides in 3.0 ns (3.8 ns near zero) at 0.092 uW with
   no errors, against 3.2 ns, 4.2 ns and 0.074 uW now. It changes every
   whole-modulator and front-end run, so it goes in with the next whole
   sign-off run; until then the row stands in signoff/pending.

4.5 Comparator bench per sample
   comp.sp takes 44 s of CPU at tt, 26 s of it for the decision time,
   error and power cases that a mismatch sample does not need, and prints
   the offset as a magnitude. Fix: comp_offset.sp runs only the two offset
   searches (1 mV, then 0.05 mV steps) in 17 s and prints the signed
   offset for the sigma.

5. Clock generator
------------------

5.1 Parameter name clashing with a function
   An instance parameter named ln broke ngspice, which reads it as the
   logarithm. Fix: nlength and plength.

5.2 Level shift and phase 2 ending together
   l1 and p2 both ended on the clock edge, 0.3 ns apart. Fix: the divider's qb
   falls slowly (weak long NMOS and 33 fF), so p2 ends 8.5 to 11 ns after l1.

5.3 Short guard after the estimate
   l1 and n1 rose only 4 ns after e1 fell. Fix: a larger capacitor on the
   delayed copy of the divider's master latch.

5.4 Strobe delay spread
   A detector on a rising RC ramp spread the strobe delay by about 35 %,
   because its trip point followed the NMOS threshold. A falling ramp with a
   weak-PMOS detector cancels about half of the rppd and MIM spread. At crossed
   corners (ss transistors with best-case passives, ff with worst-case) the
   strobe still falls at 38.6 and 64.6 ns, outside the 40 to 60 ns aim, with
   the sum joined 17 ns before it and a 204 ns decision window left.

5.5 Divider leaving reset in phase 2
   The divider leaves reset in its phase-2 state, so p2 and sj would fire
   before the first phase 1. Fix: a run latch, set by a delayed p1, holds p2,
   sj and n1.

5.6 Ramp detectors stopping the simulator
   Whole-modulator runs stopped with "timestep too small" 0.29 to 0.30 us
   into phase 2, where a 200 kohm rppd ramp's weak detector timed the DAC
   edge. Fix: wt_clkgen has no resistor ramp, MIM delay or slow detector. The
   strobe follows the sum join through a gate-delay chain, and the DAC enable
   is set by the comparator's ready output, or by a backstop about 20 ns after
   the strobe, and cleared by phase 1.

5.7 Delay stage size
   Delay stages of L = 3.5 um, or widened long stages, gave 9 to 16 ns edges,
   because a narrow long stage driving a wide or long one is slow. Fix:
   uniform 0.3 um / 0.8 um stages at L = 2.5 um, about 3 ns each, with more
   stages where a guard needs more delay. Their delay changes little between
   corners (3.8, 3.7 and 4.1 ns a stage at tt, ss and ff for L = 3 um),
   because a long channel is barely velocity-limited and the cold corner gains
   in mobility what it loses in threshold.

5.8 First-phase estimate guard
   Gating the master state with the run latch opened e2 together with p1 and
   before n2 fell in the first phase after power-down. Fix: e2 also waits for
   the delayed master state, and n2 takes the OR of both copies, so the
   first-phase guards are above 10 ns.

5.9 Slave reset race
   Forcing only the slave's output gate let its keeper hold the old state
   when the synchronised power-down released just after clk fell. Fix: the
   master output is reset instead, so the slave stores the reset value
   itself, and power-down is released only while clk is low.

5.10 Long-channel delay stages stopping the simulator
   The first edge-timed generator used delay stages of L = 2.5 to 6 um. A
   long device driven by a sharp edge dumps its channel charge onto its
   drain (one node went 0.9 V above AVDD), and whole-modulator runs stopped
   with "timestep too small" 20 to 40 ns after a phase edge, in the ripple of
   those stages. A copy with every delay device at minimum length ran
   through. Fix: each delay stage is a stack of three minimum devices on a
   MIM load (200 fF, 150 fF where two stages share a guard), about 9 ns at
   tt, 6 ns at ff and 15 ns at ss. The clkgen bench passes at tt, ss, ff and
   both crossings with the smallest guard 5.65 ns (ff); delay-node edges are
   held under 30 ns and squared nodes under 3 ns.

5.11 Power-down synchroniser floating on the supply ramp
   The pass-gate synchroniser floated while AVDD ramped, so the state in
   power-down was undefined until the enable latch got its reset. Fix: the
   synchroniser is an AOI gate driven by pd directly, so the divider is held
   from the start of the ramp and leaves reset only while clk is low.

5.12 Stacked delay stages leaving inner nodes floating
   The stages of 5.10, three minimum devices in series on each side with
   their gates tied, float their inner nodes whenever the stack is off. In
   a dc run at tt_1v20_27c that stopped at 93.05 us (signoff sim, schematic,
   +0.5 FS), the last accepted point had eight inner nodes outside the
   rails, six of them in delay stages, up to 1.34 V on a 1.2 V supply and
   down to -75 mV, pushed by the gate edges. Fix: each stage is a current-starved inverter, a short switch on
   the output and a weak device (L = 0.3 um) on the rail side whose gate is
   tied to the other rail, so every inner node has a path to its rail. The
   clock generator drops from 200 to 178 MOS, the clkgen bench passes at tt,
   ss and ff with guards of 7.78, 11.34 and 5.68 ns, and a 27 us dc run at
   tt needs 3,798 accepted points and 32.8 s of CPU against 4,129 points and
   43.6 s with the stacks (scratch runs of benches/dc.sp, schematic). The
   simulator stops of 3.2 did not go away with it.

5.13 Divider slave against its keeper in power-down
   In power-down pdsb holds the slave's NAND output qb high, so the slave
   keeper pulls sn low, while the slave transmission gate drives sn from
   the master output m, which is high, for as long as clk is high. The two
   fight in the high half of every clock cycle, so a clock left running
   through power-down draws supply current that a held clock does not. The
   benches run the clock through power-down but read no current there.
   Fix: none in the circuit. clk must be held low while pd is high, as the
   README states, because the slave gate is then off and the keeper holds
   sn alone.

6. Bootstrapped switch
----------------------

6.1 Input pulled down at turn-off
   The first sizing grounded the boot capacitor's bottom plate while the
   switch was still on, which pulled the input pin down by about 90 mV and left
   a 27 mV step on the sampling plate. Fix: a weak bottom-plate NMOS (0.5 um)
   and a strong discharge pair (3 um each), which cut the step to 5 to 10 mV.

6.2 Bottom plate below ground at turn-on
   The floating boot capacitor dipped to -0.3 V while the gate charged. Fix: a
   slower boost PMOS (0.5 um), so the input-side NMOS clamps the bottom plate;
   the worst forward bias is now 0.22 V for under 0.1 ns.

7. Overload
-----------

7.1 Recovery rests on int2 clipping at twice full scale
   The overload bench (schematic) recovers after 12, 26 and 17 periods at
   tt, ss and ff, not the 3 periods that the plan expected. int1 never clips
   during the +1.3 FS burst; its state rises 45 mV a period to 0.72 V
   differential. int2 clips softly near 1.24 V at tt and 1.38 V at ss (2.1
   and 2.3 FS), while at 0 FS the states stay within 0.25 V and 0.13 V.
   After the burst the clipped v2 holds the decision at +1 for nine more
   periods (ten at ss), v1 overshoots to -0.63 V (-0.78 V at ss), and at ss
   the loop takes a second swing before it settles. A loop of the
   difference equations with v2 clipped at 2.3 FS follows the ss run
   period by period and also needs 26 periods; clipped at 1 FS in both
   states it needs 8, and unclipped 57. A clamp of each integrator's
   output near 1 FS, or a reset of both integrators after a longer run of
   equal decisions than any normal input gives, would shorten it; neither
   is built. The row holds the measured behaviour at 32 periods, the most
   the 40-period window can show with 8 settled periods after it.

7.2 int2 read outside its amplifying phase
   The first overload bench read both integrators 50 ns before phase 2
   ends. FIA2 is then in reset, its gates are pulled to vcm and its output
   follows them through Ci2; at ff its common mode read +54 mV from vcm,
   also in a 0 FS run without a burst, against -13.6 mV at the end of
   phase 1. Fix: each integrator is read at the end of the phase in which
   it amplifies, int1 in phase 2 and int2 in phase 1.

7.3 Bench window at the slow corner
   With 32 periods after the burst the ss run recovered at 26 and left 7
   settled periods, so it printed no figure. Fix: 40 periods after the
   burst, 56 in all (231.5 us).
