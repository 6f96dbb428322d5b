from pathlib import Path

import numpy as np
import pytest

from measure_cli import run_measure

ROOT = Path(__file__).resolve().parents[1]
PROBES = ["i(vam0)", "i(vam1)", "i(vam2)", "i(vam3)"]

# the bench's profile: four 100 mV edges, two full-range edges, dips to 0.7 and 0.5 V
STEPS = [(10e-6, 15e-6), (15e-6, 20e-6), (28e-6, 33e-6), (33e-6, 38e-6)]
FULLSTEPS = [(46e-6, 52e-6), (52e-6, 58e-6)]
DIPS = [(66e-6, 96.2e-6, 0.7), (96.2e-6, 126.4e-6, 0.5)]
END = 126.4e-6
EDGES = len(STEPS) + len(FULLSTEPS)
FINALS = np.array([20e-6, 21e-6, 19e-6, 20.5e-6])

# each window settles to its own final value, so a mean taken in the wrong window shows
SCALES = [0.99, 1.01, 0.98, 1.0, 0.97, 1.02, 1.005, 0.995]
TAU = 0.2e-6

ARGUMENTS = ["--table", "step.txt"]
for start, stop in STEPS:
    ARGUMENTS += ["--step", f"{start:g}", f"{stop:g}"]
for start, stop in FULLSTEPS:
    ARGUMENTS += ["--fullstep", f"{start:g}", f"{stop:g}"]
for start, stop, _ in DIPS:
    ARGUMENTS += ["--dip", f"{start:g}", f"{stop:g}"]


def crossing(start, low, vdd, level=1.08):
    # the supply comes back over 100 ns after 0.1 us down and 10 us low, times on a 0.1 ps grid
    return np.round((start + 10.1e-6 + 100e-9 * (level - low) / (vdd - low)) * 1e13) / 1e13


def supply_points(vdd):
    points = [(0, vdd), (1e-6, vdd), (3e-6, 1.32)]
    for (start, _), (low, high) in zip(STEPS, [(1.32, 1.22), (1.22, 1.32), (1.18, 1.08), (1.08, 1.18)]):
        points += [(start, low), (start + 10e-9, high)]
    points += [(20e-6, 1.32), (22e-6, 1.18), (38e-6, 1.18), (40e-6, 1.32)]
    for (start, _), (low, high) in zip(FULLSTEPS, [(1.32, 1.08), (1.08, 1.32)]):
        points += [(start, low), (start + 100e-9, high)]
    points += [(58e-6, 1.32), (60e-6, vdd)]
    for start, _, low in DIPS:
        points += [(start, vdd), (start + 0.1e-6, low), (start + 10.1e-6, low), (start + 10.2e-6, vdd)]
    points += [(END, vdd)]
    return np.array(points).T


def write_table(path, columns):
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    header = " ".join(names)
    np.savetxt(path, data, fmt="%.10e", header=header, comments="")
    return path


def step_table(path, amplitudes, taus=None, vdd=1.2, low_level=-0.7, recover_at=1.08, points=None):
    """Outputs that jump by final x amplitude at each edge and decay with tau.

    amplitudes and taus hold one row for each of the six edges and the two dips, one column per output.
    A dip's row starts where the supply passes recover_at; before that, inside the dip, the outputs
    sit at final x (1 + low_level).
    """
    amplitudes = np.asarray(amplitudes, dtype=float)
    taus = np.full_like(amplitudes, TAU) if taus is None else np.asarray(taus, dtype=float)
    supply_time, supply_level = supply_points(vdd)
    recoveries = [crossing(start, low, vdd, recover_at) for start, _, low in DIPS]
    marks = [crossing(start, low, vdd) for start, _, low in DIPS] + recoveries + [END]
    if points is None:
        # on a 0.1 ps grid, so that no two times print alike
        time = np.concatenate([np.arange(0, END, 5e-9), supply_time, marks])
        time = np.unique(np.round(time[time <= END] * 1e13)) / 1e13
    else:
        time = np.linspace(0, END, points)
    columns = {"time": time, "v(vdd)": np.interp(time, supply_time, supply_level)}

    # (start, row, recovering) for every piece of the output waveform
    pieces = [(start, row, True) for row, (start, _) in enumerate(STEPS + FULLSTEPS)]
    for index, ((start, _, _), recovery) in enumerate(zip(DIPS, recoveries)):
        pieces += [(start, EDGES + index, False), (recovery, EDGES + index, True)]
    pieces.sort()
    for output, (name, final) in enumerate(zip(PROBES, FINALS)):
        current = np.full_like(time, final)
        for start, row, recovering in pieces:
            inside = time >= start
            if recovering:
                shape = 1 + amplitudes[row, output] * np.exp(-(time[inside] - start) / taus[row, output])
            else:
                shape = 1 + low_level
            current[inside] = final * SCALES[row] * shape
        columns[name] = current
    write_table(path, columns)
    return recoveries


def measure(folder, *arguments):
    return run_measure("measure.supply_step", "--dir", str(folder), *arguments)


def settle_us(amplitude, tau):
    return tau * np.log(abs(amplitude) / 0.01) * 1e6 if abs(amplitude) > 0.01 else 0.0


def plain_amplitudes():
    # outputs move together, deviations differ by edge and sign
    edges = [-0.05, 0.07, -0.03, 0.04, -0.15, 0.12, 0.4, 1.5]
    return np.repeat(np.array(edges)[:, None], 4, axis=1)


def test_known_recoveries(tmp_path):
    amplitudes = plain_amplitudes()
    taus = np.full_like(amplitudes, TAU)
    taus[5] = 0.3e-6
    taus[6] = 0.5e-6
    step_table(tmp_path / "step.txt", amplitudes, taus)
    code, figures, error = measure(tmp_path, *ARGUMENTS)
    assert code == 0, error
    assert figures == {
        "step_dev_pct": pytest.approx(7.0, abs=0.01),
        "fullstep_dev_pct": pytest.approx(15.0, abs=0.01),
        "step_settle_us": pytest.approx(settle_us(0.12, 0.3e-6), abs=0.005),
        "brownout_peak_pct": pytest.approx(150.0, abs=0.01),
        "brownout_settle_us": pytest.approx(max(settle_us(0.4, 0.5e-6), settle_us(1.5, TAU)), abs=0.005),
    }


def test_negative_deviation_counts_by_its_size(tmp_path):
    amplitudes = plain_amplitudes()
    amplitudes[2] = -0.09
    amplitudes[4] = -0.25
    step_table(tmp_path / "step.txt", amplitudes)
    code, figures, error = measure(tmp_path, *ARGUMENTS)
    assert code == 0, error
    assert figures["step_dev_pct"] == pytest.approx(9.0, abs=0.01)
    assert figures["fullstep_dev_pct"] == pytest.approx(25.0, abs=0.01)
    assert figures["step_settle_us"] == pytest.approx(settle_us(0.25, TAU), abs=0.005)


def test_final_is_the_mean_over_the_last_half_microsecond(tmp_path):
    # a slow tail on the first full-range edge is still 0.4% from its end value in the last 0.5 us
    amplitudes = plain_amplitudes()
    taus = np.full_like(amplitudes, TAU)
    amplitudes[4] = -0.5
    taus[4] = 1.2e-6
    step_table(tmp_path / "step.txt", amplitudes, taus)
    code, figures, error = measure(tmp_path, *ARGUMENTS)
    assert code == 0, error
    length = FULLSTEPS[0][1] - FULLSTEPS[0][0]
    tail = 1.2e-6 / 0.5e-6 * (np.exp(-(length - 0.5e-6) / 1.2e-6) - np.exp(-length / 1.2e-6))
    expected = (1 - 0.5 / (1 - 0.5 * tail)) * 100
    assert figures["fullstep_dev_pct"] == pytest.approx(expected, abs=0.02)


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_edge_and_output_in_either_order(tmp_path, reverse):
    amplitudes = np.array([
        [0.02, -0.03, 0.01, -0.06],
        [0.01, 0.02, -0.04, 0.01],
        [-0.02, 0.01, 0.03, 0.02],
        [0.03, -0.02, 0.01, 0.02],
        [-0.10, 0.05, -0.08, 0.04],
        [0.06, -0.13, 0.05, 0.07],
        [0.30, 0.20, 0.90, 0.10],
        [0.40, 0.60, 0.20, 0.50],
    ])
    taus = np.full_like(amplitudes, TAU)
    taus[1, 2] = 0.6e-6
    taus[7, 0] = 0.8e-6
    if reverse:
        for group in (slice(0, 4), slice(4, 6), slice(6, 8)):
            amplitudes[group] = amplitudes[group][::-1, ::-1]
            taus[group] = taus[group][::-1, ::-1]
    step_table(tmp_path / "step.txt", amplitudes, taus)
    code, figures, error = measure(tmp_path, *ARGUMENTS)
    assert code == 0, error
    assert figures["step_dev_pct"] == pytest.approx(6.0, abs=0.01)
    assert figures["fullstep_dev_pct"] == pytest.approx(13.0, abs=0.01)
    assert figures["step_settle_us"] == pytest.approx(settle_us(0.04, 0.6e-6), abs=0.005)
    assert figures["brownout_peak_pct"] == pytest.approx(90.0, abs=0.01)
    assert figures["brownout_settle_us"] == pytest.approx(settle_us(0.40, 0.8e-6), abs=0.005)


def test_brownout_counts_only_overshoot_after_the_supply_is_back(tmp_path):
    amplitudes = plain_amplitudes()
    amplitudes[6] = -0.3
    amplitudes[7] = -0.5
    # three times the final value while the supply is still low, then an undershoot
    step_table(tmp_path / "step.txt", amplitudes, low_level=2.0)
    code, figures, error = measure(tmp_path, *ARGUMENTS)
    assert code == 0, error
    assert figures["brownout_peak_pct"] == pytest.approx(0.0, abs=0.01)
    assert figures["brownout_settle_us"] == pytest.approx(settle_us(0.5, TAU), abs=0.005)


def test_corner_supply_at_the_recovery_level(tmp_path):
    recoveries = step_table(tmp_path / "step.txt", plain_amplitudes(), vdd=1.08)
    assert recoveries[0] == pytest.approx(DIPS[0][0] + 10.2e-6)
    code, figures, error = measure(tmp_path, *ARGUMENTS)
    assert code == 0, error
    assert figures["brownout_peak_pct"] == pytest.approx(150.0, abs=0.01)
    assert figures["brownout_settle_us"] == pytest.approx(settle_us(1.5, TAU), abs=0.005)


def test_recovery_level_option_moves_the_start(tmp_path):
    # counted from 0.9 V the outputs have already fallen back, from 1.08 V they have not
    step_table(tmp_path / "step.txt", plain_amplitudes(), recover_at=0.9)
    code, figures, error = measure(tmp_path, *ARGUMENTS, "--recover", "0.9")
    assert code == 0, error
    assert figures["brownout_peak_pct"] == pytest.approx(150.0, abs=0.01)

    code, figures, error = measure(tmp_path, *ARGUMENTS)
    assert code == 0, error
    later = crossing(*DIPS[1][::2], 1.2) - crossing(*DIPS[1][::2], 1.2, 0.9)
    assert figures["brownout_peak_pct"] == pytest.approx(150.0 * np.exp(-later / TAU), rel=0.01)


def rename_column(old, new):
    def change(path):
        text = path.read_text()
        path.write_text(text.replace(old, new, 1))
    return change


def garble_row(number, value):
    def change(path):
        lines = path.read_text().splitlines()
        fields = lines[number].split()
        fields[3] = value
        lines[number] = " ".join(fields)
        path.write_text("\n".join(lines) + "\n")
    return change


def cut_last_line_end(path):
    path.write_text(path.read_text().rstrip("\n"))


def remove(path):
    path.unlink()


@pytest.mark.parametrize("change, message", [
    (rename_column("i(vam2)", "i(vam7)"), "no column 'i(vam2)'"),
    (rename_column("v(vdd)", "v(vss)"), "no column 'v(vdd)'"),
    (garble_row(500, "1.2.3e-05"), "is not a number"),
    (garble_row(800, "nan"), "non-finite"),
    (cut_last_line_end, "truncated"),
    (remove, "missing file"),
])
def test_bad_table_fails(tmp_path, change, message):
    step_table(tmp_path / "step.txt", plain_amplitudes())
    change(tmp_path / "step.txt")
    code, figures, error = measure(tmp_path, *ARGUMENTS)
    assert code != 0 and figures == {}
    assert len(error.strip().splitlines()) == 1 and message in error, error


def test_too_few_samples_fail(tmp_path):
    step_table(tmp_path / "step.txt", plain_amplitudes(), points=200)
    code, figures, error = measure(tmp_path, *ARGUMENTS)
    assert code != 0 and figures == {}
    assert "fewer than two samples" in error


@pytest.mark.parametrize("window", [("--dip", "96.2e-6", "130e-6"), ("--step", "-0.000001", "5e-6")])
def test_edge_outside_the_table_fails(tmp_path, window):
    step_table(tmp_path / "step.txt", plain_amplitudes())
    code, figures, error = measure(tmp_path, *ARGUMENTS, *window)
    assert code != 0 and figures == {}
    assert "outside the table" in error


def test_window_shorter_than_the_final_span_fails(tmp_path):
    step_table(tmp_path / "step.txt", plain_amplitudes())
    code, figures, error = measure(tmp_path, *ARGUMENTS, "--step", "10e-6", "10.3e-6")
    assert code != 0 and figures == {}
    assert "shorter than" in error


@pytest.mark.parametrize("value", [0.0, -20e-6])
def test_zero_or_negative_final_fails(tmp_path, value):
    step_table(tmp_path / "step.txt", plain_amplitudes())
    path = tmp_path / "step.txt"
    data = np.loadtxt(path, skiprows=1)
    data[:, 3] = value
    write_table(path, dict(zip(["time", "v(vdd)", *PROBES], data.T)))
    code, figures, error = measure(tmp_path, *ARGUMENTS)
    assert code != 0 and figures == {}
    assert "i(vam1)" in error and "expected a positive current" in error


def test_supply_that_never_recovers_fails(tmp_path):
    step_table(tmp_path / "step.txt", plain_amplitudes())
    path = tmp_path / "step.txt"
    data = np.loadtxt(path, skiprows=1)
    data[:, 1] = np.where(data[:, 0] > DIPS[1][0], np.minimum(data[:, 1], 1.0), data[:, 1])
    write_table(path, dict(zip(["time", "v(vdd)", *PROBES], data.T)))
    code, figures, error = measure(tmp_path, *ARGUMENTS)
    assert code != 0 and figures == {}
    assert "does not rise back through 1.08 V" in error


def test_output_still_moving_at_the_window_end_fails(tmp_path):
    amplitudes = plain_amplitudes()
    taus = np.full_like(amplitudes, TAU)
    amplitudes[3, 1] = 1.0
    taus[3, 1] = 5e-6
    step_table(tmp_path / "step.txt", amplitudes, taus)
    code, figures, error = measure(tmp_path, *ARGUMENTS)
    assert code != 0 and figures == {}
    assert "i(vam1) is still outside" in error
