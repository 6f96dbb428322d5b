import argparse
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from measure.ztc import OPERATING_CURRENT, RPPD_TC1, SweepError, describe, extract, read_sweep

ROOT = Path(__file__).resolve().parents[1]
TEMPLATE = ROOT / "benches" / "ztc" / "ztc_sweep.sp"

CORNERS = ("tt", "ss", "ff")
TEMPERATURES = (0, 27, 55, 80, 110)
START = 0.2
STOP = 1.0
STEP = 0.005
CONNECTIONS = ("fixed", "diode")
KIT = "ihp-sg13g2"

BEGIN_MARKER = "<!-- ztc table: written by make ztc -->"
END_MARKER = "<!-- end of ztc table -->"


def kit_paths(pdk=KIT):
    pdk_root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    ngspice = pdk_root / pdk / "libs.tech" / "ngspice"
    spiceinit = ngspice / ".spiceinit"
    models = ngspice / "models" / "cornerMOSlv.lib"
    for path in (spiceinit, models):
        if not path.is_file():
            raise SweepError(f"kit not found: {path} (PDK_ROOT={pdk_root}, PDK={pdk})")
    return pdk_root, pdk, spiceinit, models


def fill_deck(template, corner, models):
    values = {
        "CORNER": corner,
        "MODELS": str(models),
        "TEMPERATURES": " ".join(str(t) for t in TEMPERATURES),
        "START": f"{START:g}",
        "STOP": f"{STOP:g}",
        "STEP": f"{STEP:g}",
        "COLUMNS": " ".join(f"id_{t}" for t in TEMPERATURES),
    }
    for key, value in values.items():
        template = template.replace(f"@{key}@", value)
    if re.search(r"@[A-Z]+@", template):
        raise SweepError(f"{TEMPLATE}: unfilled placeholder in the deck template")
    return template


def run_corner(corner, build, template, kit):
    pdk_root, pdk, spiceinit, models = kit
    folder = build / corner
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(spiceinit, folder / ".spiceinit")
    (folder / "ztc_sweep.sp").write_text(fill_deck(template, corner, models))

    # stale results from an earlier run must not pass for new ones
    for connection in CONNECTIONS:
        (folder / f"{connection}.dat").unlink(missing_ok=True)

    environment = dict(os.environ, PDK_ROOT=str(pdk_root), PDK=pdk)
    with open(folder / "ngspice.log", "w") as log:
        completed = subprocess.run(
            ["ngspice", "-b", "ztc_sweep.sp"],
            cwd=folder,
            env=environment,
            stdout=log,
            stderr=subprocess.STDOUT,
            stdin=subprocess.DEVNULL,
        )
    if completed.returncode != 0:
        raise SweepError(f"ngspice failed at corner {corner} (exit {completed.returncode}), see {folder / 'ngspice.log'}")

    sweeps = [read_sweep(folder / f"{connection}.dat", START, STOP) for connection in CONNECTIONS]
    return extract(*sweeps)


def table_rows(results):
    rows = []
    for corner, result in results.items():
        point = result.point
        rows.append([
            corner,
            f"{result.fixed.voltage:.3f}",
            f"{result.fixed.current * 1e6:.2f}",
            f"{point.gate_voltage:.3f}",
            f"{point.gm_over_i:.2f}",
            f"{point.loop_factor:.2f}",
            f"{point.tc * 1e6:+.0f}",
            f"{result.flat_current * 1e6:.1f}",
        ])
    return rows


HEADINGS = [
    "Corner",
    "V_ZTC (V)",
    "I_ZTC (uA)",
    f"V_G at {OPERATING_CURRENT * 1e6:g} uA (V)",
    "gm/I (1/V)",
    "k",
    "dV_G/dT (ppm/K)",
    "Flat current (uA)",
]


def markdown_table(results):
    lines = [
        "| " + " | ".join(HEADINGS) + " |",
        "|" + "|".join(":---" if index == 0 else "---:" for index in range(len(HEADINGS))) + "|",
    ]
    lines += ["| " + " | ".join(row) + " |" for row in table_rows(results)]
    note = (
        "This table is written by `make ztc` from the schematic-level device sweep of one sg13_lv_nmos unit "
        "(model cards of the kit, W = 4.7 um, L = 5 um). V_ZTC and I_ZTC are taken at V_DS = 0.3 V. "
        "The other columns belong to the diode-connected unit, with V_G, gm/I and k at 27 C and dV_G/dT "
        "fitted from 0 to 110 C. The flat current is where dV_G/dT / V_G equals the rppd tc1 of "
        f"{RPPD_TC1 * 1e6:+g} ppm/K, which makes V_G/R flat to first order."
    )
    return "\n".join([note, ""] + lines)


def rewrite_readme(readme, table):
    try:
        text = Path(readme).read_text()
    except FileNotFoundError:
        raise SweepError(f"{readme}: missing file") from None
    if text.count(BEGIN_MARKER) != 1 or text.count(END_MARKER) != 1:
        raise SweepError(f"{readme}: expected the ztc table markers exactly once each")
    if text.index(END_MARKER) < text.index(BEGIN_MARKER):
        raise SweepError(f"{readme}: end marker of the ztc table comes before its begin marker")
    head, rest = text.split(BEGIN_MARKER)
    tail = rest.split(END_MARKER)[1]

    updated = f"{head}{BEGIN_MARKER}\n\n{table}\n\n{END_MARKER}{tail}"
    scratch = Path(f"{readme}.tmp")
    scratch.write_text(updated)
    os.replace(scratch, readme)


def print_table(results):
    names = [name for name, _ in describe(next(iter(results.values())))]
    width = max(len(name) for name in names)
    print(f"{'':{width}}  " + "  ".join(f"{corner:>12}" for corner in results))
    described = [describe(result) for result in results.values()]
    for row, name in enumerate(names):
        print(f"{name:{width}}  " + "  ".join(f"{values[row][1]:>12}" for values in described))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.ztc_sweep", description="ZTC sweep over process corners")
    parser.add_argument("--build", type=Path, default=ROOT / "build" / "ztc")
    parser.add_argument("--readme", type=Path, default=ROOT / "README.md")
    parser.add_argument("--corners", nargs="+", choices=CORNERS, default=list(CORNERS))
    parser.add_argument("--jobs", type=int, choices=(1, 2, 3), default=2, help="ngspice processes at once")
    parser.add_argument("--pdk", default=KIT, help="kit folder under PDK_ROOT")
    parser.add_argument("--no-readme", action="store_true", help="print the table only")
    args = parser.parse_args(argv)

    try:
        kit = kit_paths(args.pdk)
        template = TEMPLATE.read_text()
        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            futures = {corner: pool.submit(run_corner, corner, args.build, template, kit) for corner in args.corners}
            results = {corner: future.result() for corner, future in futures.items()}
        print_table(results)
        if not args.no_readme:
            rewrite_readme(args.readme, markdown_table(results))
    except SweepError as error:
        print(f"ztc_sweep: {error}", file=sys.stderr)
        return 1
    except FileNotFoundError as error:
        print(f"ztc_sweep: {error.filename}: not found", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
