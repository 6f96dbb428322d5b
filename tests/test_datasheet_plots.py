import json
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import datasheet_plots as plots
from measure.table import MeasureError

ROOT = Path(__file__).resolve().parents[1]
PNGS = ["plot_temperature.png", "plot_trim.png", "plot_supply.png", "plot_wake.png", "plot_fullstep.png"]
WEIGHTS = [0.5, 1.0, 1.5, 1.0]
TEMPS = np.arange(0, 120, 10)
SUPPLIES = [1.08, 1.32]
FINALS = [20e-6, 21e-6, 19e-6, 20.5e-6]
LABEL = "signoff run signoff/test.toml, extracted core"
OVERSHOOT = re.compile(r"^largest overshoot after 1 us of power-down: (\S+)% at (\S+)$", re.M)


def write_csv(path, columns, rows):
    lines = [",".join(columns)] + [",".join(f"{value:.12e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def write_table(path, columns):
    names = list(columns)
    data = np.column_stack([np.atleast_1d(columns[name]) for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in data]
    path.write_text("\n".join(lines) + "\n")


def base_current(temp, supply, code, chosen):
    # 20 uA at 27 C and 1.2 V for the chosen code, far off for codes 0 and 31
    scale = {chosen: 1.0, 0: 0.7, 31: 1.4}[code]
    return scale * (20e-6 + 0.01e-6 * (temp - 27) + 2e-6 * (supply - 1.2))


def sweep_rows(chosen, factor=1.0):
    rows = []
    for code in [chosen, 0, 31]:
        for supply in SUPPLIES:
            for temp in TEMPS[::-1]:
                current = factor * base_current(temp, supply, code, chosen)
                rows.append([temp, supply, code] + [weight * current for weight in WEIGHTS])
    return rows


def trim_current(code):
    return 14e-6 + 0.5e-6 * code


def enable(time, edges):
    level = np.full_like(time, 1.2)
    for fall, rise in edges:
        level -= 1.2 * np.clip((time - fall) / 10e-9 + 0.5, 0, 1)
        level += 1.2 * np.clip((time - rise) / 10e-9 + 0.5, 0, 1)
    return level


def wake_shape(time, start, stop, peak):
    # a 0.1 us rise with a bump of `peak` at 1 us after the edge, off again at `stop`
    elapsed = np.clip(time - start, 0, None)
    rise = (1 - np.exp(-elapsed / 0.1e-6)) * (1 + peak * (elapsed / 1e-6) * np.exp(1 - elapsed / 1e-6))
    return np.where(time < stop, rise, 0.0)


def step_supply(time):
    # 1.32 V to 1.08 V at 46 us and back at 52 us, 100 ns edges
    return np.interp(time, [0, 40e-6, 46e-6, 46.1e-6, 52e-6, 52.1e-6, 60e-6],
                     [1.2, 1.32, 1.32, 1.08, 1.08, 1.32, 1.32])


def step_current(time, final):
    # 10% down after the first edge and 10% up after the second, each decaying with 0.2 us
    down = np.where(time >= 46e-6, -0.1 * np.exp(-np.clip(time - 46e-6, 0, None) / 0.2e-6), 0)
    up = np.where(time >= 52e-6, 0.1 * np.exp(-np.clip(time - 52e-6, 0, None) / 0.2e-6), 0)
    return final * (1 + down + up)


def make_corner(runs, corner, chosen=17, peaks=(0.02, 0.08, 0.03, 0.01), temps_run=(0, 110)):
    model = runs / "model" / corner
    model.mkdir(parents=True)
    (model / "params.json").write_text(json.dumps({"r_top": 57e3, "chosen_code": chosen}))
    write_csv(model / "circuit.csv", plots.SWEEP_COLUMNS, sweep_rows(chosen))
    write_csv(model / "model.csv", plots.SWEEP_COLUMNS, sweep_rows(chosen, 1.01)[::-1])
    codes = [[code, 7e-6, 0.41, 0.41] + [trim_current(code)] * 4 + [30e-6] for code in range(32)]
    write_csv(model / "blocks_codes.csv", plots.CODE_COLUMNS, codes[16:] + codes[:16])

    for temp in temps_run:
        folder = runs / "supply" / f"{corner}_temp_{temp}"
        folder.mkdir(parents=True)
        supply = np.arange(1.08, 1.33, 0.05)
        slope = 0.05 if temp == 0 else 0.10
        current = 20e-6 * (1 + slope * (supply - 1.2))
        write_table(folder / "supply.txt", {"v-sweep": supply, **{name: current for name in plots.PROBES}})

    wake = runs / "wake" / corner
    wake.mkdir(parents=True)
    time = np.arange(0, 13e-6, 5e-9)
    columns = {"time": time, "v(en)": enable(time, [(5.02e-6, 6.02e-6), (11.02e-6, 11.04e-6)])}
    for name, final, peak in zip(plots.PROBES, FINALS, peaks):
        # a 50% spike after the second edge lies outside the plotted edge's search
        columns[name] = final * (wake_shape(time, 6.02e-6, 11.02e-6, peak) + wake_shape(time, 11.04e-6, 1, 0.5))
        columns[name] = np.where(time < 5.02e-6, final, columns[name])
    # vg pulled to 0 in power-down and pre-charged to 40 mV below its working 0.45 V, o1 held at vdd
    columns["v(xdut.vg)"] = np.where((time >= 5.02e-6) & (time < 6.02e-6), 0.0,
                                     np.where((time >= 6.02e-6) & (time < 6.32e-6), 0.41, 0.45))
    columns["v(xdut.o1)"] = np.where((time >= 5.02e-6) & (time < 6.02e-6), 1.2, 0.85)
    write_table(wake / "wake.txt", columns)
    write_table(wake / "final.txt", dict(zip(plots.PROBES, FINALS)))

    step = runs / "supply_step" / corner
    step.mkdir(parents=True)
    time = np.arange(0, 60e-6, 10e-9)
    columns = {"time": time, "v(vdd)": step_supply(time)}
    columns.update({name: step_current(time, final) for name, final in zip(plots.PROBES, FINALS)})
    write_table(step / "supply_step.txt", columns)


@pytest.fixture
def runs(tmp_path):
    folder = tmp_path / "spec"
    make_corner(folder, "tt", chosen=17, peaks=(0.02, 0.03, 0.03, 0.01))
    make_corner(folder, "fast_hot", chosen=12, peaks=(0.02, 0.09, 0.03, 0.01))
    return folder


def draw(runs, out, *corners):
    out.mkdir(exist_ok=True)
    arguments = ["--runs", str(runs), "--out", str(out), "--label", LABEL]
    if corners:
        arguments += ["--corners", *corners]
    return subprocess.run([sys.executable, "-m", "measure.datasheet_plots", *arguments],
                          cwd=ROOT, capture_output=True, text=True)


def test_mean_current_at_the_chosen_code_and_model_error(runs):
    code, curves = plots.temperature_data(runs, "fast_hot")
    assert code == 12
    assert [curve[0] for curve in curves] == SUPPLIES
    for supply, temps, transistors, model, error in curves:
        assert np.array_equal(temps, TEMPS)
        assert transistors == pytest.approx(base_current(TEMPS, supply, 12, 12), rel=1e-9)
        assert model == pytest.approx(1.01 * transistors, rel=1e-9)
        assert error == pytest.approx(np.full(len(TEMPS), 1.0), abs=1e-6)


def test_trim_transfer_sorted_by_code(runs):
    codes, current = plots.trim_data(runs, "tt")
    assert np.array_equal(codes, np.arange(32))
    assert current == pytest.approx(trim_current(np.arange(32)), rel=1e-9)


def test_supply_change_relative_to_1v2_for_each_temperature(runs):
    curves = plots.supply_data(runs, "tt")
    assert [curve[0] for curve in curves] == [0, 110]
    for (temp, supply, change), slope in zip(curves, [0.05, 0.10]):
        # 1.2 V lies between sweep points, so the reference is interpolated
        assert change == pytest.approx(slope * (supply - 1.2) * 100, abs=1e-9)
        assert change[-1] > 0


def test_supply_run_without_points(tmp_path):
    folder = tmp_path / "supply" / "tt"
    folder.mkdir(parents=True)
    supply = np.linspace(1.08, 1.32, 13)
    write_table(folder / "supply.txt", {"v-sweep": supply, **{name: 20e-6 * supply / 1.2 for name in plots.PROBES}})
    (temp, _, change), = plots.supply_data(tmp_path, "tt")
    assert temp is None
    assert change == pytest.approx((supply / 1.2 - 1) * 100, abs=1e-6)


def test_wake_overshoot_normalised_to_each_final(runs):
    wake = plots.wake_data(runs, "fast_hot")
    assert wake["overshoot"] == pytest.approx(9.0, abs=0.05)
    assert wake["peak_output"] == 1
    assert wake["peak_time"] == pytest.approx(1.0, abs=0.02)
    assert wake["time"][0] <= -0.1 and wake["time"][-1] >= 3.0
    for percent, peak in zip(wake["percent"], (0.02, 0.09, 0.03, 0.01)):
        expected = 100 * wake_shape(6.02e-6 + wake["time"] * 1e-6, 6.02e-6, 11.02e-6, peak)
        assert percent == pytest.approx(expected, abs=1e-3)


def test_wake_nodes_against_their_value_before_the_power_down(runs):
    wake = plots.wake_data(runs, "tt")
    time = wake["time"]
    gate, first_stage = wake["nodes_mv"]["vg"], wake["nodes_mv"]["o1"]
    assert gate[time < 0] == pytest.approx(-450, abs=1e-6)
    assert gate[(time > 0.01) & (time < 0.29)] == pytest.approx(-40, abs=1e-6)
    assert gate[time > 0.31] == pytest.approx(0, abs=1e-6)
    assert first_stage[time < 0] == pytest.approx(350, abs=1e-6)
    assert first_stage[time > 0.01] == pytest.approx(0, abs=1e-6)


def test_fullstep_window_in_us_and_ua(runs):
    step = plots.fullstep_data(runs, "tt")
    assert step["time"][0] == pytest.approx(45.0) and step["time"][-1] == pytest.approx(58.0, abs=0.01)
    assert step["supply"] == pytest.approx(step_supply(step["time"] * 1e-6), abs=1e-9)
    for current, final in zip(step["currents"], FINALS):
        assert current == pytest.approx(step_current(step["time"] * 1e-6, final) * 1e6, rel=1e-8)
        assert np.min(current) == pytest.approx(0.9 * final * 1e6, rel=1e-6)
        assert np.max(current) == pytest.approx(1.1 * final * 1e6, rel=1e-6)


@pytest.mark.parametrize("order", [("tt", "fast_hot"), ("fast_hot", "tt")])
def test_plots_written_and_worst_overshoot_in_either_order(runs, tmp_path, order):
    result = draw(runs, tmp_path / "doc", *order)
    assert result.returncode == 0, result.stderr
    for name in PNGS:
        path = tmp_path / "doc" / name
        assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
        assert path.stat().st_size < 100 * 1024
    match = OVERSHOOT.search(result.stdout)
    assert match and match[2] == "fast_hot"
    assert float(match[1]) == pytest.approx(9.0, abs=0.05)


def remove(path):
    path.unlink()


def replace_text(old, new):
    def change(path):
        path.write_text(path.read_text().replace(old, new, 1))
    return change


def replace_every(old, new):
    def change(path):
        path.write_text(path.read_text().replace(old, new))
    return change


def keep_lines(count):
    def change(path):
        path.write_text("".join(path.read_text().splitlines(keepends=True)[:count]))
    return change


def replace_field(number, value, separator=None):
    def change(path):
        lines = path.read_text().splitlines()
        fields = lines[number].split(separator)
        fields[2] = value
        lines[number] = (separator or " ").join(fields)
        path.write_text("\n".join(lines) + "\n")
    return change


def cut_last_line_end(path):
    path.write_text(path.read_text().rstrip("\n"))


@pytest.mark.parametrize("target, change, message", [
    ("model/tt/model.csv", remove, "missing file"),
    ("model/tt/circuit.csv", replace_text("i3_a", "i4_a"), "columns"),
    ("model/tt/circuit.csv", replace_text("e-05", "e-05x"), "is not a number"),
    ("model/tt/model.csv", replace_field(5, "inf", ","), "non-finite"),
    ("model/tt/circuit.csv", keep_lines(3), "expected at least"),
    ("model/tt/model.csv", replace_text("1.100000000000e+02", "1.050000000000e+02"), "points differ"),
    ("model/tt/blocks_codes.csv", keep_lines(20), "expected at least 32"),
    ("model/tt/blocks_codes.csv", replace_text("3.100000000000e+01", "3.000000000000e+01"), "not exactly 0 to 31"),
    ("model/tt/params.json", replace_text("chosen_code", "code"), "chosen_code"),
    ("supply/tt_temp_0/supply.txt", replace_field(3, "nan"), "non-finite"),
    ("supply/tt_temp_0/supply.txt", replace_text("i(vam2)", "i(vam9)"), "no column 'i(vam2)'"),
    ("supply/tt_temp_0/supply.txt", keep_lines(2), "at least 3 points"),
    ("wake/tt/wake.txt", cut_last_line_end, "truncated"),
    ("wake/tt/wake.txt", keep_lines(1200), "no rising edge"),
    ("wake/tt/wake.txt", replace_text("v(xdut.vg)", "v(xdut.vx)"), "no column 'v(xdut.vg)'"),
    ("wake/tt/final.txt", replace_text("\n", "\n2e-05 2e-05 2e-05 2e-05\n"), "expected one row"),
    ("supply_step/tt/supply_step.txt", replace_text("i(vam3)", "i(vam8)"), "no column 'i(vam3)'"),
    ("supply_step/tt/supply_step.txt", keep_lines(5000), "not 45 to 58 us"),
    ("supply_step/tt/supply_step.txt", replace_every("1.080000000e+00", "1.200000000e+00"), "expected a step"),
    ("supply_step/tt/supply_step.txt", cut_last_line_end, "truncated"),
])
def test_bad_input_fails_naming_the_file_and_leaves_no_plot(runs, tmp_path, target, change, message):
    path = runs / target
    change(path)
    out = tmp_path / "doc"
    out.mkdir()
    (out / "plot_trim.png").write_bytes(b"previous")

    result = draw(runs, out, "tt", "fast_hot")
    assert result.returncode != 0
    assert len(result.stderr.strip().splitlines()) == 1, result.stderr
    assert str(path) in result.stderr and message in result.stderr
    assert sorted(item.name for item in out.iterdir()) == ["plot_trim.png"]
    assert (out / "plot_trim.png").read_bytes() == b"previous"


@pytest.mark.parametrize("bench", ["model", "wake", "supply_step"])
def test_missing_corner_folder_fails(runs, tmp_path, bench):
    for item in (runs / bench / "fast_hot").iterdir():
        item.unlink()
    (runs / bench / "fast_hot").rmdir()
    result = draw(runs, tmp_path / "doc", "tt", "fast_hot")
    assert result.returncode != 0
    assert f"{runs / bench / 'fast_hot'}: missing corner folder" in result.stderr
    assert not list((tmp_path / "doc").iterdir())


def test_missing_supply_corner_fails(runs):
    with pytest.raises(MeasureError, match="supply/slow_cold: missing corner folder"):
        plots.supply_data(runs, "slow_cold")


def test_default_corners_need_all_five(runs, tmp_path):
    result = draw(runs, tmp_path / "doc")
    assert result.returncode != 0
    assert "model/slow_cold: missing corner folder" in result.stderr
