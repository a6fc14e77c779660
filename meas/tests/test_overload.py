# ------------------------------------------------------------------
# test_overload.py  recovery count and common mode after a burst
# ------------------------------------------------------------------
import os
import subprocess
import sys

import numpy as np
import pytest

from meas.overload import (AFTER_PERIODS, BURST_PERIODS, common_mode_deviation,
                           period_samples, recovery_periods)
from meas.waves import MeasurementError

SCRIPT = os.path.join(os.path.dirname(os.path.dirname(__file__)), "overload.py")
START = 7e-6
PERIOD = 4e-6
VDD = 1.2
PERIODS = BURST_PERIODS + AFTER_PERIODS
RESET_SHIFT = 0.4


def decay(outside_periods, peak=0.9, inside=0.1, sign=1.0):
    """A state per period: burst level, then `outside_periods` periods above 0.3 V, then inside."""
    values = np.full(PERIODS, inside)
    values[:BURST_PERIODS] = peak
    values[BURST_PERIODS:BURST_PERIODS + outside_periods] = np.linspace(peak, 0.35, outside_periods)
    return sign * values


def write_run(path, v1, v2, cm1=None, cm2=None, periods=PERIODS):
    """Synthetic run: int2 moves in phase 1 and int1 in phase 2.

    int2's output is shifted in phase 2, as the gate reset shifts it, so a
    read at the wrong phase end gives wrong values.
    """
    cm1 = np.zeros(PERIODS) if cm1 is None else cm1
    cm2 = np.zeros(PERIODS) if cm2 is None else cm2
    values = (0.0, 0.0, 0.0, 0.0)
    rows = [(0.0, 0.0, 0.0, *values)]
    for period in range(periods):
        start = START + period * PERIOD
        rows.append((start, 0.0, 0.0, *values))
        rows.append((start + 0.001e-6, VDD, 0.0, *values))
        rows.append((start + 0.5e-6, VDD, 0.0, *values))
        values = (values[0], v2[period], values[2], cm2[period])
        rows.append((start + 0.501e-6, VDD, 0.0, *values))
        rows.append((start + 1.999e-6, VDD, 0.0, *values))
        rows.append((start + 2.0e-6, 0.0, 0.0, *values))
        rows.append((start + 2.001e-6, 0.0, VDD, *values))
        rows.append((start + 2.5e-6, 0.0, VDD, *values))
        values = (v1[period], v2[period] + RESET_SHIFT, cm1[period], cm2[period] + RESET_SHIFT)
        rows.append((start + 2.501e-6, 0.0, VDD, *values))
        rows.append((start + 3.999e-6, 0.0, VDD, *values))
    rows.append((START + periods * PERIOD, 0.0, 0.0, *values))
    with open(path, "w") as handle:
        handle.write("time phase1 phase2 v1 v2 cm1 cm2\n")
        for row in rows:
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def samples_of(tmp_path, v1, v2, cm1=None, cm2=None, periods=PERIODS):
    write_run(tmp_path / "waves.txt", v1, v2, cm1, cm2, periods)
    return period_samples(str(tmp_path / "waves.txt"), VDD)


def test_samples_start_with_the_last_burst_period(tmp_path):
    v1 = np.arange(PERIODS) * 1e-3
    samples = samples_of(tmp_path, v1, -v1)
    assert len(samples["v1"]) == AFTER_PERIODS + 1
    assert samples["v1"][0] == pytest.approx((BURST_PERIODS - 1) * 1e-3)
    assert samples["v2"][-1] == pytest.approx(-(PERIODS - 1) * 1e-3)


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_recovery_counts_the_periods_outside(tmp_path, sign):
    samples = samples_of(tmp_path, decay(5, sign=sign), decay(2, sign=-sign))
    assert recovery_periods(samples["v1"], samples["v2"]) == 6


def test_later_state_sets_the_recovery_in_either_order(tmp_path):
    samples = samples_of(tmp_path, decay(3), decay(9))
    assert recovery_periods(samples["v1"], samples["v2"]) == 10
    assert recovery_periods(samples["v2"], samples["v1"]) == 10


def test_a_state_leaving_again_counts(tmp_path):
    v1 = decay(2)
    v1[BURST_PERIODS + 12] = 0.31
    samples = samples_of(tmp_path, v1, decay(1))
    assert recovery_periods(samples["v1"], samples["v2"]) == 14


def test_no_recovery_fails(tmp_path):
    samples = samples_of(tmp_path, decay(AFTER_PERIODS - 4), decay(1))
    with pytest.raises(MeasurementError):
        recovery_periods(samples["v1"], samples["v2"])


def test_common_mode_counts_only_recovered_periods_and_both_integrators(tmp_path):
    cm1 = np.full(PERIODS, 0.004)
    cm2 = np.full(PERIODS, -0.012)
    cm1[BURST_PERIODS + 2] = 0.2
    cm2[PERIODS - 3] = -0.031
    samples = samples_of(tmp_path, decay(5), decay(5), cm1, cm2)
    periods = recovery_periods(samples["v1"], samples["v2"])
    assert common_mode_deviation(samples["cm1"], samples["cm2"], periods) == pytest.approx(0.031)
    assert common_mode_deviation(samples["cm2"], samples["cm1"], periods) == pytest.approx(0.031)
    assert common_mode_deviation(samples["cm1"], samples["cm2"], 0) == pytest.approx(0.2)


def test_short_missing_or_garbled_run_fails(tmp_path):
    with pytest.raises(MeasurementError):
        samples_of(tmp_path, decay(5), decay(5), periods=PERIODS - 1)
    with pytest.raises(MeasurementError):
        period_samples(str(tmp_path / "absent.txt"), VDD)
    (tmp_path / "waves.txt").write_text("time phase1 phase2 v1 v2 cm1 cm2\n0 0 0 0 0 0 0\n1e-6 0 x 0 0 0 0\n")
    with pytest.raises(MeasurementError):
        period_samples(str(tmp_path / "waves.txt"), VDD)
    (tmp_path / "waves.txt").write_text("time phase2 v1 v2 cm1 cm2\n0 0 0 0 0 0\n1e-6 0 0 0 0 0\n")
    with pytest.raises(MeasurementError):
        period_samples(str(tmp_path / "waves.txt"), VDD)


def test_script_prints_figures_and_fails_without_input(tmp_path):
    cm2 = np.full(PERIODS, -0.0123)
    write_run(tmp_path / "waves.txt", decay(4), decay(7), None, cm2)
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD=str(VDD))
    result = subprocess.run([sys.executable, SCRIPT], env=environment,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert int(figures["recovery_periods"]) == 8
    assert float(figures["cm_dev_mv"]) == pytest.approx(12.3)
    environment.pop("SIGNOFF_VDD")
    result = subprocess.run([sys.executable, SCRIPT], env=environment,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stdout == ""
