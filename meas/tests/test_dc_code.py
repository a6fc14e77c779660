# ------------------------------------------------------------------
# test_dc_code.py  bitstream sampling from a wrdata file
# ------------------------------------------------------------------
import os
import subprocess
import sys

import numpy as np
import pytest

from meas.dc_code import bits_of_run
from meas.waves import MeasurementError

SCRIPT = os.path.join(os.path.dirname(os.path.dirname(__file__)), "dc_code.py")
PERIOD = 4e-6
VDD = 1.2


def write_run(path, bits, dbit_level=None):
    """Synthetic run: phase2 high in the second half of each period, dbit settling at 2.3 us."""
    previous = 0.0
    with open(path, "w") as handle:
        handle.write("time dbit phase2\n")
        for period, bit in enumerate(bits):
            start = period * PERIOD
            level = (VDD if bit > 0 else 0.0) if dbit_level is None else dbit_level
            for offset, dbit, phase2 in [(0.0, previous, 0.0), (2.0e-6, previous, 0.0),
                                         (2.001e-6, previous, VDD), (2.3e-6, previous, VDD),
                                         (2.301e-6, level, VDD), (3.999e-6, level, VDD)]:
                handle.write(f"{start + offset:.9e} {dbit:.4f} {phase2:.4f}\n")
            previous = level


def pattern(count):
    return np.array([1 if (k * 7) % 3 else -1 for k in range(count)])


def test_bits_come_back_in_order(tmp_path):
    bits = pattern(140)
    write_run(tmp_path / "bits.txt", bits)
    sampled = bits_of_run(str(tmp_path / "bits.txt"), VDD)
    assert np.array_equal(sampled, bits[:len(sampled)])
    assert len(sampled) >= 136


def test_inverted_stream_gives_inverted_bits(tmp_path):
    bits = pattern(140)
    write_run(tmp_path / "bits.txt", -bits)
    sampled = bits_of_run(str(tmp_path / "bits.txt"), VDD)
    assert np.array_equal(sampled, -bits[:len(sampled)])


def test_too_few_periods_fail(tmp_path):
    write_run(tmp_path / "bits.txt", pattern(100))
    with pytest.raises(MeasurementError):
        bits_of_run(str(tmp_path / "bits.txt"), VDD)


def test_missing_or_garbled_file_fails(tmp_path):
    with pytest.raises(MeasurementError):
        bits_of_run(str(tmp_path / "absent.txt"), VDD)
    (tmp_path / "bits.txt").write_text("time dbit phase2\n0 1.2 0\n1e-6 x 0\n")
    with pytest.raises(MeasurementError):
        bits_of_run(str(tmp_path / "bits.txt"), VDD)
    (tmp_path / "bits.txt").write_text("time other\n0 1\n1e-6 1\n")
    with pytest.raises(MeasurementError):
        bits_of_run(str(tmp_path / "bits.txt"), VDD)


def test_undecided_level_fails(tmp_path):
    write_run(tmp_path / "bits.txt", pattern(140), dbit_level=VDD / 2)
    with pytest.raises(MeasurementError):
        bits_of_run(str(tmp_path / "bits.txt"), VDD)


def test_script_prints_figures_and_fails_without_input(tmp_path):
    bits = np.tile([1, -1, 1, 1], 35)
    write_run(tmp_path / "bits.txt", bits)
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VIN_FS="0.5",
                       SIGNOFF_VDD=str(VDD))
    result = subprocess.run([sys.executable, SCRIPT], env=environment,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["code_fs"]) == pytest.approx(0.5, abs=0.01)
    assert float(figures["error_pct_fs"]) < 1.0
    environment.pop("SIGNOFF_VIN_FS")
    result = subprocess.run([sys.executable, SCRIPT], env=environment,
                            capture_output=True, text=True)
    assert result.returncode != 0
