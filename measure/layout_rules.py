"""Latch-up tie distance and wide-metal spacing of a GDS layout.

The layers are derived as in the kit's KLayout deck (ihp-sg13g2.drc and
7_2_latchup.drc). N+ active (nactiv) is Activ outside pSD and nSD:block,
gate area included, and a substrate tie (ptap) is Activ inside pSD. Both are
taken outside NWell and PWell:block, and a tie counts only with a Cont on it.
LU.b asks that every point of this N+ lies within 20 um of a tie. The space
beside wide metal follows M1.e, M1.f, Mn.e, Mn.f and TM2.bR of the deck. The
wide part of a layer is what survives sizing down by half the width limit
and back up, and its space to the rest of the layer is checked where the
parallel run exceeds the run limit. TopMetal2 under the inductor marker is
exempt, as in the deck.

The exit status is 0 when every rule holds, 1 on a violation and 2 when the
layout cannot be judged.
"""

import argparse
import math
import sys
from pathlib import Path

import klayout.db as db

from measure.table import MeasureError

GDS_HEADER = b"\x00\x06\x00\x02"

ACTIV = (1, 0)
CONT = (6, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
INDUCTOR = (27, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)

TIE_REACH = 20.0
DISK_SIDES = 64
BISECTION_STEP = 0.005

# name, layer, tiers of (width above, run above, space) in um, exempt layer
METALS = [
    ("m1", (8, 0), [(0.3, 1.0, 0.22), (10.0, 10.0, 0.6)], None),
    ("m2", (10, 0), [(0.39, 1.0, 0.24), (10.0, 10.0, 0.6)], None),
    ("m3", (30, 0), [(0.39, 1.0, 0.24), (10.0, 10.0, 0.6)], None),
    ("m4", (50, 0), [(0.39, 1.0, 0.24), (10.0, 10.0, 0.6)], None),
    ("m5", (67, 0), [(0.39, 1.0, 0.24), (10.0, 10.0, 0.6)], None),
    ("tm2", (134, 0), [(5.0, 50.0, 5.0)], INDUCTOR),
]


def load(path, cell_name):
    path = Path(path)
    try:
        with path.open("rb") as stream:
            header = stream.read(len(GDS_HEADER))
    except FileNotFoundError:
        raise MeasureError(f"{path}: missing file") from None
    except IsADirectoryError:
        raise MeasureError(f"{path}: is a directory, not a GDS file") from None
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror})") from None
    if header != GDS_HEADER:
        raise MeasureError(f"{path}: not a GDS stream")

    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise MeasureError(f"{path}: unreadable GDS ({str(error).splitlines()[0]})") from None

    if cell_name is not None:
        cell = layout.cell(cell_name)
        if cell is None:
            raise MeasureError(f"{path}: no cell {cell_name!r}")
        return layout, cell
    tops = layout.top_cells()
    if not tops:
        raise MeasureError(f"{path}: no cells")
    if len(tops) > 1:
        names = " ".join(sorted(top.name for top in tops))
        raise MeasureError(f"{path}: several top cells ({names}), choose one with --cell")
    return layout, tops[0]


def shapes(cell, layer):
    index = cell.layout().find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def reach(ties, radius):
    # inscribed polygon one grid step inside the circle, so a covered point is never beyond the radius
    inner = radius - 1
    corners = []
    for step in range(DISK_SIDES):
        angle = 2 * math.pi * step / DISK_SIDES
        corners.append(db.Point(round(inner * math.cos(angle)), round(inner * math.sin(angle))))
    return ties.minkowski_sum(db.Polygon(corners))


def tie_distance(cell):
    dbu = cell.layout().dbu
    activ = shapes(cell, ACTIV)
    psd = shapes(cell, PSD)
    well = shapes(cell, NWELL) + shapes(cell, PWELL_BLOCK)

    nplus = activ - psd - shapes(cell, NSD_BLOCK) - well
    if nplus.is_empty():
        raise MeasureError(f"cell {cell.name}: no N+ active outside NWell, LU.b cannot be judged")
    ties = (activ & psd) - well
    ties = ties.interacting(ties & shapes(cell, CONT))
    if ties.is_empty():
        return math.inf, nplus.count()

    # bisect on the reach until the N+ is just covered
    limit = round(TIE_REACH / dbu)
    beyond = nplus - reach(ties, limit)
    if beyond.is_empty():
        low, high = 0, limit
    else:
        extent = nplus.bbox() + ties.bbox()
        low, high = limit, math.ceil(math.hypot(extent.width(), extent.height())) + 2
    step = max(1, round(BISECTION_STEP / dbu))
    while high - low > step:
        middle = (low + high) // 2
        if (nplus - reach(ties, middle)).is_empty():
            high = middle
        else:
            low = middle
    return high * dbu, nplus.interacting(beyond).count()


def wide_space_violations(cell, layer, tiers, exempt):
    dbu = cell.layout().dbu
    metal = shapes(cell, layer)
    candidates = metal - shapes(cell, exempt) if exempt else metal
    count = 0
    for width, run, space in tiers:
        half = round(width / 2 / dbu)
        wide = candidates.sized(-half).sized(half)
        pairs = metal.separation_check(
            wide, round(space / dbu), False, db.Region.Euclidian, None, round(run / dbu) + 1, None
        )
        count += pairs.count()
    return metal.is_empty(), count


def measure(path, cell_name):
    # the layout must outlive its cell
    layout, cell = load(path, cell_name)
    distance, far = tie_distance(cell)
    figures = [("lub_max_um", round(distance, 3)), ("lub_violations", far)]

    empty = True
    for name, layer, tiers, exempt in METALS:
        blank, count = wide_space_violations(cell, layer, tiers, exempt)
        empty = empty and blank
        figures.append((f"{name}_wide_space_violations", count))
    if empty:
        raise MeasureError(f"cell {cell.name}: no Metal1 to Metal5 or TopMetal2, the metal rules cannot be judged")
    return figures


def main():
    parser = argparse.ArgumentParser(prog="python3 -m measure.layout_rules", description=__doc__.splitlines()[0])
    parser.add_argument("gds", help="layout in GDS format")
    parser.add_argument("--cell", help="cell to judge (default: the only top cell)")
    options = parser.parse_args()

    try:
        figures = measure(options.gds, options.cell)
    except MeasureError as error:
        print(f"layout_rules: error: {error}", file=sys.stderr)
        sys.exit(2)

    for name, value in figures:
        print(f"{name} = {value:g}" if isinstance(value, float) else f"{name} = {value}")
    broken = [name for name, value in figures if name.endswith("_violations") and value]
    if broken:
        print(f"layout_rules: violated: {' '.join(broken)}", file=sys.stderr)
    sys.exit(1 if broken else 0)


if __name__ == "__main__":
    main()
