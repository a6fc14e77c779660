# WASP-TALLY

WASP-TALLY is a monitor converter for the digital diagnostics block of an optical transceiver
on IHP SG13G2. It is a second-order, single-bit, discrete-time delta-sigma modulator that
digitises receive-power, laser-bias and temperature sense voltages over a 1 kHz band. The
input is differential, 1.2 V peak-to-peak full scale around 0.6 V, on a 1.14 to 1.26 V supply
from -20 to 85 C. A 500 kHz clock is divided by two, so the modulator samples at 250 kHz
(OSR 125) and delivers a 250 kS/s bitstream. A sinc3 decimator to 16-bit words at 5 kS/s is
planned and not built yet.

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
| DC code error at -0.5, 0, +0.5 FS | 0.529 % FS at +0.5 FS; the -0.5 and 0 FS runs stop with ngspice "timestep too small" at 465 and 128 us | at most 0.5 % FS | dc, tt, schematic |
| DC code error, three mismatch samples | 0.29 to 0.58 % FS in eight runs; one 0 FS run stops at 453 us | at most 1 % FS | dc, tt with fixed-seed mismatch, schematic |
| analog power | 6.98 uW (6.89 uW from AVDD) | at most 20 uW | power, tt, schematic |
| int1 lowest gain over 0.6 Vpp | 67.2 dB (67.4 at ss; the ff run stops, 56.8 dB from a reltol 1e-4 run) | at least 55 dB | gain1, all three corners, schematic |
| int2 lowest gain over 0.6 Vpp | 59.9 dB (56.5 at ff; the ss run stops, 56.4 dB from a reltol 1e-4 run of the earlier clock generator) | at least 55 dB | gain2, all three corners, schematic |
| int1 output common mode, largest distance from vcm | 21.4 mV (17.6 at ss; the ff run stops) | at most 50 mV | gain1, schematic |
| int2 output common mode, largest distance from vcm | 25.6 mV (26.3 at ff; the ss run stops) | at most 50 mV | gain2, schematic |
| int1 output change, 100 mV AVDD step | 0.016 mV worst of both edges at all three corners | at most 1 mV | step1, schematic |
| int2 output change, 100 mV AVDD step | 0.24 mV worst (tt, rising) | at most 1 mV | step2, all three corners, both edges, schematic |
| int1 phase margin | 92.5 deg (91.9 worst, ss) | at least 60 deg | stab1, all three corners, schematic |
| int2 phase margin | 92.9 deg (91.4 worst, ss) | at least 60 deg | stab2, all three corners, schematic |
| start-up to settled phases and reservoirs | 9.01 us (9.02 worst, ss) | at most 20 us | startup, all three corners, schematic |
| clock phase-order errors | 0 at all three corners (0 at both crossings, scratch runs) | 0 | clkgen, schematic |
| smallest guard between edges | 8.49 ns (5.65 at ff) | at least 5 ns | clkgen, all three corners, schematic |
| strobe after the sum join, DAC enable after the strobe | 17.7 ns, 3.7 ns (28.2 and 5.5 ns at ss) | settled sum, ready before the backstop | clkgen, tt, scratch run, schematic |
| clock generator power | 1.73 uW (2.13 at ff) | at most 4 uW | clkgen, scratch runs, schematic |
| bootstrapped switch on-resistance | 120 ohm (144 worst, ss) | under 300 ohm | bootsw, all three corners, schematic |
| comparator offset without mismatch, decision time 10 uV past the offset, power | 0.02 mV, 4.2 ns, 0.07 uW | offset sigma under 5 mV (not yet run over mismatch), at most 0.5 uW | comp, tt, scratch run, schematic |

## Use

The main job runs the whole modulator at typical and prints its DC code error. Each of its
three runs takes about 20 minutes of CPU:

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
| `tests/faults/` | planted faults, each a patch that signoff applies to a copy |
| `doc/` | design review table and design notes |
