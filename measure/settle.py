"""Settling time of the output currents after a rising trigger edge.

The trigger time is the first upward crossing of fraction x level on the
trigger column at or after the start time. An output has settled at the last
instant its error leaves the band (a fraction of the final value) for good,
interpolated between samples. A run's figure is the latest output, and the
overall figure is the worst run. Outputs that never leave the band after the
trigger are an error, unless --settled-ok says that this can happen (the
supply ramp of the start-up bench can be slower than the circuit).

With --peak NAME it also prints the largest overshoot in the same windows: the
highest sample of any output, as a percentage above that output's final value
(for a negative final value, the most negative sample). An output that never
passes its final value gives 0, so the figure is never negative.
"""

import argparse

import numpy as np

from measure.table import MeasureError, add_folder_option, main_guard, read_table, report, run_folder

UNITS = {"s": 1.0, "ms": 1e3, "us": 1e6, "ns": 1e9}


def trigger_time(time, signal, threshold, start):
    below = signal[:-1] < threshold
    reached = signal[1:] >= threshold
    for index in np.flatnonzero(below & reached):
        fraction = (threshold - signal[index]) / (signal[index + 1] - signal[index])
        crossing = time[index] + fraction * (time[index + 1] - time[index])
        if crossing >= start:
            return crossing
    return None


def exit_time(time, error, limit):
    outside = np.flatnonzero(error > limit)
    if outside.size == 0:
        return None
    last = outside[-1]
    fraction = (error[last] - limit) / (error[last] - error[last + 1])
    return time[last] + fraction * (time[last + 1] - time[last])


def edge_window(table, options, start, stop):
    time = table.real(options.time)
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{table.path}: column {options.time!r} goes backwards")
    threshold = options.fraction * options.level
    trigger = table.real(options.trigger)

    begin = trigger_time(time, trigger, threshold, start)
    if begin is None:
        raise MeasureError(
            f"{table.path}: {options.trigger} never rises through {threshold:g} after t = {start:g} s"
        )

    window = (time >= begin) & (time <= stop)
    if np.count_nonzero(window) < 2:
        raise MeasureError(f"{table.path}: fewer than two samples between the trigger at {begin:g} s and the end")
    return time, begin, window


def peak_overshoot(table, options, final, start, stop):
    """Largest excursion past the final value after the edge, in percent of it, at least 0."""
    _, _, window = edge_window(table, options, start, stop)
    worst = 0.0
    for name, target in zip(options.outputs, final):
        ratio = table.real(name)[window] / target
        worst = max(worst, (float(np.max(ratio)) - 1.0) * 100.0)
    return worst


def settling_time(table, options, final, start, stop):
    time, begin, window = edge_window(table, options, start, stop)
    settled = begin
    for name, target in zip(options.outputs, final):
        error = np.abs(table.real(name)[window] - target)
        limit = options.band * abs(target)
        if error[-1] > limit:
            raise MeasureError(
                f"{table.path}: {name} is still outside +-{options.band * 100:g}% of {target:g} "
                f"at the end (t = {time[window][-1]:g} s)"
            )
        leave = exit_time(time[window], error, limit)
        if leave is not None:
            settled = max(settled, leave)

    # nothing moving after the trigger points at a wrong trigger or final value
    if settled == begin and not options.settled_ok:
        raise MeasureError(
            f"{table.path}: no output is outside its band after the trigger at {begin:g} s, "
            "check the trigger and the final values"
        )
    return settled - begin


def final_values(folder, options):
    if options.final_value is not None:
        if options.final_value == 0:
            raise MeasureError("--final-value must not be zero, the band is relative to it")
        return [options.final_value] * len(options.outputs)

    table = read_table(folder / options.final)
    if table.rows != 1:
        raise MeasureError(f"{table.path}: {table.rows} rows, expected one row of final values")
    values = [float(table.real(name)[0]) for name in options.outputs]
    for name, value in zip(options.outputs, values):
        if value == 0:
            raise MeasureError(f"{table.path}: final value of {name} is zero, the band is relative to it")
    return values


def per_run(values, count, option):
    if len(values) == 1:
        return values * count
    if len(values) != count:
        raise MeasureError(f"{option} takes one value or one per run ({count}), got {len(values)}")
    return values


def parse_run(text):
    name, equals, path = text.partition("=")
    if not equals:
        return None, text
    if not name or not path:
        raise MeasureError(f"--run {text!r}: expected FILE or NAME=FILE")
    return name, path


def main():
    parser = argparse.ArgumentParser(prog="python3 -m measure.settle", description=__doc__.splitlines()[0])
    add_folder_option(parser)
    parser.add_argument("--run", action="append", required=True, metavar="[NAME=]FILE",
                        help="transient table, repeatable; with NAME the run's own figure is printed under NAME")
    finals = parser.add_mutually_exclusive_group(required=True)
    finals.add_argument("--final", metavar="FILE", help="one-row table of final values, one column per output")
    finals.add_argument("--final-value", type=float, metavar="AMPS", help="final value shared by every output")
    parser.add_argument("--name", required=True, help="name of the worst-case figure, e.g. settle_us")
    parser.add_argument("--trigger", required=True, help="trigger column, e.g. v(en)")
    parser.add_argument("--level", type=float, required=True, help="trigger full-scale level, e.g. vdd")
    parser.add_argument("--fraction", type=float, default=0.5, help="trigger threshold as a fraction of --level")
    parser.add_argument("--after", type=float, nargs="+", default=[0.0], metavar="SECONDS",
                        help="earliest trigger time, one value or one per run")
    parser.add_argument("--stop", type=float, nargs="+", default=[np.inf], metavar="SECONDS",
                        help="end of the observation window, one value or one per run (default: end of table)")
    parser.add_argument("--outputs", nargs="+", default=["i0", "i1", "i2", "i3"], help="output current columns")
    parser.add_argument("--time", default="time", help="time column")
    parser.add_argument("--band", type=float, default=0.01, help="settling band as a fraction of the final value")
    parser.add_argument("--unit", choices=UNITS, default="us", help="unit of the printed figures")
    parser.add_argument("--peak", metavar="NAME",
                        help="also print the worst overshoot above the final value, in percent, under NAME")
    parser.add_argument("--settled-ok", action="store_true",
                        help="outputs already inside the band at the trigger give 0 (a slow supply ramp)")
    options = parser.parse_args()

    if not 0 < options.band < 1:
        raise MeasureError("--band must lie between 0 and 1")
    if options.fraction <= 0:
        raise MeasureError("--fraction must be positive")

    folder = run_folder(options.dir)
    runs = [parse_run(text) for text in options.run]
    starts = per_run(options.after, len(runs), "--after")
    stops = per_run(options.stop, len(runs), "--stop")
    final = final_values(folder, options)

    names = [options.name] + [name for name, _ in runs if name] + ([options.peak] if options.peak else [])
    if len(set(names)) != len(names):
        raise MeasureError(f"figure names must differ: {' '.join(names)}")

    scale = UNITS[options.unit]
    figures = []
    peaks = []
    for (name, path), start, stop in zip(runs, starts, stops):
        if stop <= start:
            raise MeasureError(f"{path}: window ends at {stop:g} s, before its start at {start:g} s")
        table = read_table(folder / path)
        seconds = settling_time(table, options, final, start, stop)
        figures.append((name, seconds * scale))
        peaks.append(peak_overshoot(table, options, final, start, stop))

    worst = max(value for _, value in figures)
    lines = [(options.name, worst)] + [(name, value) for name, value in figures if name]
    if options.peak:
        lines.append((options.peak, max(peaks)))
    report(lines)


if __name__ == "__main__":
    main_guard(main)
