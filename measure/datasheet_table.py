"""The datasheet's results table, written as RST from a sign-off run's values.csv.

Each [[spec]] row of the configuration gives one line, in the order of the
configuration with included files first. A row whose figure is absent from
the run is listed as not run.
"""

import argparse
import csv
import math
import re
import sys
import tomllib
from pathlib import Path

from measure.table import MeasureError, main_guard, read_text, write_atomic

AFTER_TRIM = {"function", "trimmed", "supply", "match", "wake", "margins", "powerdown", "active", "loop", "startup"}
TRIM_STATE = {**{bench: "after trim" for bench in AFTER_TRIM}, "model": "codes 0, 31 and trimmed"}

# signoff calls a run schematic while any cell is, but the core is simulated from its layout
VIEWS = {**{bench: "extracted core, other cells schematic" for bench in AFTER_TRIM - {"margins"}},
         "margins": "schematic", "model": "model against extracted core"}

HEADER = ["row", "where", "value", "unit", "netlist"]
COLUMNS = ["Row", "Description", "Limit", "Worst", "Where", "View", "Trim", "Status"]
WIDTHS = [14, 34, 10, 9, 14, 8, 9, 8]


# configuration

def load_toml(path, seen):
    path = Path(path)
    if path.resolve() in seen:
        raise MeasureError(f"{path}: included twice")
    seen.add(path.resolve())
    try:
        with path.open("rb") as stream:
            return tomllib.load(stream)
    except FileNotFoundError:
        raise MeasureError(f"{path}: missing file") from None
    except tomllib.TOMLDecodeError as error:
        raise MeasureError(f"{path}: not valid TOML ({error})") from None
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror})") from None


def spec_rows(path, seen=None):
    # include paths are relative to the project root, where make runs, as signoff reads them
    seen = set() if seen is None else seen
    config = load_toml(path, seen)
    includes = config.get("include", [])
    if isinstance(includes, str):
        includes = [includes]
    rows = []
    for include in includes:
        rows += spec_rows(include, seen)
    for spec in config.get("spec", []):
        rows.append(check_spec(path, spec))
    return rows


def check_spec(path, spec):
    name = spec.get("name")
    if not isinstance(name, str) or not name:
        raise MeasureError(f"{path}: a [[spec]] row has no name")
    if not isinstance(spec.get("figure"), str):
        raise MeasureError(f"{path}: row {name} has no figure")
    if "min" not in spec and "max" not in spec:
        raise MeasureError(f"{path}: row {name} has neither min nor max")
    for bound in ("min", "max"):
        if bound in spec and (isinstance(spec[bound], bool) or not isinstance(spec[bound], (int, float))):
            raise MeasureError(f"{path}: row {name}: {bound} is {spec[bound]!r}, expected a number")
    return spec


# run values

def read_values(path):
    path = Path(path)
    text = read_text(path)

    lines = list(csv.reader(text.splitlines()))
    if [field.strip() for field in lines[0]] != HEADER:
        raise MeasureError(f"{path}:1: header {','.join(lines[0])}, expected {','.join(HEADER)}")

    values = {}
    for number, fields in enumerate(lines[1:], 2):
        if not fields:
            continue
        if len(fields) != len(HEADER):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, the header has {len(HEADER)}")
        row, where, value, unit, netlist = (field.strip() for field in fields)
        try:
            number_value = float(value)
        except ValueError:
            raise MeasureError(f"{path}:{number}: value {value!r} of row {row} is not a number") from None
        if not math.isfinite(number_value):
            raise MeasureError(f"{path}:{number}: value {value!r} of row {row} is not finite")
        values.setdefault(row, []).append((number_value, where, netlist))
    if not values:
        raise MeasureError(f"{path}: header only, no values")
    return values


# judging

def margin(spec, value):
    # the smaller, the worse: largest value for a max row, smallest for a min row
    margins = []
    if "max" in spec:
        margins.append(spec["max"] - value)
    if "min" in spec:
        margins.append(value - spec["min"])
    return min(margins)


def meets(spec, value):
    # signoff fails a figure that meets a lone max only by being negative, so this table does too
    if "max" in spec and "min" not in spec and value < 0:
        return False
    return margin(spec, value) >= 0


def amount(value, unit):
    text = f"{value:.4g}"
    return f"{text} {unit}" if unit else text


def limit_text(spec):
    unit = spec.get("unit", "")
    if "min" in spec and "max" in spec:
        return f"{amount(spec['min'], '')} to {amount(spec['max'], unit)}"
    if "max" in spec:
        return f"at most {amount(spec['max'], unit)}"
    return f"at least {amount(spec['min'], unit)}"


def trim_state(spec):
    bench = spec["figure"].partition(".")[0]
    return TRIM_STATE.get(bench, "n/a")


def table_line(spec, values):
    unit = spec.get("unit", "")
    found = values.get(spec["name"])
    common = [spec["name"], spec.get("about", ""), limit_text(spec)]
    if not found:
        return common + ["", "", "", trim_state(spec), "not run"]

    value, where, view = min(found, key=lambda entry: margin(spec, entry[0]))
    status = "met" if meets(spec, value) else "missed"
    if spec.get("stretch"):
        status = f"stretch, {status}"
    bench = spec["figure"].partition(".")[0]
    return common + [amount(value, unit), where, VIEWS.get(bench, view), trim_state(spec), status]


# output

def escape(text):
    # |, *, ` and a word-final _ are inline markup in RST, and the descriptions hold |I - 20 uA|
    for mark in "\\|*`":
        text = text.replace(mark, "\\" + mark)
    return re.sub(r"_(?=\W|$)", r"\\_", text)


def render(lines, label):
    out = [
        f".. Generated by measure/datasheet_table.py from {label}. Do not edit by hand.",
        "",
        f".. list-table:: Results of {escape(label)}",
        "   :header-rows: 1",
        f"   :widths: {' '.join(str(width) for width in WIDTHS)}",
        "",
    ]
    for cells in [COLUMNS] + lines:
        for index, cell in enumerate(cells):
            bullet = "* -" if index == 0 else "  -"
            out.append(f"   {bullet} {escape(cell)}".rstrip())
    return "\n".join(out) + "\n"


def main():
    parser = argparse.ArgumentParser(prog="python3 -m measure.datasheet_table", description=__doc__.splitlines()[0])
    parser.add_argument("--values", default="build/signoff/cobble_bias/spec/values.csv",
                        help="the run's values.csv (default: %(default)s)")
    parser.add_argument("--config", default="signoff/cobble_bias.toml",
                        help="sign-off configuration (default: %(default)s)")
    parser.add_argument("--out", default="doc/datasheet_results.rst", help="RST file to write (default: %(default)s)")
    parser.add_argument("--label", default="signoff run signoff/cobble_bias.toml",
                        help="the run, named in the table (default: %(default)s)")
    options = parser.parse_args()

    specs = spec_rows(options.config)
    names = [spec["name"] for spec in specs]
    twice = sorted({name for name in names if names.count(name) > 1})
    if twice:
        raise MeasureError(f"{options.config}: rows named more than once: {' '.join(twice)}")

    values = read_values(options.values)
    lines = [table_line(spec, values) for spec in specs]

    out = Path(options.out)
    if not out.parent.is_dir():
        raise MeasureError(f"{out.parent}: output folder does not exist")
    write_atomic(out, render(lines, options.label))

    # figures of rows the configuration no longer holds point at a stale run
    unknown = sorted(set(values) - set(names))
    if unknown:
        print(f"{options.values}: rows not in the configuration, left out: {' '.join(unknown)}", file=sys.stderr)
    missing = [line[0] for line in lines if line[-1] == "not run"]
    print(f"{out}: {len(lines)} rows, {len(missing)} not run{': ' + ' '.join(missing) if missing else ''}")


if __name__ == "__main__":
    main_guard(main)
