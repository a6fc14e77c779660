#!/usr/bin/env python3
# ------------------------------------------------------------------
# dc_code.py  DC code and its error from a modulator run
# ------------------------------------------------------------------
"""Reads bits.txt (time, dbit, phase2) from the run folder and prints the sinc2 code.

The bit of each period is taken 50 ns before phase 2 ends, while the
comparator latch still holds the decision that drove that period's DAC.
"""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from meas.sinc import error_pct_fs, sinc2_code  # noqa: E402
from meas.waves import (MeasurementError, environment_float, falling_edges,  # noqa: E402
                        read_wrdata, require_columns, sample_logic)

WINDOW = 128
SETTLE_PERIODS = 8
SAMPLE_AHEAD = 50e-9


def bits_of_run(path, vdd):
    waves = read_wrdata(path)
    require_columns(waves, ("dbit", "phase2"), path)
    ends = falling_edges(waves["time"], waves["phase2"], vdd)
    if len(ends) < WINDOW + SETTLE_PERIODS:
        raise MeasurementError(
            f"{len(ends)} periods simulated, {WINDOW + SETTLE_PERIODS} needed")
    return sample_logic(waves["time"], waves["dbit"], ends - SAMPLE_AHEAD, vdd)


def main():
    try:
        run_folder = os.environ.get("SIGNOFF_DIR", ".")
        vin_fs = environment_float("SIGNOFF_VIN_FS")
        vdd = environment_float("SIGNOFF_VDD")
        bits = bits_of_run(os.path.join(run_folder, "bits.txt"), vdd)
        code = sinc2_code(bits, WINDOW)
    except MeasurementError as error:
        print(f"dc_code: {error}", file=sys.stderr)
        return 1
    print(f"code_fs = {code:.6f}")
    print(f"error_pct_fs = {error_pct_fs(code, vin_fs):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
