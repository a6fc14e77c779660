# WASP-TALLY

WASP-TALLY is a monitor converter for the digital diagnostics block of an optical transceiver
on IHP SG13G2. It is a second-order, single-bit, discrete-time delta-sigma modulator that
digitises receive-power, laser-bias and temperature sense voltages over a 1 kHz band. The
input is differential, 1.2 V peak-to-peak full scale around 0.6 V, on a 1.14 to 1.26 V supply
from -20 to 85 C. A 500 kHz clock is divided by two, so the modulator samples at 250 kHz
(OSR 125) and delivers a 250 kS/s bitstream. Hold clk low while pd is high, since with the
clock running the divider's slave latch draws current against its keeper in power-down. A
sinc3 decimator to 16-bit words at 5 kS/s is planned and not built yet.

Both integrators are floating inverter amplifiers (FIA) with correlated level shifting (CLS).
Each amplifies from a reservoir capacitor that is disconnected from AVDD while it amplifies,
and each amplification is split into an estimate half and a level-shift half, in which the
CLS capacitor returns the amplifier output near VCM and multiplies its gain.

## Block diagram

```
            +--------------------------- wt_clkgen (divider, phases, CLS sub-phases, pd) ---------+
            |                                   |                                               |
 vinp/vinn -+-> wt_bootsw --> Cs1 --> wt_int1 --+--> v1 --> wt_int2 --> v2                      |
            |                  ^      a1 = 1/4  |          a2 = 1/2     |                       |
            |                  |                |                      |                       |
            |              wt_refsw <--- d ---+ |                      |                       |
            |            (VREFP/VREFN)        | |                      |                       |
            +--------> wt_ffsum: Cx : Cv1 : Cv2 = 1 : 4 : 8 (passive sum) --> wt_comp --> d (bitstream)
```

The comparator's ready output sets the DAC enable in wt_clkgen, so every edge of a period follows
a clock edge, a gate delay or the comparator's decision.

## Results

The figures below come from the benches named, on the schematic with estimated wire loads (no
block is drawn yet). Rows that are not met stand in `signoff/pending` with their reasons;
`doc/design_notes.rst` records the design failures.

Unless a row says otherwise, the figures come from one sign-off run (`signoff run`, schematic).

| figure | value | specification | bench, corner, view |
|---|---|---|---|
| DC code error at -0.5, 0, +0.5 FS | 0.000 % FS at all three (codes -0.5, 0, +0.5) | at most 0.5 % FS | dc, tt, schematic |
| DC code error, two mismatch samples at each corner | 0.000 to 0.048 % FS in 14 of 18 runs (5 of 6 at tt, 4 of 6 at ss, 5 of 6 at ff); four runs stop with "timestep too small": at tt the +0.5 FS sample 2 at 93 us, at ss the 0 FS sample 1 at 0.65 us and the -0.5 FS sample 2 at 465 us, at ff the 0 FS sample 2 at 427 us | at most 1 % FS | dc, all three corners with fixed-seed mismatch, schematic |
| analog power | 7.17 uW (7.08 uW from AVDD), with 2 ohm on AVDD and 20 ohm on the references and vcm | at most 20 uW | power, tt, schematic |
| int1 lowest gain over 0.6 Vpp | 67.8 dB (58.2 at ff; the ss run stops in the AVDD ramp at 0.81 us) | at least 55 dB | gain1, all three corners, schematic |
| int2 lowest gain over 0.6 Vpp | 59.9 dB (56.4 worst, ss) | at least 55 dB | gain2, all three corners, schematic |
| int1 output common mode, largest distance from vcm | 3.6 mV (4.0 at ff; the ss run stops) | at most 50 mV | gain1, schematic |
| int2 output common mode, largest distance from vcm | 26.0 mV (27.6 worst, ff) | at most 50 mV | gain2, all three corners, schematic |
| int1 output change, 100 mV AVDD step | 0.016 mV worst of both edges at all three corners | at most 1 mV | step1, schematic |
| int2 output change, 100 mV AVDD step | 0.15 mV worst (ss, rising) | at most 1 mV | step2, all three corners, both edges, schematic |
| int1 phase margin | 92.5 deg (91.9 worst, ss) | at least 60 deg | stab1, all three corners, schematic |
| int2 phase margin | 92.9 deg (91.4 worst, ss) | at least 60 deg | stab2, all three corners, schematic |
| start-up to settled phases and reservoirs | 9.01 us (9.02 worst, ss) | at most 20 us | startup, all three corners, schematic |
| clock phase-order errors | 0 at all three corners | 0 | clkgen, schematic |
| smallest guard between edges | 7.78 ns (5.68 at ff) | at least 5 ns | clkgen, all three corners, schematic |
| strobe after the sum join, DAC enable after the strobe | 15.1 ns and 3.7 ns (10.9 and 2.9 ns at ff, 22.4 and 5.5 ns at ss) | settled sum, ready before the backstop | clkgen, all three corners, schematic |
| clock generator power | 1.72 uW (2.19 at ff) | at most 4 uW | clkgen, all three corners, schematic |
| bootstrapped switch on-resistance | 120 ohm (144 worst, ss) | under 300 ohm | bootsw, all three corners, schematic |
| int1 output change, 100 mV AVDD step, two mismatch samples | 0.0199 mV worst of both edges at all three corners (ss, falling edge, sample 2) | at most 1 mV (project row) | step1, fixed-seed mismatch, schematic |
| int2 output change, 100 mV AVDD step, two mismatch samples | 0.501 mV worst (ss, rising edge, sample 1); 0.050 at tt, 0.124 at ff | at most 1 mV (project row) | step2, fixed-seed mismatch, schematic |
| int1 clocked input-referred offset, sigma of three samples | 0.61 mV (0.62 at ss and ff) | at most 1.2 mV (project row) | offset1, fixed-seed mismatch, schematic |
| int1 offset change with AVDD, worst of three samples | 0.100 mV/V (0.442 at ss, 0.049 at ff) | at most 3 mV/V (project row) | offset1, fixed-seed mismatch, schematic |
| FIA1 amplifier noise on Ci1, in band, input-referred, without the sampling capacitors' kT/C | 7.84 uV, an estimate from .noise | at most 9 uV (project row) | noise1, ff, schematic |
| comparator offset sigma, 20 samples | 5.26 mV (5.12 at ss, 5.32 at ff), not met | under 5 mV (project row) | comp_offset, fixed-seed mismatch, schematic |
| comparator offset without mismatch, decision time 10 uV past the offset, power | 0.02 mV, 4.2 ns, 0.07 uW | at most 0.5 uW | comp, tt, scratch run, schematic |
| periods to recover from a 16-period burst at +1.3 FS | 12 (26 at ss, 17 at ff) | at most 32 (project row) | overload, all three corners, schematic |
| integrator common mode after that recovery | 13.6 mV (13.7 worst, ff) | at most 50 mV (project row) | overload, all three corners, schematic |

## Use

The main job runs the whole modulator at typical and prints its DC code error. It makes nine
runs, at -0.5, 0 and +0.5 FS without mismatch and with two fixed-seed mismatch samples, each of
21 to 25 minutes of CPU:

    make dc

The tests run the measurement scripts' unit tests and `signoff run` on every configuration in
`signoff/`:

    make test

`signoff` is a required tool: it is the project's sign-off, and only a last line of
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending
list. The tests also need ngspice with the IHP SG13G2 kit under `$PDK_ROOT`, GNU make, and
Python 3 with numpy, scipy and pytest, which `.ci/run` installs.

## Files

The table lists where each part lives.

| path | contents |
|---|---|
| `analog/` | one hand-written subcircuit a block; `wt_frontend` and `wt_modulator` are the top levels, included by benches |
| `benches/` | plain ngspice benches; `patterns.py` writes the input sequences in `benches/gen/` |
| `meas/` | measurement scripts (sinc2 code) and their tests |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `sweeps/` | the crossing corners, run outside CI by `make crossings` (design notes 3.10) |
| `tests/faults/` | planted faults, each a patch that signoff applies to a copy |
| `doc/` | design review table and design notes |
