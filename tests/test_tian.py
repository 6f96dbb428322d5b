import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from measure.tian import loop_gain
from measure_cli import run_measure

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
FIGURE = re.compile(r"^(\S+) = (\S+)$")
FREQUENCY = np.logspace(0, 10, 501)


def solve(forward, output, load, voltage, current):
    """Node voltages and probe current of the cut loop for one injection.

    The driving side is a source -forward x v(li) behind the output
    impedance, the load side is the input impedance to ground. Unknowns are
    v(lo), v(li) and i(vinj), the current from lo through vinj into li.
    """
    runs = []
    for gain, source, sink in zip(forward, output, load):
        matrix = np.array([
            [-1 / source, -gain / source, -1],
            [0, -1 / sink, 1],
            [1, -1, 0],
        ])
        runs.append(np.linalg.solve(matrix, [0, -current, voltage]))
    return tuple(np.array(runs).T)


def two_pole(frequency, dc_gain, first, second):
    s = 1j * frequency
    return dc_gain / ((1 + s / first) * (1 + s / second))


def combined(first, second):
    return first * second / (first + second)


def parallel(resistance, capacitance, frequency):
    return resistance / (1 + 2j * np.pi * frequency * resistance * capacitance)


def write_run(path, frequency, run):
    names = ["frequency", "v(lo)", "v(lo)", "v(li)", "v(li)", "i(vinj)", "i(vinj)"]
    lines = [" ".join(names)]
    for index, value in enumerate(frequency):
        fields = [value]
        for column in run:
            fields += [column[index].real, column[index].imag]
        lines.append(" ".join(f"{field:.8e}" for field in fields))
    path.write_text("\n".join(lines) + "\n")


def write_loop(folder, forward, output, load, frequency=FREQUENCY):
    write_run(folder / "loop_v.txt", frequency, solve(forward, output, load, 1.0, 0.0))
    write_run(folder / "loop_i.txt", frequency, solve(forward, output, load, 0.0, 1.0))


def tian(folder, *arguments, voltage="loop_v.txt", current="loop_i.txt"):
    return run_measure("measure.tian", "--dir", str(folder), "--voltage-run", voltage, "--current-run", current,
                       *arguments)


def three_pole_margins(dc_gain, poles):
    def gain(frequency):
        return dc_gain / np.prod([1 + 1j * frequency / pole for pole in poles])

    unity = brentq(lambda f: abs(gain(f)) - 1, 1e-3, 1e12)
    phase_margin = 180 - sum(np.degrees(np.arctan(unity / pole)) for pole in poles)
    crossing = brentq(lambda f: sum(np.degrees(np.arctan(f / pole)) for pole in poles) - 180, 1e-3, 1e12)
    return phase_margin, unity, -20 * np.log10(abs(gain(crossing)))


def test_double_injection_recovers_exact_loop_gain():
    forward = two_pole(FREQUENCY, 2000.0, 1e3, 1e6)
    output = parallel(20e3, 2e-12, FREQUENCY)
    load = parallel(30e3, 1e-12, FREQUENCY)
    exact = forward * load / (output + load)

    voltage_run = solve(forward, output, load, 1.0, 0.0)
    current_run = solve(forward, output, load, 0.0, 1.0)
    # far above the crossover |T| drops to 1e-8, so the error is taken against max(|T|, 1)
    error = np.abs(loop_gain(voltage_run, current_run) - exact)
    assert np.all(error <= 1e-9 * np.maximum(np.abs(exact), 1))

    # a single voltage injection reads forward + output/load instead
    lo, li, _ = voltage_run
    single = -lo / li
    assert np.allclose(single, forward + output / load, rtol=1e-9)
    assert abs(single[0] / exact[0]) > 1.5


def test_known_margins(tmp_path):
    output_resistance, load_resistance, load_capacitance = 10e3, 40e3, 2e-12
    poles = [2e3, 3e6]
    forward = two_pole(FREQUENCY, 500.0, *poles)
    output = np.full(FREQUENCY.shape, output_resistance, dtype=complex)
    load = parallel(load_resistance, load_capacitance, FREQUENCY)
    write_loop(tmp_path, forward, output, load)

    divided = 500.0 * load_resistance / (output_resistance + load_resistance)
    third = 1 / (2 * np.pi * load_capacitance * combined(output_resistance, load_resistance))
    phase_margin, unity, gain_margin = three_pole_margins(divided, poles + [third])
    assert 20 < phase_margin < 80 and gain_margin > 3

    code, figures, error = tian(tmp_path, "--prefix", "normal")
    assert code == 0, error
    assert figures == {
        "normal_pm_deg": pytest.approx(phase_margin, abs=0.2),
        "normal_ugf_hz": pytest.approx(unity, rel=5e-3),
        "normal_gm_db": pytest.approx(gain_margin, abs=0.1),
    }


def test_unstable_loop_has_negative_margins(tmp_path):
    forward = two_pole(FREQUENCY, 1e5, 1e3, 1e4)
    output = np.full(FREQUENCY.shape, 1e3, dtype=complex)
    load = parallel(1e6, 1e-9, FREQUENCY)
    write_loop(tmp_path, forward, output, load)

    third = 1 / (2 * np.pi * 1e-9 * combined(1e3, 1e6))
    phase_margin, unity, gain_margin = three_pole_margins(1e5 * 1e6 / (1e6 + 1e3), [1e3, 1e4, third])
    assert phase_margin < 0 and gain_margin < 0

    code, figures, error = tian(tmp_path)
    assert code == 0, error
    assert figures["pm_deg"] == pytest.approx(phase_margin, abs=0.2)
    assert figures["ugf_hz"] == pytest.approx(unity, rel=5e-3)
    assert figures["gm_db"] == pytest.approx(gain_margin, abs=0.1)


def test_lowest_gain_margin_wins(tmp_path):
    s = 1j * FREQUENCY
    forward = 1e8 * (1 + s / 100) ** 2 / ((1 + s) ** 3 * (1 + s / 1e5) ** 3)
    output = np.full(FREQUENCY.shape, 1.0, dtype=complex)
    load = np.full(FREQUENCY.shape, 1e9, dtype=complex)

    # the phase passes -180 deg twice with |T| far above 1 and once more near 58 kHz
    def phase(frequency):
        return np.degrees(2 * np.arctan(frequency / 100) - 3 * np.arctan(frequency) - 3 * np.arctan(frequency / 1e5))

    def magnitude(frequency):
        return 1e8 * (1 + (frequency / 100) ** 2) / ((1 + frequency**2) * (1 + (frequency / 1e5) ** 2)) ** 1.5

    grid = np.logspace(0, 10, 100001)
    bends = np.flatnonzero(np.diff(np.sign(phase(grid) + 180)))
    crossings = [brentq(lambda f: phase(f) + 180, grid[index], grid[index + 1]) for index in bends]
    margins = [-20 * np.log10(magnitude(crossing)) for crossing in crossings]
    assert len(margins) == 3 and min(margins) < -100 and max(margins) > 10

    write_loop(tmp_path, forward, output, load)
    code, figures, error = tian(tmp_path)
    assert code == 0, error
    assert figures["gm_db"] == pytest.approx(min(margins), abs=0.1)


def test_ngspice_tables(tmp_path):
    # tian_three_pole.cir: 666.7 dc gain, poles at 1.59 kHz, 15.9 MHz and 4.77 MHz
    poles = [1 / (2 * np.pi * 1e3 * 100e-9), 1 / (2 * np.pi * 1e3 * 10e-12), 1 / (2 * np.pi * 5e3 / 1.5 * 10e-12)]
    phase_margin, unity, gain_margin = three_pole_margins(1000 * 10 / 15, poles)

    shutil.copy(CASES / "tian_three_pole.cir", tmp_path)
    subprocess.run(["ngspice", "-b", "tian_three_pole.cir"], cwd=tmp_path, capture_output=True, check=True)
    code, figures, error = tian(tmp_path, voltage="tian_three_pole_v.txt", current="tian_three_pole_i.txt")
    assert code == 0, error
    assert figures == {
        "pm_deg": pytest.approx(phase_margin, abs=0.2),
        "ugf_hz": pytest.approx(unity, rel=5e-3),
        "gm_db": pytest.approx(gain_margin, abs=0.1),
    }


def test_loop_below_unity_fails(tmp_path):
    forward = two_pole(FREQUENCY, 0.5, 1e3, 1e6)
    resistive = np.full(FREQUENCY.shape, 1e3, dtype=complex)
    write_loop(tmp_path, forward, resistive, resistive)
    code, figures, error = tian(tmp_path)
    assert code != 0 and figures == {}
    assert "never reaches 1" in error


def test_several_unity_crossings_fail(tmp_path):
    s = 1j * FREQUENCY
    forward = 50 / (1 + s) * (1 + s / 100) ** 2 / (1 + s / 1e4) ** 3
    resistive = np.full(FREQUENCY.shape, 1e3, dtype=complex)
    write_loop(tmp_path, forward, resistive, 10 * resistive)
    code, figures, error = tian(tmp_path)
    assert code != 0 and figures == {}
    assert "crosses 1 3 times" in error


def test_no_phase_crossing_leaves_out_gain_margin(tmp_path):
    forward = two_pole(FREQUENCY, 1e3, 1e3, 1e6)
    resistive = np.full(FREQUENCY.shape, 1e3, dtype=complex)
    write_loop(tmp_path, forward, resistive, resistive)
    code, figures, error = tian(tmp_path)
    assert code == 0
    assert set(figures) == {"pm_deg", "ugf_hz"}
    assert "never reaches -180 deg" in error


def test_reversed_probe_fails(tmp_path):
    forward = two_pole(FREQUENCY, 1e3, 1e3, 1e6)
    resistive = np.full(FREQUENCY.shape, 1e3, dtype=complex)
    write_run(tmp_path / "loop_v.txt", FREQUENCY, solve(forward, resistive, resistive, -1.0, 0.0))
    write_run(tmp_path / "loop_i.txt", FREQUENCY, solve(forward, resistive, resistive, 0.0, 1.0))
    code, figures, error = tian(tmp_path)
    assert code != 0 and figures == {}
    assert "reversed" in error


def test_runs_on_different_frequencies_fail(tmp_path):
    forward = two_pole(FREQUENCY, 1e3, 1e3, 1e6)
    resistive = np.full(FREQUENCY.shape, 1e3, dtype=complex)
    write_run(tmp_path / "loop_v.txt", FREQUENCY, solve(forward, resistive, resistive, 1.0, 0.0))
    write_run(tmp_path / "loop_i.txt", 2 * FREQUENCY, solve(forward, resistive, resistive, 0.0, 1.0))
    code, figures, error = tian(tmp_path)
    assert code != 0 and figures == {}
    assert "different frequency points" in error


def test_truncated_file_fails():
    code, figures, error = tian(CASES, voltage="tian_truncated_v.txt", current="tian_three_pole_i.txt")
    assert code != 0 and figures == {}
    assert "truncated" in error


def test_real_columns_fail(tmp_path):
    (tmp_path / "loop_v.txt").write_text("frequency v(lo) v(li) i(vinj)\n1 1 0 0\n10 1 0 0\n")
    (tmp_path / "loop_i.txt").write_text("frequency v(lo) v(li) i(vinj)\n1 1 1 0\n10 1 1 0\n")
    code, figures, error = tian(tmp_path)
    assert code != 0 and figures == {}
    assert "is real" in error


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_state_wins_in_either_order(tmp_path, order):
    resistive = np.full(FREQUENCY.shape, 1e3, dtype=complex)
    load = parallel(40e3, 2e-12, FREQUENCY)
    loops = {"slow": two_pole(FREQUENCY, 500.0, 2e3, 3e6), "fast": two_pole(FREQUENCY, 500.0, 2e4, 3e6)}
    margins = {}
    for name, forward in loops.items():
        write_run(tmp_path / f"{name}_v.txt", FREQUENCY, solve(forward, resistive, load, 1.0, 0.0))
        write_run(tmp_path / f"{name}_i.txt", FREQUENCY, solve(forward, resistive, load, 0.0, 1.0))
    arguments = [word for name in order for word in ("--state", name, f"{name}_v.txt", f"{name}_i.txt")]
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, "-m", "measure.tian", "--dir", str(tmp_path), *arguments],
                            cwd=ROOT, env=environment, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    figures = {match[1]: float(match[2]) for match in map(FIGURE.match, result.stdout.splitlines())}
    margins = figures["slow_pm_deg"], figures["fast_pm_deg"]
    assert margins[0] > margins[1] + 5
    assert figures["pm_deg"] == pytest.approx(min(margins))


def test_state_and_single_pair_together_fail(tmp_path):
    code, figures, error = tian(tmp_path, "--state", "normal", "loop_v.txt", "loop_i.txt")
    assert code != 0 and figures == {}
    assert "either --state" in error
