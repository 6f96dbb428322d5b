"""Datasheet plots drawn from the bench folders of one sign-off run.

Every input is read and checked before the first figure is drawn, and each PNG
is written under a temporary name and renamed, so a refused input leaves the
plots of the previous run in place.
"""

import argparse
import json
import math
import re
from io import BytesIO
from pathlib import Path

import numpy as np
from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.figure import Figure
from matplotlib.lines import Line2D
from PIL import Image

from measure.settle import trigger_time
from measure.table import MeasureError, main_guard, read_table, read_text, write_atomic

CORNERS = ["tt", "slow_cold", "fast_hot", "ss_bcs_cold", "ff_wcs_hot_low"]
COLOURS = ["#1f77b4", "#2ca02c", "#d62728", "#9467bd", "#ff7f0e", "#8c564b", "#e377c2", "#17becf"]
SWEEP_COLUMNS = ["temp_c", "vdd_v", "code", "i0_a", "i1_a", "i2_a", "i3_a"]
CODE_COLUMNS = ["code", "iloop_a", "vr_v", "vg_v", "i0_a", "i1_a", "i2_a", "i3_a", "isup_a"]
OUTPUT_COLUMNS = ["i0_a", "i1_a", "i2_a", "i3_a"]
PROBES = ["i(vam0)", "i(vam1)", "i(vam2)", "i(vam3)"]
PRECHARGED = {"vg": "v(xdut.vg)", "o1": "v(xdut.o1)"}
CODES = 32
TARGET_UA = 20.0
NOMINAL_VDD = 1.2

# the edge after 1 us of power-down, searched where the wake bench's post searches it
WAKE_AFTER = 6e-6
WAKE_STOP = 11e-6
WINDOW_BEFORE = 0.1e-6
WINDOW_AFTER = 3e-6
BAND = 0.01

# the full-range step down and back up, where the supply step bench's post line places it
FULLSTEP_FROM = 45e-6
FULLSTEP_TO = 58e-6
FULLSTEP_LOW = 1.08
FULLSTEP_HIGH = 1.32

SIZE = (6.4, 4.0)
DPI = 100


# inputs

def read_csv(path, columns, least_rows):
    path = Path(path)
    text = read_text(path)
    if not text.endswith("\n"):
        raise MeasureError(f"{path}: last line has no line end, the file looks truncated")

    lines = text.splitlines()
    header = [name.strip() for name in lines[0].split(",")]
    if header != columns:
        raise MeasureError(f"{path}:1: columns {','.join(header)}, expected {','.join(columns)}")

    rows = []
    for number, line in enumerate(lines[1:], 2):
        if not line.strip():
            continue
        fields = line.split(",")
        if len(fields) != len(columns):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, the header has {len(columns)}")
        row = []
        for field in fields:
            try:
                value = float(field)
            except ValueError:
                raise MeasureError(f"{path}:{number}: {field.strip()!r} is not a number") from None
            if not math.isfinite(value):
                raise MeasureError(f"{path}:{number}: non-finite value {field.strip()!r}")
            row.append(value)
        rows.append(row)
    if len(rows) < least_rows:
        raise MeasureError(f"{path}: {len(rows)} rows, expected at least {least_rows}")

    data = np.array(rows)
    return {name: data[:, index] for index, name in enumerate(columns)}


def mean_output(columns, names):
    return np.mean([columns[name] for name in names], axis=0)


def corner_folder(runs, bench, corner):
    folder = runs / bench / corner
    if not folder.is_dir():
        raise MeasureError(f"{folder}: missing corner folder")
    return folder


def chosen_code(path):
    try:
        params = json.loads(path.read_text())
    except FileNotFoundError:
        raise MeasureError(f"{path}: missing file") from None
    except (OSError, UnicodeDecodeError, json.JSONDecodeError):
        raise MeasureError(f"{path}: not a readable JSON file") from None
    code = params.get("chosen_code") if isinstance(params, dict) else None
    if not isinstance(code, int) or isinstance(code, bool) or not 0 <= code < CODES:
        raise MeasureError(f"{path}: chosen_code is {code!r}, expected an integer from 0 to {CODES - 1}")
    return code


def point_keys(columns):
    return [(round(t, 6), round(v, 6), round(c)) for t, v, c in
            zip(columns["temp_c"], columns["vdd_v"], columns["code"])]


def temperature_data(runs, corner):
    folder = corner_folder(runs, "model", corner)
    code = chosen_code(folder / "params.json")
    circuit = read_csv(folder / "circuit.csv", SWEEP_COLUMNS, 4)
    model = read_csv(folder / "model.csv", SWEEP_COLUMNS, 4)

    if sorted(point_keys(circuit)) != sorted(point_keys(model)):
        raise MeasureError(f"{folder / 'model.csv'}: points differ from those of {folder / 'circuit.csv'}")

    # one curve per supply, model points in the circuit's order
    keys = point_keys(circuit)
    model_at = dict(zip(point_keys(model), mean_output(model, OUTPUT_COLUMNS)))
    chosen = circuit["code"] == code
    supplies = sorted(set(np.round(circuit["vdd_v"][chosen], 6)))
    if not supplies:
        raise MeasureError(f"{folder / 'circuit.csv'}: no row at the chosen code {code}")
    curves = []
    for supply in supplies:
        rows = chosen & np.isclose(circuit["vdd_v"], supply)
        order = np.argsort(circuit["temp_c"][rows])
        temps = circuit["temp_c"][rows][order]
        if len(set(temps)) < 2:
            raise MeasureError(f"{folder / 'circuit.csv'}: fewer than two temperatures at code {code} and {supply:g} V")
        transistors = mean_output(circuit, OUTPUT_COLUMNS)[rows][order]
        behaviour = np.array([model_at[keys[index]] for index in np.flatnonzero(rows)[order]])
        curves.append((supply, temps, transistors, behaviour, (behaviour / transistors - 1) * 100))
    return code, curves


def trim_data(runs, corner):
    folder = corner_folder(runs, "model", corner)
    path = folder / "blocks_codes.csv"
    table = read_csv(path, CODE_COLUMNS, CODES)
    order = np.argsort(table["code"])
    codes = table["code"][order]
    if not np.array_equal(codes, np.arange(CODES)):
        raise MeasureError(f"{path}: codes are not exactly 0 to {CODES - 1}")
    return codes, mean_output(table, OUTPUT_COLUMNS)[order]


def supply_folders(runs, corner):
    # a supply bench run at several temperatures leaves one folder per point (tt_temp_0)
    bench = runs / "supply"
    pattern = re.compile(re.escape(corner) + r"(?:_temp_(-?[0-9.]+))?")
    found = []
    if bench.is_dir():
        for folder in bench.iterdir():
            match = pattern.fullmatch(folder.name)
            if match and folder.is_dir():
                found.append((float(match[1]) if match[1] else None, folder))
    if not found:
        raise MeasureError(f"{bench / corner}: missing corner folder, and no {corner}_temp_* beside it")
    return sorted(found, key=lambda item: -math.inf if item[0] is None else item[0])


def supply_data(runs, corner):
    curves = []
    for temp, folder in supply_folders(runs, corner):
        table = read_table(folder / "supply.txt")
        supply = table.real(table.names[0])
        current = np.mean([table.real(name) for name in PROBES], axis=0)
        if table.rows < 3:
            raise MeasureError(f"{table.path}: {table.rows} rows, expected a supply sweep of at least 3 points")
        if np.any(np.diff(supply) <= 0):
            raise MeasureError(f"{table.path}: supply column {table.names[0]!r} does not rise")
        if not supply[0] <= NOMINAL_VDD <= supply[-1]:
            raise MeasureError(f"{table.path}: sweep {supply[0]:g} to {supply[-1]:g} V misses {NOMINAL_VDD} V")
        reference = np.interp(NOMINAL_VDD, supply, current)
        if reference <= 0:
            raise MeasureError(f"{table.path}: output current at {NOMINAL_VDD} V is not positive")
        curves.append((temp, supply, (current / reference - 1) * 100))
    return curves


def wake_data(runs, corner):
    folder = corner_folder(runs, "wake", corner)
    table = read_table(folder / "wake.txt")
    time = table.real("time")
    enable = table.real("v(en)")
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{table.path}: column 'time' goes backwards")

    finals = read_table(folder / "final.txt")
    if finals.rows != 1:
        raise MeasureError(f"{finals.path}: {finals.rows} rows, expected one row of final values")
    final = [float(finals.real(name)[0]) for name in PROBES]
    if any(value <= 0 for value in final):
        raise MeasureError(f"{finals.path}: final currents must be positive")

    edge = trigger_time(time, enable, 0.5 * np.max(enable), WAKE_AFTER)
    if edge is None or edge >= WAKE_STOP:
        raise MeasureError(f"{table.path}: no rising edge of v(en) between {WAKE_AFTER * 1e6:g} and {WAKE_STOP * 1e6:g} us")
    if time[-1] < edge + WINDOW_AFTER:
        raise MeasureError(f"{table.path}: ends at {time[-1] * 1e6:g} us, before {(edge + WINDOW_AFTER) * 1e6:g} us")

    # one sample past each end, so that a coarse time step still reaches the plot's edges
    first = max(int(np.searchsorted(time, edge - WINDOW_BEFORE)) - 1, 0)
    last = int(np.searchsorted(time, edge + WINDOW_AFTER, side="right")) + 1
    window = slice(first, last)
    after = (time >= edge) & (time <= WAKE_STOP)
    ratios = [table.real(name) / value for name, value in zip(PROBES, final)]

    # pre-charged nodes against their value before the power-down that precedes the edge
    falls = np.flatnonzero((enable[:-1] >= 0.5 * np.max(enable)) & (enable[1:] < 0.5 * np.max(enable)))
    falls = falls[time[falls] < edge]
    if len(falls) == 0:
        raise MeasureError(f"{table.path}: no falling edge of v(en) before the rising edge at {edge * 1e6:g} us")
    # 20 ns ahead of the crossing, before the power-down switches act
    running = max(int(np.searchsorted(time, time[falls[-1]] - 20e-9)) - 1, 0)
    nodes = {}
    for node, column in PRECHARGED.items():
        voltage = table.real(column)
        nodes[node] = (voltage[window] - voltage[running]) * 1e3

    # overshoot as measure.settle counts it, never below 0
    overshoot, peak_output, peak_time = 0.0, 0, edge
    for index, ratio in enumerate(ratios):
        top = int(np.argmax(np.where(after, ratio, -np.inf)))
        excess = (ratio[top] - 1) * 100
        if excess > overshoot:
            overshoot, peak_output, peak_time = excess, index, time[top]
    return {
        "time": (time[window] - edge) * 1e6,
        "percent": [ratio[window] * 100 for ratio in ratios],
        "nodes_mv": nodes,
        "overshoot": overshoot,
        "peak_output": peak_output,
        "peak_time": (peak_time - edge) * 1e6,
    }


def fullstep_data(runs, corner):
    folder = corner_folder(runs, "supply_step", corner)
    table = read_table(folder / "supply_step.txt")
    time = table.real("time")
    supply = table.real("v(vdd)")
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{table.path}: column 'time' goes backwards")
    if time[0] > FULLSTEP_FROM or time[-1] < FULLSTEP_TO:
        raise MeasureError(f"{table.path}: covers {time[0] * 1e6:g} to {time[-1] * 1e6:g} us, "
                           f"not {FULLSTEP_FROM * 1e6:g} to {FULLSTEP_TO * 1e6:g} us")

    window = (time >= FULLSTEP_FROM) & (time <= FULLSTEP_TO)
    if np.count_nonzero(window) < 3:
        raise MeasureError(f"{table.path}: fewer than three samples from {FULLSTEP_FROM * 1e6:g} to {FULLSTEP_TO * 1e6:g} us")
    lowest, highest = np.min(supply[window]), np.max(supply[window])
    if lowest > FULLSTEP_LOW + 0.01 or highest < FULLSTEP_HIGH - 0.01:
        raise MeasureError(f"{table.path}: supply spans {lowest:g} to {highest:g} V from {FULLSTEP_FROM * 1e6:g} "
                           f"to {FULLSTEP_TO * 1e6:g} us, expected a step from {FULLSTEP_HIGH:g} to {FULLSTEP_LOW:g} V")
    return {
        "time": time[window] * 1e6,
        "supply": supply[window],
        "currents": [table.real(name)[window] * 1e6 for name in PROBES],
    }


# figures

def palette(corners):
    # the usual corners keep their colours whichever of them are drawn
    spare = iter(COLOURS[len(CORNERS):] * len(corners))
    return {corner: COLOURS[CORNERS.index(corner)] if corner in CORNERS else next(spare) for corner in corners}


def new_figure(rows=1, **options):
    figure = Figure(figsize=SIZE)
    FigureCanvasAgg(figure)
    return figure, figure.subplots(rows, 1, **options)


def side_legend(axes, handles=None):
    axes.legend(handles=handles, fontsize=7, loc="upper left", bbox_to_anchor=(1.02, 1.0), frameon=False)


def finish(figure, title, label):
    figure.suptitle(title, fontsize=10)
    figure.text(0.01, 0.01, label, fontsize=7, color="0.35")
    drawn = BytesIO()
    figure.savefig(drawn, format="png", dpi=DPI)

    # a 128-colour palette keeps each plot near a quarter of its RGBA size in the repository
    reduced = Image.open(drawn).convert("RGB").quantize(colors=128, method=Image.Quantize.MEDIANCUT)
    packed = BytesIO()
    reduced.save(packed, format="png", optimize=True)
    return packed.getvalue()


def style_axes(*axes_list):
    for axes in axes_list:
        axes.tick_params(labelsize=7)
        axes.grid(True, linewidth=0.3)


def temperature_plot(data, label):
    figure, (top, bottom) = new_figure(2, sharex=True, gridspec_kw={"height_ratios": [3, 1.2]})
    figure.subplots_adjust(left=0.11, right=0.72, top=0.9, bottom=0.15, hspace=0.08)
    colours = palette(data)
    markers = ["o", "^", "s", "v", "D"]
    supplies = sorted({supply for _, curves in data.values() for supply, *_ in curves})
    marker_of = {supply: markers[index % len(markers)] for index, supply in enumerate(supplies)}

    for corner, (_, curves) in data.items():
        for supply, temps, transistors, model, error in curves:
            marker = marker_of[supply]
            top.plot(temps, transistors * 1e6, color=colours[corner], marker=marker, markersize=3.5, linewidth=1.0)
            top.plot(temps, model * 1e6, color=colours[corner], linestyle="--", linewidth=1.0)
            bottom.plot(temps, error, color=colours[corner], marker=marker, markersize=2.5, linewidth=0.8)

    top.set_ylabel("output current (uA)", fontsize=8)
    bottom.set_ylabel("model error (%)", fontsize=8)
    bottom.set_xlabel("temperature (C)", fontsize=8)
    bottom.axhline(0, color="0.5", linewidth=0.6)
    style_axes(top, bottom)

    handles = [Line2D([], [], color=colours[corner], label=f"{corner} (code {code})")
               for corner, (code, _) in data.items()]
    handles += [Line2D([], [], color="0.2", marker="o", markersize=3.5, label="transistors"),
                Line2D([], [], color="0.2", linestyle="--", label="Verilog-A model")]
    handles += [Line2D([], [], color="0.2", linestyle="none", marker=marker, markersize=3.5, label=f"{supply:g} V")
                for supply, marker in marker_of.items()]
    side_legend(top, handles)
    return finish(figure, "Mean output current against temperature at the trimmed code", label)


def trim_plot(data, codes, label):
    figure, axes = new_figure()
    figure.subplots_adjust(left=0.11, right=0.97, top=0.9, bottom=0.18)
    colours = palette(data)
    for corner, (code_axis, current) in data.items():
        chosen = codes[corner]
        axes.plot(code_axis, current * 1e6, color=colours[corner], marker="o", markersize=2.5, linewidth=1.0,
                  label=f"{corner} (code {chosen})")
        axes.plot(chosen, current[chosen] * 1e6, color=colours[corner], marker="o", markersize=7,
                  markerfacecolor="none", linestyle="none")

    axes.axhline(TARGET_UA, color="0.3", linewidth=0.8, linestyle=":")
    axes.text(0.3, TARGET_UA, f"{TARGET_UA:g} uA", fontsize=7, va="bottom", color="0.3")
    axes.set_xlabel("trim code (open circle: code chosen at 27 C and 1.2 V)", fontsize=8)
    axes.set_ylabel("mean output current (uA)", fontsize=8)
    axes.set_xlim(-0.5, CODES - 0.5)
    style_axes(axes)
    axes.legend(fontsize=7, frameon=False)
    return finish(figure, "Trim transfer at 27 C and 1.2 V, outputs at 0.675 V", label)


def supply_plot(data, label):
    figure, axes = new_figure()
    figure.subplots_adjust(left=0.12, right=0.72, top=0.9, bottom=0.15)
    colours = palette(data)
    styles = ["-", "--", "-.", ":"]
    temps = sorted({temp for curves in data.values() for temp, *_ in curves if temp is not None})
    style_of = {temp: styles[index % len(styles)] for index, temp in enumerate(temps)}

    for corner, curves in data.items():
        for temp, supply, change in curves:
            axes.plot(supply, change, color=colours[corner], linestyle=style_of.get(temp, "-"), linewidth=1.0)

    axes.axhline(0, color="0.5", linewidth=0.6)
    axes.axvline(NOMINAL_VDD, color="0.5", linewidth=0.6, linestyle=":")
    axes.set_xlabel("supply (V)", fontsize=8)
    axes.set_ylabel(f"mean output current, change from {NOMINAL_VDD} V (%)", fontsize=8)
    style_axes(axes)

    handles = [Line2D([], [], color=colours[corner], label=corner) for corner in data]
    handles += [Line2D([], [], color="0.2", linestyle=style, label=f"{temp:g} C") for temp, style in style_of.items()]
    side_legend(axes, handles)
    return finish(figure, "Supply sensitivity after the trim", label)


def largest_overshoot(data):
    return max(data, key=lambda corner: data[corner]["overshoot"])


def wake_plot(data, label):
    worst = largest_overshoot(data)
    figure, (axes, bottom) = new_figure(2, sharex=True, gridspec_kw={"height_ratios": [2.2, 1]})
    figure.subplots_adjust(left=0.11, right=0.72, top=0.9, bottom=0.13, hspace=0.08)
    colours = palette(data)
    axes.axhspan(100 - BAND * 100, 100 + BAND * 100, color="0.8", label=f"+-{BAND * 100:g}% of final")

    for corner, wake in data.items():
        if corner != worst:
            axes.plot(wake["time"], wake["percent"][0], color=colours[corner], linewidth=0.7, label=f"{corner} iout0")
    styles = ["-", "--", "-.", ":"]
    for output, percent in enumerate(data[worst]["percent"]):
        axes.plot(data[worst]["time"], percent, color=colours[worst], linewidth=1.4,
                  linestyle=styles[output % len(styles)], label=f"{worst} iout{output}")

    peak = data[worst]
    top = 100 + peak["overshoot"]
    axes.plot(peak["peak_time"], top, marker="v", color="black", markersize=5, linestyle="none")
    axes.annotate(f"+{peak['overshoot']:.2f}% (iout{peak['peak_output']})", (peak["peak_time"], top),
                  xytext=(6, 4), textcoords="offset points", fontsize=7)

    node_styles = {"vg": "-", "o1": "--"}
    for corner, wake in data.items():
        for node, millivolts in wake["nodes_mv"].items():
            bottom.plot(wake["time"], millivolts, color=colours[corner], linewidth=0.8, linestyle=node_styles[node])

    axes.set_xlim(-WINDOW_BEFORE * 1e6, WINDOW_AFTER * 1e6)
    axes.set_ylim(-5, max(110, top + 8))
    bottom.set_ylim(-500, 450)
    axes.set_ylabel("output current (% of final)", fontsize=8)
    bottom.set_ylabel("node - working (mV)", fontsize=8)
    bottom.set_xlabel("time after the enable edge (us)", fontsize=8)
    style_axes(axes, bottom)
    side_legend(axes)
    side_legend(bottom, [Line2D([], [], color="0.2", linestyle=style, label=f"{node}, pre-charged")
                         for node, style in node_styles.items()])
    return finish(figure, f"Wake-up after 1 us of power-down, {worst} overshoots most", label)


def fullstep_plot(data, label):
    figure, (top, bottom) = new_figure(2, sharex=True, gridspec_kw={"height_ratios": [1, 2.5]})
    figure.subplots_adjust(left=0.11, right=0.72, top=0.9, bottom=0.15, hspace=0.08)
    colours = palette(data)
    styles = ["-", "--", "-.", ":"]
    for corner, step in data.items():
        top.plot(step["time"], step["supply"], color=colours[corner], linewidth=1.0)
        for output, current in enumerate(step["currents"]):
            bottom.plot(step["time"], current, color=colours[corner], linewidth=0.9,
                        linestyle=styles[output % len(styles)])

    top.set_ylabel("supply (V)", fontsize=8)
    bottom.set_ylabel("output current (uA)", fontsize=8)
    bottom.set_xlabel("time (us)", fontsize=8)
    style_axes(top, bottom)

    handles = [Line2D([], [], color=colours[corner], label=corner) for corner in data]
    handles += [Line2D([], [], color="0.2", linestyle=styles[output], label=f"iout{output}")
                for output in range(len(PROBES))]
    side_legend(top, handles)
    return finish(figure, f"Supply step {FULLSTEP_HIGH:g} to {FULLSTEP_LOW:g} V and back, 100 ns edges", label)


def main():
    parser = argparse.ArgumentParser(prog="python3 -m measure.datasheet_plots", description=__doc__.splitlines()[0])
    parser.add_argument("--runs", default="build/signoff/cobble_bias/spec",
                        help="folder of the run's bench folders (default: %(default)s)")
    parser.add_argument("--corners", nargs="+", default=CORNERS, help="corners to draw (default: %(default)s)")
    parser.add_argument("--out", default="doc", help="folder for the PNGs (default: %(default)s)")
    parser.add_argument("--label", required=True, help="the run, named on every plot")
    options = parser.parse_args()

    runs = Path(options.runs)
    if not runs.is_dir():
        raise MeasureError(f"{runs}: run folder does not exist")
    out = Path(options.out)
    if not out.is_dir():
        raise MeasureError(f"{out}: output folder does not exist")
    if len(set(options.corners)) != len(options.corners):
        raise MeasureError(f"--corners names a corner twice: {' '.join(options.corners)}")

    # every input before the first figure
    temperature = {corner: temperature_data(runs, corner) for corner in options.corners}
    trim = {corner: trim_data(runs, corner) for corner in options.corners}
    supply = {corner: supply_data(runs, corner) for corner in options.corners}
    wake = {corner: wake_data(runs, corner) for corner in options.corners}
    fullstep = {corner: fullstep_data(runs, corner) for corner in options.corners}
    codes = {corner: code for corner, (code, _) in temperature.items()}

    plots = {
        "plot_temperature.png": temperature_plot(temperature, options.label),
        "plot_trim.png": trim_plot(trim, codes, options.label),
        "plot_supply.png": supply_plot(supply, options.label),
        "plot_wake.png": wake_plot(wake, options.label),
        "plot_fullstep.png": fullstep_plot(fullstep, options.label),
    }
    for name, content in plots.items():
        path = out / name
        write_atomic(path, content)
        print(f"{path}: {len(content) // 1024} kB")
    worst = largest_overshoot(wake)
    print(f"largest overshoot after 1 us of power-down: {wake[worst]['overshoot']:.3f}% at {worst}")


if __name__ == "__main__":
    main_guard(main)
