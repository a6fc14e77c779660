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

## Results

The figures below come from the benches named, at tt_1v20_27c on the schematic with
estimated wire loads (no block is drawn yet). Rows that are not met stand in
`signoff/pending` with their reasons; `doc/design_notes.rst` records the design failures.

Each figure names its bench; all are schematic, tt_1v20_27c unless the row says otherwise.

| figure | value | specification | bench, corner, view |
|---|---|---|---|
| DC code error at -0.5, 0, +0.5 FS | 1.35 % FS at -0.5 FS; the 0 and +0.5 FS runs stop before 136 periods | at most 0.5 % FS | dc, tt, schematic |
| analog power | not measured: run stops at 73 us | at most 20 uW | power, tt, schematic |
| int1 lowest gain over 0.6 Vpp | 42.9 dB (46.5 at ss, 37.8 at ff) | at least 55 dB | gain1, all three corners, schematic |
| int2 lowest gain over 0.6 Vpp | 48.9 dB (59.7 at ss, 42.5 at ff) | at least 55 dB | gain2, all three corners, schematic |
| int1 output change, 100 mV AVDD step | 0.26 mV up, 0.28 mV down (0.55 worst, ss) | at most 1 mV | step1, all three corners, both edges, schematic |
| int2 output change, 100 mV AVDD step | 0.14 mV up, 0.16 mV down (ss falling: run stops) | at most 1 mV | step2, all three corners, both edges, schematic |
| int1 phase margin | 93.4 deg (92.4 worst, ss) | at least 60 deg | stab1, all three corners, schematic |
| int2 phase margin | 92.9 deg (91.7 worst, ss) | at least 60 deg | stab2, all three corners, schematic |
| start-up to settled phases and reservoirs | 11.0 us (ss 11.0; ff run stops) | at most 20 us | startup, all three corners, schematic |
| clock phase-order errors | 0 (0 at ss and ff) | 0 | clkgen, all three corners, schematic |
| smallest non-overlap gap | 7.95 ns (7.0 at ff) | at least 5 ns | clkgen, all three corners, schematic |
| DAC edge after phase 2 starts | 295 ns | 200 to 500 ns | clkgen, tt, schematic |
| clock generator power | 1.86 uW | at most 4 uW | clkgen, tt, schematic |
| bootstrapped switch on-resistance | 120 ohm (144 worst, ss) | under 300 ohm | bootsw, all three corners, schematic |
| comparator offset without mismatch, decision time at 1 mV, power | 0.02 mV, 3.1 ns, 0.07 uW | offset sigma under 5 mV (not yet run over mismatch), at most 0.5 uW | comp, tt, schematic |

## Use

The main job runs the whole modulator at typical and prints its DC code error:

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
