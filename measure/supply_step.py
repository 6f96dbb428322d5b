"""Output deviation and settling after supply steps and brown-outs.

Each window runs from an edge's start to the next edge. An output's final
value is its time-weighted mean over the last part of the window (0.5 us by
default). After a brown-out the figures count from the moment the supply rises
back through the recovery level.
"""

import argparse

import numpy as np

from measure.settle import exit_time, trigger_time
from measure.table import MeasureError, add_folder_option, main_guard, read_table, report, run_folder

PROBES = ["i(vam0)", "i(vam1)", "i(vam2)", "i(vam3)"]

# a corner whose own supply is the recovery level only just reaches it, so the level is lowered by 1 uV
LEVEL_SLACK = 1e-6


class Run:
    def __init__(self, table, options):
        self.path = table.path
        self.time = table.real(options.time)
        self.supply = table.real(options.supply)
        self.currents = [table.real(name) for name in options.outputs]
        self.names = options.outputs
        self.span = options.final_span
        self.band = options.band
        if table.rows < 2:
            raise MeasureError(f"{self.path}: {table.rows} row, expected a transient")
        if np.any(np.diff(self.time) < 0):
            raise MeasureError(f"{self.path}: column {options.time!r} goes backwards")

    def check_window(self, start, stop):
        first, last = self.time[0], self.time[-1]
        for moment in (start, stop):
            if not first <= moment <= last:
                raise MeasureError(f"{self.path}: edge time {moment:g} s lies outside the table ({first:g} to {last:g} s)")
        if stop - self.span < start:
            raise MeasureError(
                f"{self.path}: window {start:g} to {stop:g} s is shorter than the {self.span:g} s of its final value"
            )

    def finals(self, stop):
        begin = stop - self.span
        inside = (self.time > begin) & (self.time < stop)
        if np.count_nonzero(inside) < 2:
            raise MeasureError(f"{self.path}: fewer than two samples from {begin:g} to {stop:g} s")
        time = np.concatenate([[begin], self.time[inside]])
        values = []
        for name, current in zip(self.names, self.currents):
            samples = np.interp(time, self.time, current)
            mean = float(np.sum(np.diff(time) * (samples[1:] + samples[:-1]) / 2) / (time[-1] - begin))
            if mean <= 0:
                raise MeasureError(f"{self.path}: final value of {name} before {stop:g} s is {mean:g}, expected a positive current")
            values.append(mean)
        return values

    def after(self, start, stop):
        # the next edge starts at stop, so its sample is left out
        window = (self.time >= start) & (self.time < stop)
        if np.count_nonzero(window) < 2:
            raise MeasureError(f"{self.path}: fewer than two samples from {start:g} to {stop:g} s")
        return window

    def deviation(self, start, stop):
        window = self.after(start, stop)
        worst = 0.0
        for current, final in zip(self.currents, self.finals(stop)):
            worst = max(worst, float(np.max(np.abs(current[window] - final))) / final * 100)
        return worst

    def overshoot(self, start, stop):
        window = self.after(start, stop)
        worst = 0.0
        for current, final in zip(self.currents, self.finals(stop)):
            worst = max(worst, (float(np.max(current[window])) / final - 1) * 100)
        return worst

    def settling(self, start, stop):
        window = self.after(start, stop)
        time = self.time[window]
        settled = start
        for name, current, final in zip(self.names, self.currents, self.finals(stop)):
            error = np.abs(current[window] - final)
            limit = self.band * final
            if error[-1] > limit:
                raise MeasureError(f"{self.path}: {name} is still outside +-{self.band * 100:g}% of {final:g} before {stop:g} s")
            leave = exit_time(time, error, limit)
            if leave is not None:
                settled = max(settled, leave)
        return settled - start

    def recovery(self, start, stop, level):
        moment = trigger_time(self.time, self.supply, level - LEVEL_SLACK, start)
        if moment is None or moment >= stop:
            raise MeasureError(f"{self.path}: supply does not rise back through {level:g} V between {start:g} and {stop:g} s")
        return moment


def main():
    parser = argparse.ArgumentParser(prog="python3 -m measure.supply_step", description=__doc__.splitlines()[0])
    add_folder_option(parser)
    parser.add_argument("--table", required=True, help="transient table written by the bench")
    parser.add_argument("--step", nargs=2, type=float, action="append", required=True, metavar=("START", "STOP"),
                        help="a 100 mV edge's start and the next edge's start, in seconds, repeatable")
    parser.add_argument("--fullstep", nargs=2, type=float, action="append", required=True, metavar=("START", "STOP"),
                        help="the same for a full-range edge, repeatable")
    parser.add_argument("--dip", nargs=2, type=float, action="append", required=True, metavar=("START", "STOP"),
                        help="a brown-out's start and the end of its observation window, repeatable")
    parser.add_argument("--recover", type=float, default=1.08, help="supply level that ends a brown-out (default: 1.08 V)")
    parser.add_argument("--supply", default="v(vdd)", help="supply column")
    parser.add_argument("--outputs", nargs="+", default=PROBES, help="output current columns")
    parser.add_argument("--time", default="time", help="time column")
    parser.add_argument("--final-span", type=float, default=0.5e-6, help="span of the final mean (default: 0.5 us)")
    parser.add_argument("--band", type=float, default=0.01, help="settling band as a fraction of the final value")
    options = parser.parse_args()

    if not 0 < options.band < 1:
        raise MeasureError("--band must lie between 0 and 1")
    if options.final_span <= 0:
        raise MeasureError("--final-span must be positive")

    folder = run_folder(options.dir)
    run = Run(read_table(folder / options.table), options)
    for start, stop in options.step + options.fullstep + options.dip:
        run.check_window(start, stop)

    step_dev = max(run.deviation(start, stop) for start, stop in options.step)
    fullstep_dev = max(run.deviation(start, stop) for start, stop in options.fullstep)
    step_settle = max(run.settling(start, stop) for start, stop in options.step + options.fullstep)

    peaks, settles = [], []
    for start, stop in options.dip:
        moment = run.recovery(start, stop, options.recover)
        if stop - run.span < moment:
            raise MeasureError(f"{run.path}: supply recovers at {moment:g} s, inside the final span before {stop:g} s")
        peaks.append(run.overshoot(moment, stop))
        settles.append(run.settling(moment, stop))

    report([
        ("step_dev_pct", step_dev),
        ("fullstep_dev_pct", fullstep_dev),
        ("step_settle_us", step_settle * 1e6),
        ("brownout_peak_pct", max(peaks)),
        ("brownout_settle_us", max(settles) * 1e6),
    ])


if __name__ == "__main__":
    main_guard(main)
