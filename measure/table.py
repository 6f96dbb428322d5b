"""Reader for the whitespace tables that the benches write.

ngspice writes them with `wrdata` (under `set wr_singlescale` and
`set wr_vecnames`) or row by row with `echo ... >> file`. The first line
holds the column names. A complex AC vector appears as two adjacent columns
of the same name, real part first, and is returned as one complex column.
"""

import math
import os
import sys
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    pass


class Table:
    def __init__(self, path, columns, rows):
        self.path = path
        self.columns = columns
        self.rows = rows

    @property
    def names(self):
        return list(self.columns)

    def __contains__(self, name):
        return name in self.columns

    def __getitem__(self, name):
        if name not in self.columns:
            raise MeasureError(f"{self.path}: no column {name!r} (columns: {' '.join(self.columns)})")
        return self.columns[name]

    def real(self, name):
        column = self[name]
        if np.iscomplexobj(column):
            raise MeasureError(f"{self.path}: column {name!r} is complex, expected a real column")
        return column

    def complex(self, name):
        column = self[name]
        if not np.iscomplexobj(column):
            raise MeasureError(f"{self.path}: column {name!r} is real, expected a real and an imaginary column")
        return column


def read_text(path):
    """A text file's contents, with a one-line error for a missing, unreadable or empty file."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise MeasureError(f"{path}: missing file") from None
    except IsADirectoryError:
        raise MeasureError(f"{path}: is a directory, not a file") from None
    except UnicodeDecodeError:
        raise MeasureError(f"{path}: not a text file") from None
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror})") from None
    if not text.strip():
        raise MeasureError(f"{path}: empty file")
    return text


def write_atomic(path, content):
    """Write under a temporary name and rename, so a failure leaves the old file in place."""
    path = Path(path)
    temporary = path.with_name(f".{path.name}.part")
    try:
        if isinstance(content, bytes):
            temporary.write_bytes(content)
        else:
            temporary.write_text(content)
        os.replace(temporary, path)
    except BaseException:
        temporary.unlink(missing_ok=True)
        raise


def read_table(path):
    path = Path(path)
    text = read_text(path)

    # a writer that was cut off leaves the last line open
    if not text.endswith("\n"):
        raise MeasureError(f"{path}: last line has no line end, the file looks truncated")

    lines = text.splitlines()
    while not lines[-1].strip():
        lines.pop()

    # header
    names = lines[0].split()
    if not names:
        raise MeasureError(f"{path}:1: blank first line, expected column names")
    if all(_is_number(name) for name in names):
        raise MeasureError(f"{path}:1: first line holds numbers, expected column names")
    layout = _layout(path, names)

    # rows
    values = []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if not fields:
            raise MeasureError(f"{path}:{number}: blank line inside the table")
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, the header has {len(names)}")
        row = []
        for field in fields:
            try:
                value = float(field)
            except ValueError:
                raise MeasureError(f"{path}:{number}: {field!r} is not a number") from None
            if not math.isfinite(value):
                raise MeasureError(f"{path}:{number}: non-finite value {field!r}")
            row.append(value)
        values.append(row)
    if not values:
        raise MeasureError(f"{path}: header only, no data rows")

    data = np.array(values)
    columns = {}
    for name, first, second in layout:
        if second is None:
            columns[name] = data[:, first]
        else:
            columns[name] = data[:, first] + 1j * data[:, second]
    return Table(path, columns, len(values))


def _layout(path, names):
    layout = []
    index = 0
    while index < len(names):
        name = names[index]
        if index + 1 < len(names) and names[index + 1] == name:
            layout.append((name, index, index + 1))
            index += 2
        else:
            layout.append((name, index, None))
            index += 1

    seen = set()
    for name, _, _ in layout:
        if name in seen:
            raise MeasureError(f"{path}:1: column {name!r} appears more than once and not as a real and imaginary pair")
        seen.add(name)
    return layout


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def run_folder(option):
    folder = option or os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("no run folder: set SIGNOFF_DIR or give --dir")
    folder = Path(folder)
    if not folder.is_dir():
        raise MeasureError(f"{folder}: run folder does not exist")
    return folder


def add_folder_option(parser):
    parser.add_argument("--dir", help="bench run folder (default: $SIGNOFF_DIR)")


def report(figures):
    lines = []
    for name, value in figures:
        if isinstance(value, (int, np.integer)):
            lines.append(f"{name} = {int(value)}")
        elif math.isfinite(value):
            lines.append(f"{name} = {float(value):.6g}")
        else:
            raise MeasureError(f"{name} came out as {value}")
    print("\n".join(lines))


def main_guard(main):
    program = Path(sys.argv[0]).stem
    if program == "__main__":
        program = "measure"
    try:
        main()
    except MeasureError as error:
        print(f"{program}: error: {error}", file=sys.stderr)
        sys.exit(1)
