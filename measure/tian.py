"""Loop gain, phase margin and gain margin by double injection.

The method is the one of M. Tian, V. Visvanathan, J. Hantgan and K. Kundert,
"Striving for small-signal stability", IEEE Circuits and Devices Magazine,
17(1), 2001, which is also described on Frank Wiedmann's pages on loop-gain
simulation.

The loop is cut between the driving side lo (the op-amp output) and the load
side li (pg). A voltage source vinj is placed with its positive terminal at lo,
so v(lo) - v(li) = vinj, and a current source iinj drives current from ground
into li:

    vinj lo li dc 0 ac 1
    iinj 0 li dc 0 ac 0

The voltage run injects 1 V with vinj and the current run injects 1 A with
iinj (vinj ac 0, iinj ac 1). ngspice reports i(vinj) as the current flowing
from lo through vinj into li. Each run writes the complex columns v(lo),
v(li) and i(vinj) against frequency.

T is the return ratio. It is positive at low frequency for negative feedback
and the closed loop goes as 1/(1 + T). Tian et al. call the negative of this
quantity the loop gain. The voltage run gives Tv = -v(lo)/v(li) and the
current run gives Ti = -i(vinj)/(1 + i(vinj)). They combine as

    T = (Tv Ti - 1) / (Tv + Ti + 2)

which takes the finite impedances on both sides of the cut into account,
provided every feedback path passes through the cut. Tv alone is correct
only when the impedance at lo is negligible against the one at li. With unit
injections the formula reduces to T = (i - v) / (v - i - 1), where v is v(li)
of the voltage run and i is i(vinj) of the current run. This form is used
because it never divides by v(li).

The phase of T is unwrapped from the lowest frequency, starting between -270
and +90 degrees so that positive feedback at low frequency shows up as a lost
margin. The phase margin is 180 degrees plus the phase of T where |T| falls
through 1. A sweep in which |T| passes 1 more than once is rejected, and the
message lists every crossing with the worst (smallest) phase margin first.
The gain margin is -20 log10 |T| where the phase passes -180 degrees (modulo
360). It is the smallest over all such points in the sweep, so a phase
crossing below the unity-gain frequency gives a negative gain margin. Where
the phase never reaches -180 degrees in the sweep no gain margin is printed,
and a line on stderr says so.

Several loop states (for example the loop at the chosen code and at codes 0
and 31) are measured in one call with --state NAME VOLTAGE_RUN CURRENT_RUN,
repeated. Each state's figures carry its name as a prefix, and the smallest
phase margin of all states is printed once more under --name.
Crossings are interpolated linearly in log frequency.
"""

import argparse
import sys

import numpy as np

from measure.table import MeasureError, add_folder_option, main_guard, read_table, report, run_folder


def loop_gain(voltage_run, current_run):
    lo, li, _ = voltage_run
    _, _, probe = current_run

    load = li / (lo - li)
    return (probe - load) / (load - probe - 1)


def check_probe(path, run, voltage_run):
    lo, li, _ = run
    difference = lo - li
    if voltage_run:
        if np.all(np.abs(difference + 1) < 1e-3 + 1e-6 * np.abs(lo)):
            raise MeasureError(f"{path}: v(lo) - v(li) = -1, vinj is reversed (its positive terminal belongs at lo)")
        if np.any(np.abs(difference - 1) > 1e-3 + 1e-6 * np.abs(lo)):
            raise MeasureError(f"{path}: v(lo) - v(li) is not 1 V at every frequency, vinj must be ac 1")
    elif np.any(np.abs(difference) > 1e-6 * np.maximum(np.abs(lo), np.abs(li)) + 1e-12):
        raise MeasureError(f"{path}: v(lo) differs from v(li), vinj must be ac 0 in the current run")


def read_run(path, options):
    table = read_table(path)
    frequency = table.real(options.frequency)
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise MeasureError(f"{path}: {options.frequency} must be positive and strictly increasing")
    run = tuple(table.complex(name) for name in (options.lo, options.li, options.probe))
    return frequency, run


def between(values, index, fraction):
    return values[index] + fraction * (values[index + 1] - values[index])


def margins(frequency, gain):
    log_frequency = np.log10(frequency)
    magnitude = 20 * np.log10(np.abs(gain))
    phase = np.unwrap(np.angle(gain))
    if phase[0] > np.pi / 2:
        phase -= 2 * np.pi
    phase = np.degrees(phase)

    # unity-gain crossings
    above = magnitude >= 0
    if above.all():
        raise MeasureError(f"|T| stays above 1 up to {frequency[-1]:g} Hz, the sweep must reach the unity-gain frequency")
    if not above.any():
        raise MeasureError(f"|T| never reaches 1 (largest {magnitude.max():.3g} dB), no unity-gain frequency")
    crossings = []
    for index in np.flatnonzero(above[:-1] != above[1:]):
        fraction = magnitude[index] / (magnitude[index] - magnitude[index + 1])
        where = 10 ** between(log_frequency, index, fraction)
        crossings.append((180 + between(phase, index, fraction), where, above[index]))
    crossings.sort()
    if len(crossings) > 1:
        listing = ", ".join(f"{margin:.3g} deg at {where:.4g} Hz" for margin, where, _ in crossings)
        raise MeasureError(f"|T| crosses 1 {len(crossings)} times, the phase margin is ambiguous ({listing})")
    phase_margin, unity, falling = crossings[0]
    if not falling:
        raise MeasureError(f"|T| rises through 1 at {unity:.4g} Hz, expected it to fall through 1")

    # phase crossings at -180 modulo 360
    turns = (phase + 180) / 360
    gain_margins = []
    for index in np.flatnonzero(np.diff(turns) != 0):
        low, high = sorted((turns[index], turns[index + 1]))
        for turn in range(int(np.ceil(low)), int(np.floor(high)) + 1):
            fraction = (turn - turns[index]) / (turns[index + 1] - turns[index])
            gain_margins.append(-between(magnitude, index, fraction))
    return phase_margin, unity, min(gain_margins, default=None)


def measure_state(folder, voltage_run, current_run, options):
    voltage_path = folder / voltage_run
    current_path = folder / current_run
    frequency, voltage_data = read_run(voltage_path, options)
    current_frequency, current_data = read_run(current_path, options)
    if len(frequency) != len(current_frequency) or not np.allclose(frequency, current_frequency, rtol=1e-6):
        raise MeasureError(f"{voltage_path} and {current_path} have different frequency points")
    if len(frequency) < 2:
        raise MeasureError(f"{voltage_path}: a single frequency point")
    check_probe(voltage_path, voltage_data, True)
    check_probe(current_path, current_data, False)
    return margins(frequency, loop_gain(voltage_data, current_data))


def main():
    parser = argparse.ArgumentParser(prog="python3 -m measure.tian", description=__doc__.splitlines()[0])
    add_folder_option(parser)
    parser.add_argument("--voltage-run", metavar="FILE", help="AC table of the run with vinj ac 1")
    parser.add_argument("--current-run", metavar="FILE", help="AC table of the run with iinj ac 1")
    parser.add_argument("--prefix", default="", help="prefix of the printed names, e.g. normal")
    parser.add_argument("--state", nargs=3, action="append", metavar=("NAME", "VOLTAGE_RUN", "CURRENT_RUN"),
                        help="one loop state, repeatable, in place of --voltage-run and --current-run")
    parser.add_argument("--name", default="pm_deg", help="name of the worst phase margin over the states")
    parser.add_argument("--frequency", default="frequency", help="frequency column")
    parser.add_argument("--lo", default="v(lo)", help="driving-side voltage column")
    parser.add_argument("--li", default="v(li)", help="load-side voltage column")
    parser.add_argument("--probe", default="i(vinj)", help="probe current column")
    options = parser.parse_args()

    if options.state and (options.voltage_run or options.current_run):
        raise MeasureError("give either --state or --voltage-run with --current-run")
    if options.state:
        states = options.state
    elif options.voltage_run and options.current_run:
        states = [(options.prefix, options.voltage_run, options.current_run)]
    else:
        raise MeasureError("--voltage-run and --current-run, or --state, are required")
    names = [name for name, _, _ in states]
    if len(set(names)) != len(names):
        raise MeasureError(f"state names must differ: {' '.join(names)}")

    folder = run_folder(options.dir)
    figures = []
    worst = None
    for name, voltage_run, current_run in states:
        phase_margin, unity, gain_margin = measure_state(folder, voltage_run, current_run, options)
        stem = f"{name}_" if name else ""
        figures += [(f"{stem}pm_deg", phase_margin), (f"{stem}ugf_hz", unity)]
        if gain_margin is None:
            print(f"tian: {stem}gm_db not printed, the phase never reaches -180 deg in the sweep", file=sys.stderr)
        else:
            figures.append((f"{stem}gm_db", gain_margin))
        worst = phase_margin if worst is None else min(worst, phase_margin)
    if options.state:
        figures.append((options.name, worst))
    report(figures)


if __name__ == "__main__":
    main_guard(main)
