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

3.2 Timestep too small on nodes with almost no capacitance
   Whole-modulator runs of the first landing stopped with "timestep too
   small" on strobe and DAC edges, where the clock generator's weak ramp
   detectors switch. ngspice named whichever driven node converged worst
   (avdd, refp, clk, pd), so the node it names is only a hint. 3 fF wire
   loads and a 1 fF floor on every node (cshunt) took runs further but did
   not cure them. The ramps are gone (5.6) and so are the long-channel stages
   that replaced them (5.10). With the stacked delay stages, 60 us runs at
   tt and ff all completed (eight of eight), while ss still stops in three
   of four cases, either during the AVDD ramp near 0.45 V or 50 to 70 ns
   after a phase edge. In the sign-off run at the settings of 3.5, three of
   twelve dc runs at tt stopped on a clock edge (128, 453 and 465 us), as did
   gain1 at ff (132 us) and gain2 at ss (63 us). With 2 ohm on AVDD and 20
   ohm on the references and vcm the runs stopped earlier still, so the
   benches take them straight from their sources for now. These stops are
   not mended.

3.3 Operating points of the loop-gain benches
   In stab1 and stab2 the static copies reach their operating point only by
   ngspice's transient fallback, which signoff reports as a note. Their
   reservoir plates are held by sources and a 10 Gohm path sets each amplifier
   input, so no node floats, but the operating point is not confirmed by a
   plain DC solution.

3.4 CPU time
   The table below gives the elapsed time of each run in one whole sign-off
   run of signoff/wasp_tally.toml (schematic, .ci/run on a clean clone, eight
   cores, one ngspice thread a run, up to ten runs at once, so a run's CPU
   time is at most its elapsed time). The whole .ci/run took 2752 s, of which
   the spec check of wasp_tally took 2408 s and wt_int1 310 s. The
   dc_error_corners samples run at tt only.

   .. list-table::
      :header-rows: 1

      * - bench
        - tt_1v20_27c
        - ss_1v14_m20c
        - ff_1v26_85c
        - limit
      * - dc (each of 12 runs)
        - 15.9 to 20.2 min (4.6 min where a run stops at 128 us)
        - not run
        - not run
        - 3 min
      * - power
        - 3.3 min
        - not run
        - not run
        - 3 min
      * - startup
        - 0.8 min
        - 0.8 min
        - 0.7 min
        - 3 min
      * - gain1
        - 5.9 min
        - 5.9 min
        - 3.2 min (stops at 132 us)
        - 2 min
      * - gain2
        - 5.5 min
        - 1.4 min (stops at 63 us)
        - 4.6 min
        - 2 min
      * - step1 (each edge)
        - 4.9 min
        - 5.0 min
        - 3.0 min
        - 2 min
      * - step2 (each edge)
        - 5.9 min
        - 6.1 min
        - 5.6 min
        - 2 min
      * - stab1, stab2
        - 0.2 min
        - 0.2 min
        - 0.2 min
        - 2 min
      * - clkgen
        - 0.5 min
        - 0.5 min
        - 0.5 min
        - 2 min
      * - bootsw
        - under 0.1 min
        - under 0.1 min
        - under 0.1 min
        - 2 min

   The comp bench took 47, 62 and 57 s of CPU at tt, ss and ff in scratch
   runs of the same netlist. A whole-modulator run needs about 800 accepted
   time points a period at reltol 1e-3 and chgtol 1e-15, most of them at the
   phase edges, and about 1.5 ms of CPU per Newton iteration for its 330 MOS.
   The caps of 3 and 2 minutes are not met; the faster settings of 3.5 are
   wrong, and the locked windows are not shortened.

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
   The completed dc runs at tt_1v20_27c give codes of 1.006 to 1.015 times the
   input at +-0.5 of full scale and 0.000 to 0.002 at zero (0.529 % FS at
   +0.5 FS without mismatch, against 0.5 %), so the loop has a gain error of
   about 1 % with little offset. The sinc2 window alone leaves about 0.1 %.
   The cause is not found yet. A candidate is the DAC enable, which is
   cleared by the divider at the clock edge, about 15 ns before phase 2
   ends, so the Cs1 plates float for that time while int1 still amplifies.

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

