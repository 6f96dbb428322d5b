import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure_cli import parse_figures

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
TEMPERATURES = np.arange(0, 111, 10)


def write_trimmed(folder, currents, temperatures=TEMPERATURES, names=("i0", "i1", "i2", "i3")):
    lines = ["temp " + " ".join(names)]
    for row, temperature in enumerate(temperatures):
        lines.append(f"{temperature:g} " + " ".join(f"{current[row]:.6E}" for current in currents))
    (folder / "trimmed.txt").write_text("\n".join(lines) + "\n")


def trimmed(folder, *arguments, use_environment=False):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    command = [sys.executable, "-m", "measure.trimmed", *arguments]
    if use_environment:
        environment["SIGNOFF_DIR"] = str(folder)
    else:
        command += ["--dir", str(folder)]
    result = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True)
    return result.returncode, parse_figures(result.stdout), result.stderr


def linear(offset, slope):
    return 20e-6 * (1 + offset) * (1 + slope * (TEMPERATURES - 55))


def test_linear_drift(tmp_path):
    offsets = [0.004, -0.002, 0.001, 0.0]
    slopes = [20e-6, -80e-6, 35e-6, 10e-6]
    write_trimmed(tmp_path, [linear(offset, slope) for offset, slope in zip(offsets, slopes)])

    # the box coefficient of a line symmetric about 55 C is its slope
    expected_tc = 80.0
    expected_error = max(
        abs((1 + offset) * (1 + slope * (temperature - 55)) - 1) * 100
        for offset, slope in zip(offsets, slopes)
        for temperature in (0, 110)
    )

    code, figures, error = trimmed(tmp_path, use_environment=True)
    assert code == 0, error
    assert figures["tc_ppm"] == pytest.approx(expected_tc, rel=1e-3)
    assert figures["worst_tc_output"] == 1
    assert figures["iout_err_pct"] == pytest.approx(expected_error, rel=1e-3)
    assert figures["worst_err_output"] == 1
    assert set(figures) == {"iout_err_pct", "tc_ppm", "worst_err_output", "worst_tc_output"}


@pytest.mark.parametrize("first, second", [(0, 3), (3, 0)])
def test_worst_output_wins_in_either_order(tmp_path, first, second):
    currents = [linear(0.0, 5e-6) for _ in range(4)]
    currents[first] = linear(0.02, 5e-6)
    currents[second] = linear(-0.03, 0.0)
    write_trimmed(tmp_path, currents)

    code, figures, error = trimmed(tmp_path)
    assert code == 0, error
    assert figures["worst_err_output"] == second
    assert figures["iout_err_pct"] == pytest.approx(3.0, rel=1e-3)


@pytest.mark.parametrize("low, high", [(1, 2), (2, 1)])
def test_worst_coefficient_wins_in_either_order(tmp_path, low, high):
    currents = [linear(0.0, 5e-6) for _ in range(4)]
    currents[low] = linear(0.0, 30e-6)
    currents[high] = linear(0.0, -90e-6)
    write_trimmed(tmp_path, currents)

    code, figures, error = trimmed(tmp_path)
    assert code == 0, error
    assert figures["worst_tc_output"] == high
    assert figures["tc_ppm"] == pytest.approx(90.0, rel=1e-3)


def test_negative_currents_fail(tmp_path):
    write_trimmed(tmp_path, [-linear(0.0, 0.0) for _ in range(4)])
    code, figures, error = trimmed(tmp_path)
    assert code != 0 and figures == {}
    assert "must be positive" in error


def test_one_negative_output_fails(tmp_path):
    currents = [linear(0.0, 0.0) for _ in range(4)]
    currents[3] = -currents[3]
    write_trimmed(tmp_path, currents)
    code, figures, error = trimmed(tmp_path)
    assert code != 0 and figures == {}
    assert "i3" in error


def test_garbled_row_fails(tmp_path):
    write_trimmed(tmp_path, [linear(0.0, 0.0) for _ in range(4)])
    path = tmp_path / "trimmed.txt"
    path.write_text(path.read_text().replace("2.000000E-05", "2.0O0000E-05", 1))
    code, figures, error = trimmed(tmp_path)
    assert code != 0 and figures == {}
    assert "is not a number" in error


def test_truncated_file_fails():
    code, figures, error = trimmed(CASES, "--file", "trimmed_truncated.txt")
    assert code != 0 and figures == {}
    assert "truncated" in error


def test_missing_column_fails(tmp_path):
    write_trimmed(tmp_path, [linear(0.0, 0.0) for _ in range(3)], names=("i0", "i1", "i3"))
    code, figures, error = trimmed(tmp_path)
    assert code != 0 and figures == {}
    assert "no column 'i2'" in error


def test_single_temperature_fails(tmp_path):
    write_trimmed(tmp_path, [np.array([20e-6])] * 4, temperatures=[27])
    code, figures, error = trimmed(tmp_path)
    assert code != 0 and figures == {}
    assert "at least two" in error


def test_short_temperature_span_fails(tmp_path):
    temperatures = np.arange(0, 51, 10)
    write_trimmed(tmp_path, [np.full(len(temperatures), 20e-6)] * 4, temperatures=temperatures)
    code, figures, error = trimmed(tmp_path)
    assert code != 0 and figures == {}
    assert "span 50 C" in error


def test_missing_file_fails(tmp_path):
    code, figures, error = trimmed(tmp_path)
    assert code != 0 and figures == {}
    assert "missing file" in error


def test_temperature_column_of_a_dc_sweep(tmp_path):
    write_trimmed(tmp_path, [linear(0.0, 50e-6)] * 4)
    text = (tmp_path / "trimmed.txt").read_text().replace("temp ", "temp-sweep ", 1)
    (tmp_path / "trimmed.txt").write_text(text)

    code, figures, error = trimmed(tmp_path, "--temperature", "temp-sweep")
    assert code == 0, error
    assert figures["tc_ppm"] == pytest.approx(50.0, rel=1e-3)

    # the default column name no longer matches
    code, figures, error = trimmed(tmp_path)
    assert code != 0 and figures == {}
    assert "temp" in error
