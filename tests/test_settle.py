from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from measure_cli import run_measure

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
FINAL = 20e-6
OUTPUTS = ["i0", "i1", "i2", "i3"]


def write_table(path, columns):
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in data]
    path.write_text("\n".join(lines) + "\n")
    return path.name


def settle(folder, *arguments):
    return run_measure("measure.settle", "--dir", str(folder), *arguments)


def enable(time, rises, falls=()):
    # 100 ns ramps centred on each edge, so v(en) passes 0.6 V exactly at the edge
    level = np.zeros_like(time)
    for rise in rises:
        level += np.clip((time - rise) / 100e-9 + 0.5, 0, 1)
    for fall in falls:
        level -= np.clip((time - fall) / 100e-9 + 0.5, 0, 1)
    return 1.2 * level


def step(time, start, tau, final=FINAL):
    elapsed = np.clip(time - start, 0, None)
    return final * (1 - np.exp(-elapsed / tau))


def wake_table(path, start, taus, stop=30e-6, points=3001):
    time = np.linspace(0, stop, points)
    columns = {"time": time, "v(en)": enable(time, [start])}
    for name, tau in zip(OUTPUTS, taus):
        columns[name] = step(time, start, tau)
    return write_table(path, columns)


EDGE = ["--trigger", "v(en)", "--level", "1.2", "--final-value", str(FINAL)]


def test_first_order_settles_at_tau_ln_100(tmp_path):
    taus = [1e-6, 1.5e-6, 2e-6, 0.5e-6]
    name = wake_table(tmp_path / "wake.txt", 5e-6, taus)
    code, figures, error = settle(tmp_path, "--run", name, "--name", "settle_us", *EDGE)
    assert code == 0, error
    assert figures == {"settle_us": pytest.approx(2e-6 * np.log(100) * 1e6, rel=1e-4)}


def test_unit_option(tmp_path):
    name = wake_table(tmp_path / "wake.txt", 5e-6, [2e-6] * 4)
    code, figures, error = settle(tmp_path, "--run", name, "--name", "settle_ns", "--unit", "ns", *EDGE)
    assert code == 0, error
    assert figures["settle_ns"] == pytest.approx(2e-6 * np.log(100) * 1e9, rel=1e-4)


def test_final_values_from_table(tmp_path):
    finals = [20e-6, 20.3e-6, 19.5e-6, 20e-6]
    time = np.linspace(0, 30e-6, 3001)
    columns = {"time": time, "v(en)": enable(time, [5e-6])}
    for name, final, tau in zip(OUTPUTS, finals, [1e-6, 1e-6, 2e-6, 1e-6]):
        columns[name] = step(time, 5e-6, tau, final)
    write_table(tmp_path / "wake.txt", columns)
    write_table(tmp_path / "final.txt", {name: np.array([final]) for name, final in zip(OUTPUTS, finals)})

    code, figures, error = settle(
        tmp_path, "--run", "wake.txt", "--final", "final.txt", "--trigger", "v(en)", "--level", "1.2",
        "--name", "settle_us",
    )
    assert code == 0, error
    assert figures["settle_us"] == pytest.approx(2e-6 * np.log(100) * 1e6, rel=1e-4)


def test_ringing_step_settles_at_last_band_exit(tmp_path):
    start, tau, frequency = 1e-6, 1e-6, 2e6
    time = np.linspace(0, 12e-6, 6001)
    elapsed = np.clip(time - start, 0, None)
    ringing = FINAL * (1 - np.exp(-elapsed / tau) * np.cos(2 * np.pi * frequency * elapsed))
    columns = {"time": time, "v(en)": enable(time, [start]), "i0": ringing}
    for name in OUTPUTS[1:]:
        columns[name] = step(time, start, 0.5e-6)
    write_table(tmp_path / "ring.txt", columns)

    def outside(x):
        return np.exp(-x / tau) * np.abs(np.cos(2 * np.pi * frequency * x)) - 0.01

    grid = np.linspace(0, 8e-6, 800001)
    last = np.flatnonzero(outside(grid) > 0)[-1]
    expected = brentq(outside, grid[last], grid[last + 1])
    assert expected > 3e-6

    code, figures, error = settle(tmp_path, "--run", "ring.txt", "--name", "settle_us", *EDGE)
    assert code == 0, error
    assert figures["settle_us"] == pytest.approx(expected * 1e6, abs=2e-3)


@pytest.mark.parametrize("order", [("short", "long"), ("long", "short")])
def test_worst_run_wins_in_either_order(tmp_path, order):
    taus = {"short": 1e-6, "long": 3e-6}
    runs = []
    for label in order:
        name = wake_table(tmp_path / f"wake_{label}.txt", 2e-6, [taus[label]] * 4)
        runs += ["--run", f"settle_{label}_us={name}"]
    code, figures, error = settle(tmp_path, *runs, "--name", "settle_us", *EDGE)
    assert code == 0, error
    assert figures == {
        "settle_us": pytest.approx(3 * np.log(100), rel=1e-4),
        "settle_short_us": pytest.approx(np.log(100), rel=1e-4),
        "settle_long_us": pytest.approx(3 * np.log(100), rel=1e-4),
    }


def test_start_time_and_window_pick_one_of_several_edges(tmp_path):
    time = np.linspace(0, 40e-6, 8001)
    high = FINAL * (1 - np.exp(-18))
    low = high * np.exp(-10)
    current = step(time, 2e-6, 1e-6)
    current = np.where(time >= 20e-6, high * np.exp(-(time - 20e-6) / 0.5e-6), current)
    current = np.where(time >= 25e-6, low + step(time, 25e-6, 1.5e-6, FINAL - low), current)
    columns = {"time": time, "v(en)": enable(time, [2e-6, 25e-6], [20e-6])}
    columns.update({name: current for name in OUTPUTS})
    write_table(tmp_path / "edges.txt", columns)

    code, figures, error = settle(
        tmp_path, "--run", "settle_first_us=edges.txt", "--run", "settle_second_us=edges.txt",
        "--after", "0", "22e-6", "--stop", "19e-6", "inf", "--name", "settle_us", *EDGE,
    )
    assert code == 0, error
    second = 1.5e-6 * np.log((FINAL - low) / (0.01 * FINAL))
    assert figures["settle_first_us"] == pytest.approx(np.log(100), rel=1e-3)
    assert figures["settle_second_us"] == pytest.approx(second * 1e6, rel=1e-3)
    assert figures["settle_us"] == figures["settle_second_us"]


def test_supply_trigger_at_95_percent(tmp_path):
    time = np.linspace(0, 20e-6, 4001)
    supply = 1.2 * np.clip(time / 10e-6, 0, 1)
    columns = {"time": time, "v(vdd)": supply}
    columns.update({name: step(time, 8e-6, 1e-6) for name in OUTPUTS})
    write_table(tmp_path / "startup.txt", columns)

    code, figures, error = settle(
        tmp_path, "--run", "startup.txt", "--trigger", "v(vdd)", "--level", "1.2", "--fraction", "0.95",
        "--final-value", str(FINAL), "--name", "startup_us",
    )
    assert code == 0, error
    assert figures["startup_us"] == pytest.approx(8 + np.log(100) - 9.5, rel=1e-3)


def test_trigger_that_never_crosses_fails(tmp_path):
    time = np.linspace(0, 30e-6, 3001)
    columns = {"time": time, "v(en)": 0.5 * enable(time, [5e-6]) / 1.2}
    columns.update({name: step(time, 5e-6, 1e-6) for name in OUTPUTS})
    write_table(tmp_path / "wake.txt", columns)
    code, figures, error = settle(tmp_path, "--run", "wake.txt", "--name", "settle_us", *EDGE)
    assert code != 0 and figures == {}
    assert "never rises through 0.6" in error


def test_edge_before_start_time_is_ignored(tmp_path):
    name = wake_table(tmp_path / "wake.txt", 2e-6, [1e-6] * 4)
    code, figures, error = settle(tmp_path, "--run", name, "--after", "5e-6", "--name", "settle_us", *EDGE)
    assert code != 0 and figures == {}
    assert "never rises" in error


def test_unsettled_end_fails(tmp_path):
    name = wake_table(tmp_path / "wake.txt", 5e-6, [1e-6, 1e-6, 10e-6, 1e-6])
    code, figures, error = settle(tmp_path, "--run", name, "--name", "settle_us", *EDGE)
    assert code != 0 and figures == {}
    assert "i2 is still outside" in error


def test_truncated_file_fails():
    code, figures, error = settle(CASES, "--run", "settle_truncated.txt", "--name", "settle_us", *EDGE)
    assert code != 0 and figures == {}
    assert "truncated" in error


def test_missing_run_file_fails(tmp_path):
    code, figures, error = settle(tmp_path, "--run", "absent.txt", "--name", "settle_us", *EDGE)
    assert code != 0 and figures == {}
    assert "missing file" in error


def test_bad_final_table_fails(tmp_path):
    name = wake_table(tmp_path / "wake.txt", 5e-6, [1e-6] * 4)
    arguments = ["--run", name, "--trigger", "v(en)", "--level", "1.2", "--name", "settle_us", "--final", "final.txt"]

    write_table(tmp_path / "final.txt", {output: np.full(2, FINAL) for output in OUTPUTS})
    code, figures, error = settle(tmp_path, *arguments)
    assert code != 0 and figures == {} and "expected one row" in error

    write_table(tmp_path / "final.txt", {output: np.array([FINAL]) for output in OUTPUTS[:3]})
    code, figures, error = settle(tmp_path, *arguments)
    assert code != 0 and figures == {} and "no column 'i3'" in error

    write_table(tmp_path / "final.txt", {output: np.array([0.0]) for output in OUTPUTS})
    code, figures, error = settle(tmp_path, *arguments)
    assert code != 0 and figures == {} and "zero" in error


def test_outputs_that_never_move_fail(tmp_path):
    time = np.linspace(0, 30e-6, 3001)
    columns = {"time": time, "v(en)": enable(time, [5e-6])}
    columns.update({name: np.full_like(time, FINAL) for name in OUTPUTS})
    write_table(tmp_path / "flat.txt", columns)
    code, figures, error = settle(tmp_path, "--run", "flat.txt", "--name", "settle_us", *EDGE)
    assert code != 0 and figures == {}
    assert "no output is outside its band" in error


def test_per_run_start_times_must_match_runs(tmp_path):
    name = wake_table(tmp_path / "wake.txt", 5e-6, [1e-6] * 4)
    code, figures, error = settle(
        tmp_path, "--run", name, "--run", name, "--after", "0", "1e-6", "2e-6", "--name", "settle_us", *EDGE
    )
    assert code != 0 and figures == {}
    assert "one per run" in error


def test_settled_ok_gives_zero_for_a_slow_ramp(tmp_path):
    time = np.linspace(0, 200e-6, 2001)
    supply = 1.2 * np.clip(time / 100e-6, 0, 1)
    columns = {"time": time, "v(vdd)": supply}
    columns.update({name: step(time, 10e-6, 2e-6) for name in OUTPUTS})
    write_table(tmp_path / "ramp.txt", columns)
    arguments = ["--trigger", "v(vdd)", "--level", "1.2", "--fraction", "0.95", "--final-value", str(FINAL)]
    code, figures, error = settle(tmp_path, "--run", "ramp.txt", "--name", "settle_us", "--settled-ok", *arguments)
    assert code == 0, error
    assert figures == {"settle_us": 0.0}

    # without the option the same table is refused
    code, figures, error = settle(tmp_path, "--run", "ramp.txt", "--name", "settle_us", *arguments)
    assert code != 0 and figures == {}


def test_settled_ok_still_measures_a_late_output(tmp_path):
    time = np.linspace(0, 30e-6, 3001)
    supply = 1.2 * np.clip(time / 1e-6, 0, 1)
    columns = {"time": time, "v(vdd)": supply}
    columns.update({name: step(time, 1e-6, 1e-6) for name in OUTPUTS})
    write_table(tmp_path / "ramp.txt", columns)
    arguments = ["--trigger", "v(vdd)", "--level", "1.2", "--fraction", "0.95", "--final-value", str(FINAL)]
    code, figures, error = settle(tmp_path, "--run", "ramp.txt", "--name", "settle_us", "--settled-ok", *arguments)
    assert code == 0, error
    trigger = 0.95e-6
    assert figures["settle_us"] == pytest.approx((1e-6 + 1e-6 * np.log(100) - trigger) * 1e6, rel=0.01)


def overshoot_table(path, start, peaks, stop=20e-6, points=4001):
    # each output rises to final * (1 + peak) at 1 us after the edge and decays back with 1 us
    time = np.linspace(0, stop, points)
    elapsed = np.clip(time - start, 0, None)
    columns = {"time": time, "v(en)": enable(time, [start])}
    for name, peak in zip(OUTPUTS, peaks):
        bump = peak * (elapsed / 1e-6) * np.exp(1 - elapsed / 1e-6)
        columns[name] = step(time, start, 0.1e-6) * (1 + bump)
    return write_table(path, columns)


def test_peak_of_a_known_bump(tmp_path):
    name = overshoot_table(tmp_path / "wake.txt", 2e-6, [0.30, 0.10, 0.05, 0.0])
    code, figures, error = settle(tmp_path, "--run", name, "--name", "settle_us", "--peak", "peak_pct", *EDGE)
    assert code == 0, error
    # the step is 1 - exp(-10) at the bump's top, so the peak is a hair under 30%
    assert figures["peak_pct"] == pytest.approx(30.0, abs=0.05)


def test_peak_of_a_plain_step_is_zero(tmp_path):
    name = wake_table(tmp_path / "wake.txt", 2e-6, [1e-6] * 4)
    code, figures, error = settle(tmp_path, "--run", name, "--name", "settle_us", "--peak", "peak_pct", *EDGE)
    assert code == 0, error
    assert figures["peak_pct"] == 0.0


@pytest.mark.parametrize("order", [("small", "large"), ("large", "small")])
def test_peak_takes_the_worst_run_and_output_in_either_order(tmp_path, order):
    peaks = {"small": [0.02, 0.04, 0.03, 0.01], "large": [0.05, 0.01, 0.12, 0.02]}
    runs = []
    for label in order:
        name = overshoot_table(tmp_path / f"wake_{label}.txt", 2e-6, peaks[label])
        runs += ["--run", name]
    code, figures, error = settle(tmp_path, *runs, "--name", "settle_us", "--peak", "peak_pct", *EDGE)
    assert code == 0, error
    assert figures["peak_pct"] == pytest.approx(12.0, abs=0.05)


def test_peak_of_negative_currents_counts_the_most_negative_sample(tmp_path):
    time = np.linspace(0, 20e-6, 4001)
    elapsed = np.clip(time - 2e-6, 0, None)
    columns = {"time": time, "v(en)": enable(time, [2e-6])}
    for name in OUTPUTS:
        columns[name] = -step(time, 2e-6, 0.1e-6) * (1 + 0.25 * (elapsed / 1e-6) * np.exp(1 - elapsed / 1e-6))
    write_table(tmp_path / "neg.txt", columns)
    code, figures, error = settle(tmp_path, "--run", "neg.txt", "--name", "settle_us", "--peak", "peak_pct",
                                  "--trigger", "v(en)", "--level", "1.2", f"--final-value={-FINAL}")
    assert code == 0, error
    assert figures["peak_pct"] == pytest.approx(25.0, abs=0.05)


def test_peak_before_the_edge_is_not_counted(tmp_path):
    time = np.linspace(0, 20e-6, 4001)
    columns = {"time": time, "v(en)": enable(time, [5e-6])}
    for name in OUTPUTS:
        # a spike of twice the final value 1 us before the edge, then a plain step
        spike = 2 * FINAL * np.exp(-(((time - 4e-6) / 0.1e-6) ** 2))
        columns[name] = spike + step(time, 5e-6, 0.5e-6)
    write_table(tmp_path / "early.txt", columns)
    code, figures, error = settle(tmp_path, "--run", "early.txt", "--name", "settle_us", "--peak", "peak_pct", *EDGE)
    assert code == 0, error
    assert figures["peak_pct"] == pytest.approx(0.0, abs=0.01)


def test_peak_name_must_differ_from_the_settle_name(tmp_path):
    name = wake_table(tmp_path / "wake.txt", 2e-6, [1e-6] * 4)
    code, _, error = settle(tmp_path, "--run", name, "--name", "settle_us", "--peak", "settle_us", *EDGE)
    assert code != 0
    assert "must differ" in error
