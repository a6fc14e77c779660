#!/usr/bin/env python3
# ------------------------------------------------------------------
# overload.py  loop recovery after an overload burst
# ------------------------------------------------------------------
"""Reads waves.txt (time, phase1, phase2, v1, v2, cm1, cm2) from the run folder.

Each integrator is read 50 ns before the end of the phase in which it
amplifies, int2 in phase 1 and int1 in phase 2 of the same period. Outside
that phase the gate reset shifts the output node, which nothing reads then.
The loop has recovered after r periods when both differential states stay
within STATE_LIMIT from the end of the r-th period after the burst to the
end of the run.
"""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from meas.waves import (MeasurementError, environment_float, falling_edges,  # noqa: E402
                        read_wrdata, require_columns)

BURST_PERIODS = 16
AFTER_PERIODS = 40
PERIOD = 4e-6
SAMPLE_AHEAD = 50e-9

# An ideal loop at 0 FS keeps v1 within 0.25 V and v2 within 0.13 V, and the
# gain rows hold over 0.3 V, so a state beyond 0.3 V is still overloaded.
STATE_LIMIT = 0.3

# The common mode is judged over at least this many recovered periods.
SETTLED_PERIODS = 8

COLUMNS = ("phase1", "phase2", "v1", "v2", "cm1", "cm2")


def period_samples(path, vdd):
    """States at the end of the last burst period and of each period after it."""
    waves = read_wrdata(path)
    require_columns(waves, COLUMNS, path)
    time = waves["time"]
    ends = falling_edges(time, waves["phase2"], vdd)
    needed = BURST_PERIODS + AFTER_PERIODS
    if len(ends) < needed:
        raise MeasurementError(f"{len(ends)} periods simulated, {needed} needed")
    ends = ends[BURST_PERIODS - 1:needed]

    # phase 1 of the same period ends about half a period before phase 2
    phase1_ends = falling_edges(time, waves["phase1"], vdd)
    index = np.searchsorted(phase1_ends, ends) - 1
    if np.any(index < 0):
        raise MeasurementError("a period has no phase 1 before its phase 2")
    phase1_ends = phase1_ends[index]
    lead = ends - phase1_ends
    if np.any((lead < 0.25 * PERIOD) | (lead > 0.75 * PERIOD)):
        raise MeasurementError("phase 1 does not end half a period before phase 2")

    int1_at = ends - SAMPLE_AHEAD
    int2_at = phase1_ends - SAMPLE_AHEAD
    return {"v1": np.interp(int1_at, time, waves["v1"]),
            "cm1": np.interp(int1_at, time, waves["cm1"]),
            "v2": np.interp(int2_at, time, waves["v2"]),
            "cm2": np.interp(int2_at, time, waves["cm2"])}


def recovery_periods(v1, v2, limit=STATE_LIMIT):
    """Periods after the burst until both states stay within the limit to the end."""
    outside = np.nonzero((np.abs(v1) > limit) | (np.abs(v2) > limit))[0]
    periods = 0 if len(outside) == 0 else int(outside[-1]) + 1
    if periods > len(v1) - SETTLED_PERIODS:
        raise MeasurementError(
            f"states not back within {limit} V for the last {SETTLED_PERIODS} periods")
    return periods


def common_mode_deviation(cm1, cm2, start):
    """Largest common-mode distance from vcm of either integrator from period `start` on."""
    return float(max(np.max(np.abs(cm1[start:])), np.max(np.abs(cm2[start:]))))


def main():
    try:
        run_folder = os.environ.get("SIGNOFF_DIR", ".")
        vdd = environment_float("SIGNOFF_VDD")
        samples = period_samples(os.path.join(run_folder, "waves.txt"), vdd)
        periods = recovery_periods(samples["v1"], samples["v2"])
        deviation = common_mode_deviation(samples["cm1"], samples["cm2"], periods)
    except MeasurementError as error:
        print(f"overload: {error}", file=sys.stderr)
        return 1
    print(f"recovery_periods = {periods}")
    print(f"cm_dev_mv = {1e3 * deviation:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
