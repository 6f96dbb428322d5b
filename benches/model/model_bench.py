"""Model bench: fits model/cobble_bias.va at one corner and compares it with the whole circuit.

signoff runs it once a corner as a command bench. Its decks (blocks.sp, circuit.sp, model.sp)
and the data for the datasheet's plots (blocks_codes.csv, circuit.csv, model.csv, params.json)
stay in $SIGNOFF_DIR.
"""

import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from measure import model_fit  # noqa: E402
from measure.table import MeasureError  # noqa: E402

OSDI = ROOT / "build" / "model" / "cobble_bias.osdi"
COMMON = ROOT / "benches" / "common"
VREF = 0.675
SUPPLIES = (1.08, 1.32)
TEMPS_FIT = (0.0, 55.0, 110.0)
CODES_FIT = (0, 10, 21, 31)
CODE_SUPPLY = 16
SWEEPS = [(code, 1.2) for code in sorted(set(CODES_FIT) | {CODE_SUPPLY})]
SWEEPS += [(code, vdd) for code in (0, CODE_SUPPLY, 31) for vdd in SUPPLIES]
REGULATION = 0.02
IREF = 20e-6
TRIM_TEMP = 27.0
TRIM_VDD = 1.2
CIRCUIT_TEMPS = tuple(float(temp) for temp in range(0, 111, 10))
# a fifth of a point a step: at half steps the trim bits sit on the gates' threshold and fail at tt
STEP = 0.2
SIM_MINUTES = 20
POINT_VECTORS = "i(v.xdut.vloop) v(xdut.vr) v(xdut.vg) i(vam0) i(vam1) i(vam2) i(vam3) i(vsup)"
OUTPUT_VECTORS = "i(vam0) i(vam1) i(vam2) i(vam3)"


def inline(path, seen=()):
    """A deck fragment with its .include lines replaced by the files, relative to it."""
    lines = []
    for line in Path(path).read_text().splitlines():
        match = re.match(r"^\s*\.include\s+(\S+)\s*$", line, re.IGNORECASE)
        if match:
            child = (Path(path).parent / match[1]).resolve()
            if child in seen:
                raise MeasureError(f"{path}: {child} includes itself")
            lines.append(inline(child, seen + (child,)))
        else:
            lines.append(line)
    return "\n".join(lines)


def top_subcircuit(meter):
    """spice/cobble_bias.spice without its include, with a meter between core and ladder."""
    text = (ROOT / "spice" / "cobble_bias.spice").read_text()
    text = re.sub(r"^\.include .*$", "", text, flags=re.MULTILINE)
    if meter:
        if not re.search(r"^xtrim vrb ", text, flags=re.MULTILINE):
            raise MeasureError("spice/cobble_bias.spice: no line 'xtrim vrb ...' to put the meter in")
        text = re.sub(r"^xtrim vrb ", "vloop vrb vrbl 0\nxtrim vrbl ", text, flags=re.MULTILINE)
    return text


def replace_source(text, pattern, replacement):
    """text with the one source line that matches pattern replaced."""
    text, count = re.subn(pattern, replacement, text, flags=re.MULTILINE)
    if count != 1:
        raise MeasureError(f"benches/common/dut.inc: {count} lines match {pattern!r}, expected 1")
    return text


def pwl(values):
    pairs = ", ".join(f"{index}, {value:g}" for index, value in enumerate(values))
    return f"pwl(v(index), {pairs})"


def frame(title, meter, points):
    """The circuit with its trim bits and supply set by the voltage of node index, a point a volt.

    Between two points the bits and the supply move linearly, so one dc sweep of vindex walks
    from point to point, each solution starting from the last. A separate op for each point
    needs ngspice's transient fallback, which takes seconds and leaves the 110 C points unsettled.
    """
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    fixture = inline(COMMON / "dut.inc")
    for bit in range(5):
        level = pwl([(code >> bit) & 1 for code, _ in points])
        fixture = replace_source(fixture, rf"^vt{bit} tdrv{bit} 0 .*$", f"bt{bit} tdrv{bit} 0 v = v(vdd)*{level}")
    fixture = replace_source(fixture, r"^vld vddload 0 .*$", "eld vddload 0 vdd 0 1")
    return "\n".join([
        title,
        f".include {header}",
        f".include {netlist}",
        top_subcircuit(meter),
        fixture,
        "xdut vdd 0 en trim0 trim1 trim2 trim3 trim4 pin0 pin1 pin2 pin3 cobble_bias",
        inline(COMMON / "nodeset.inc"),
        "vindex index 0 dc 0",
        f"bcode code 0 v = {pwl([code for code, _ in points])}",
        # the supply scales with vunit, so the transient fallback still ramps it up from zero
        "vunit unit 0 dc 1",
        f"bsupply supply 0 v = v(unit)*{pwl([vdd for _, vdd in points])}",
        "vsup vdd supply 0",
        "venable enable 0 dc 1 pwl(0 1 1 1)",
        "ben endrv 0 v = v(vdd)*v(enable)",
        "btemp tsense 0 v = temper",
    ])


# dc steps that flip the ladder's gate logic need more than the default 50 iterations at ss_bcs_cold,
# and with the quarter ladder more than 200 at code 31
CONTROL_HEAD = """.control
set num_threads=1
option method=gear reltol=1e-4 chgtol=1e-16 trtol=1 itl2=1000
set wr_singlescale
set wr_vecnames
"""


def walk(points):
    """A path through the points that changes the code only at 1.2 V, and back to its start.

    Steps that move code and supply at once fail to converge at ss_bcs_cold, and the way back
    keeps the outer temperature sweep from jumping in code.
    """
    path = []
    for code in sorted({code for code, _ in points}):
        path.append((code, TRIM_VDD))
        others = sorted({vdd for other, vdd in points if other == code and vdd != TRIM_VDD})
        if others:
            path += [(code, vdd) for vdd in others] + [(code, TRIM_VDD)]
    return path + path[:1]


def blocks_points():
    """Index points of the blocks deck: every code at the trim point, then the temperature sweeps' walk."""
    return [(code, TRIM_VDD) for code in range(32)] + walk(SWEEPS)


def blocks_deck():
    points = blocks_points()
    middle = points.index((CODE_SUPPLY, TRIM_VDD))
    body = [CONTROL_HEAD, f"option temp={TRIM_TEMP:g}"]

    # every code at 27 C and 1.2 V
    body.append(f"""save v(code) {POINT_VECTORS}
dc vindex 0 31 1
wrdata codes.txt v(code) {POINT_VECTORS}""")

    # temperature sweeps from the hot end, where the operating point converges best
    temps = f"{TEMPS_FIT[-1]:g} {TEMPS_FIT[0]:g} {TEMPS_FIT[0] - TEMPS_FIT[1]:g}"
    body.append(f"""save v(tsense) v(code) v(vdd) {POINT_VECTORS}
dc vindex 32 {len(points) - 1} {STEP:g} temp {temps}
wrdata sweeps.txt v(tsense) v(code) v(vdd) {POINT_VECTORS}""")

    # one output swept below and across the output range, the others held at vref
    body.append(f"""alter vindex dc={middle}
save i(vam0) i(vam1)
dc vsweep 0 0.8 0.02
wrdata compliance.txt i(vam0) i(vam1)""")

    # enable low for 2 us and high again, outputs into their next stage as in the wake bench
    body.append(f"""alter vsweep dc={VREF}
alter rfx0=1e12
alter rfx1=1e12
alter rfx2=1e12
alter rfx3=1e12
alter @venable[pwl] = [ 0 1 1u 1 1.01u 0 3u 0 3.01u 1 ]
save v(en) {OUTPUT_VECTORS} i(vsup)
tran 5n 8u
wrdata wake.txt v(en) {OUTPUT_VECTORS} i(vsup)
.endc
.end
""")
    deck = frame("cobble-bias model blocks: loop current, ladder, supply, output and enable runs",
                 meter=True, points=points)
    # output 0 alone on a source of its own for the compliance sweep
    deck = deck.replace("rfx0 out0 fix 1", "rfx0 out0 fixo 1\nvsweep fixo 0 dc 0.675")
    return deck + "\n" + "\n".join(body)


def circuit_points(codes):
    return walk([(code, vdd) for code in codes.values() for vdd in SUPPLIES])


def circuit_deck(codes):
    points = circuit_points(codes)
    temps = f"{CIRCUIT_TEMPS[-1]:g} {CIRCUIT_TEMPS[0]:g} {CIRCUIT_TEMPS[0] - CIRCUIT_TEMPS[1]:g}"
    body = [CONTROL_HEAD, f"""save v(tsense) v(code) v(vdd) {OUTPUT_VECTORS}
dc vindex 0 {len(points) - 1} {STEP:g} temp {temps}
wrdata circuit.txt v(tsense) v(code) v(vdd) {OUTPUT_VECTORS}
.endc
.end
"""]
    deck = frame("cobble-bias model check: the whole circuit at the chosen code and codes 0 and 31",
                 meter=False, points=points)
    return deck + "\n" + "\n".join(body)


def trim_code(means, target=IREF):
    """The code that benches/common/trim.inc picks from these mean output currents at 27 C and 1.2 V.

    Its successive approximation takes the largest code at or below the target, then the
    nearest of the codes it simulated, so a code that does not count in binary gives the
    search's answer rather than the nearest of all 32.
    """
    means = np.asarray(means, dtype=float)
    if means.shape != (32,) or not np.all(np.isfinite(means)):
        raise MeasureError("trim search: expected 32 finite currents")
    found, weight, simulated = 0, 16, set()
    while weight >= 1:
        code = found + weight
        simulated.add(code)
        if means[code] <= target:
            found = code
        weight //= 2
    simulated |= {found, min(found + 1, 31)}
    return min(sorted(simulated), key=lambda code: abs(means[code] - target))


def model_deck(params, codes):
    cards = " ".join(f"{name}={value:.10g}" for name, value in params.items())
    lines = [
        "cobble-bias model at the points of the circuit check",
        f".model cbm cobble_bias {cards}",
        "vsup vdd 0 dc 1.2",
        "ven en 0 dc 1.2",
        *[f"vt{k} trim{k} 0 dc 0" for k in range(5)],
        *[f"vfx{k} fx{k} 0 dc {VREF}\nvam{k} fx{k} pin{k} 0" for k in range(4)],
        "n1 vdd 0 en trim0 trim1 trim2 trim3 trim4 pin0 pin1 pin2 pin3 cbm",
        ".control",
        f"pre_osdi {OSDI}",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
    ]
    for label, code in codes.items():
        for vdd in SUPPLIES:
            lines.append(f"alter vsup dc={vdd}\nalter ven dc={vdd}")
            for k in range(5):
                lines.append(f"alter vt{k} dc={vdd * ((code >> k) & 1)}")
            lines.append("dc temp 110 0 -10")
            lines.append(f"wrdata model_{label}_{vdd}.txt i(vam0) i(vam1) i(vam2) i(vam3)")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def run(folder, name, text):
    (folder / f"{name}.sp").write_text(text)
    env = dict(os.environ, PDK="ihp-sg13g2")
    with open(folder / f"{name}.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, env=env, stdout=log,
                                stderr=subprocess.STDOUT, timeout=SIM_MINUTES * 60)
    text = (folder / f"{name}.log").read_text()
    if result.returncode != 0:
        raise MeasureError(f"{name}.sp: ngspice exited with {result.returncode}, see {name}.log")
    for line in text.splitlines():
        if re.match(r"^\s*Error\b", line) or "Timestep too small" in line or "simulation(s) aborted" in line:
            raise MeasureError(f"{name}.sp: {line.strip()}")
    return text


def read_wrdata(path, columns):
    """A wrdata table with a header line: the sweep column then the named columns."""
    if not path.exists():
        raise MeasureError(f"{path.name}: missing")
    lines = path.read_text().split("\n")
    names = lines[0].split()
    if len(names) != columns + 1:
        raise MeasureError(f"{path.name}: {len(names)} columns, expected {columns + 1}")
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[1] != columns + 1 or data.shape[0] < 2:
        raise MeasureError(f"{path.name}: garbled table")
    return data


def sweep_points(path, points, wanted, temps, columns):
    """Rows of a dc sweep of vindex nested in a temperature sweep, as temp, vdd, code and the columns.

    Only the rows at the indices in wanted are kept, in that order, each from the hottest
    temperature down, and their code and supply are checked against the circuit's own nodes.
    """
    data = read_wrdata(path, 3 + columns)
    index = np.round(data[:, 0]).astype(int)
    temp = np.round(data[:, 1], 6)
    kept = (np.abs(data[:, 0] - index) < 1e-6) & np.isin(index, wanted)
    table = np.array([points[k] if 0 <= k < len(points) else (np.nan, np.nan) for k in index[kept]], dtype=float)
    if np.any(~(np.abs(data[kept, 2] - table[:, 0]) < 1e-3)) or np.any(~(np.abs(data[kept, 3] - table[:, 1]) < 1e-6)):
        raise MeasureError(f"{path.name}: the circuit's code or supply is not the point's")
    rows = []
    for position in wanted:
        code, vdd = points[position]
        for value in sorted(temps, reverse=True):
            found = np.flatnonzero(kept & (index == position) & (temp == value))
            if len(found) != 1:
                raise MeasureError(f"{path.name}: {len(found)} rows at {value:g} C, code {code}, {vdd:g} V, expected 1")
            rows.append([value, vdd, code, *data[found[0], 4:]])
    return np.array(rows)


def block_points(folder):
    points = blocks_points()
    codes = read_wrdata(folder / "codes.txt", 9)
    if codes.shape[0] != 32 or np.any(np.abs(codes[:, 0] - np.arange(32)) > 1e-6) \
            or np.any(np.abs(codes[:, 1] - np.arange(32)) > 1e-3):
        raise MeasureError(f"codes.txt: {codes.shape[0]} rows, expected codes 0 to 31 in order")
    at_trim = np.column_stack([np.full(32, TRIM_TEMP), np.full(32, TRIM_VDD), np.arange(32), codes[:, 2:]])
    wanted = [points.index(point, 32) for point in SWEEPS]
    sweeps = sweep_points(folder / "sweeps.txt", points, wanted, TEMPS_FIT, 8)
    points = np.vstack([at_trim, sweeps])
    points[:, -1] *= -1

    # a point where vr and vg part is not a regulated loop (a wrong operating point)
    apart = np.abs(points[:, 4] - points[:, 5])
    if np.any(apart > REGULATION):
        bad = points[np.argmax(apart)]
        raise MeasureError(f"blocks.sp: vr and vg {apart.max() * 1e3:.0f} mV apart at {bad[0]:g} C, "
                           f"{bad[1]:g} V, code {bad[2]:g}")
    return points


def fit(folder, points):
    temp, vdd, code, iloop, vr, _vg, o0, o1, o2, o3, isup = points.T
    if np.any(iloop <= 0):
        raise MeasureError("blocks.sp: a loop current is not positive (meter sign or a dead loop)")
    nominal = vdd == 1.2
    outputs = np.stack([o0, o1, o2, o3])

    res, res_err = model_fit.fit_resistor(code[nominal], temp[nominal], (vr / iloop)[nominal])
    dev, dev_err = model_fit.fit_device(iloop[nominal], temp[nominal], vr[nominal])
    p = dict(dev, **res)
    gain = float(np.mean(outputs[:, nominal] / iloop[nominal]))

    mean = outputs.mean(axis=0)
    reference = {(t, c): m for t, v, c, m in zip(temp, vdd, code, mean) if v == 1.2 and t in TEMPS_FIT}
    off = ~nominal
    try:
        base = np.array([reference[(t, c)] for t, c in zip(temp[off], code[off])])
    except KeyError as error:
        raise MeasureError(f"blocks.sp: no 1.2 V point for the supply point {error}") from error
    sup, sup_err = model_fit.fit_supply(vdd[off], base, temp[off], mean[off] / base, 1.2, IREF)

    sweep = read_wrdata(folder / "compliance.txt", 2)
    comp, comp_err = model_fit.fit_compliance(sweep[:, 0], sweep[:, 1], VREF)

    wake = read_wrdata(folder / "wake.txt", 6)
    time, enable, current = wake[:, 0], wake[:, 1], wake[:, 2]
    fall = model_fit.edge_time(time, enable, 0.6, 0.5e-6, rising=False)
    rise = model_fit.edge_time(time, enable, 0.6, fall + 0.1e-6, rising=True)
    final = current[-1]
    if not np.any(time < fall):
        raise MeasureError("wake.txt: no samples before the falling edge")
    tau_off = model_fit.time_constant(time[time < rise], current[time < rise], fall, 0.0)
    tau_on = model_fit.time_constant(time, current, rise, final)
    iq_off = float(np.interp(rise - 50e-9, time, -wake[:, 6]))
    iq_on = float(np.mean(isup[nominal & (temp == 27.0)]))

    p.update(sup)
    p.update(gain=gain, vref=VREF, tnom=model_fit.TNOM,
             tau_on=tau_on, tau_off=tau_off, iq_on=iq_on, iq_off=max(iq_off, 0.0), **comp)
    fit_loop = model_fit.loop_current(code[nominal], temp[nominal], p)
    loop_err = float(np.max(np.abs(fit_loop / iloop[nominal] - 1)) * 100)
    quality = dict(resistor_fit_pct=res_err, device_fit_mv=dev_err, compliance_fit_pct=comp_err,
                   supply_fit_pct=sup_err, loop_fit_pct=loop_err)

    codes = np.arange(32)
    transfer = np.column_stack([codes, points[:32, 3:]])
    np.savetxt(folder / "blocks_codes.csv", transfer, delimiter=",", comments="",
               header="code,iloop_a,vr_v,vg_v,i0_a,i1_a,i2_a,i3_a,isup_a")
    return p, quality


def read_set(folder, prefix, labels):
    table = []
    for label, code in labels.items():
        for vdd in SUPPLIES:
            data = read_wrdata(folder / f"{prefix}_{label}_{vdd}.txt", 4)
            if data.shape[0] != 12:
                raise MeasureError(f"{prefix}_{label}_{vdd}.txt: {data.shape[0]} temperatures, expected 12")
            for row in data:
                table.append([row[0], vdd, code, *row[1:]])
    return np.array(table)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    if not OSDI.exists():
        raise MeasureError(f"{OSDI}: missing, run make model")
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    shutil.copy(kit, folder / ".spiceinit")

    run(folder, "blocks", blocks_deck())
    points = block_points(folder)
    params, quality = fit(folder, points)

    # the code that the trim search of the other benches would pick, from the same points
    chosen = trim_code(points[:32, 6:10].mean(axis=1))
    codes = {"chosen": chosen, "low": 0, "high": 31}
    run(folder, "circuit", circuit_deck(codes))
    walked = circuit_points(codes)
    wanted = [walked.index((code, vdd)) for code in codes.values() for vdd in SUPPLIES]
    circuit = sweep_points(folder / "circuit.txt", walked, wanted, CIRCUIT_TEMPS, 4)

    run(folder, "model", model_deck(params, codes))
    model = read_set(folder, "model", codes)
    if not np.allclose(model[:, :3], circuit[:, :3]):
        raise MeasureError("model and circuit points differ in temperature, supply or code")

    header = "temp_c,vdd_v,code,i0_a,i1_a,i2_a,i3_a"
    np.savetxt(folder / "circuit.csv", circuit, delimiter=",", header=header, comments="")
    np.savetxt(folder / "model.csv", model, delimiter=",", header=header, comments="")
    (folder / "params.json").write_text(json.dumps(dict(params, chosen_code=chosen, **quality), indent=1) + "\n")

    figures = [("trim_code", chosen)]
    for label in codes:
        rows = circuit[:, 2] == codes[label]
        figures.append((f"err_{label}_pct", model_fit.worst_error_pct(model[rows, 3:], circuit[rows, 3:])))
    figures.append(("err_pct", model_fit.worst_error_pct(model[:, 3:], circuit[:, 3:])))

    rising = True
    for data in (circuit, model):
        low = data[data[:, 2] == 0, 3:]
        high = data[data[:, 2] == 31, 3:]
        rising = rising and bool(np.all(high > low))
    figures.append(("code_direction", int(rising)))
    figures += [(name, value) for name, value in quality.items()]
    figures += [("tau_on_us", params["tau_on"] * 1e6), ("tau_off_ns", params["tau_off"] * 1e9),
                ("gain", params["gain"])]
    figures.append(("r_top_kohm", params["r_top"] / 1e3))
    figures += [(f"{name}_ohm", params[name]) for name in model_fit.STEPS + model_fit.CARRIES]
    figures += [("vth0_v", params["vth0"]), ("kvt_mv_per_k", params["kvt"] * 1e3),
                ("mu_exp", params["mu_exp"]), ("nslope", params["nslope"]), ("ksup_pct_per_v", params["ksup"] * 100),
                ("ksup2_pct_per_v2", params["ksup2"] * 100),
                ("vknee_mv", params["vknee"] * 1e3)]
    for name, value in figures:
        if isinstance(value, int):
            print(f"{name} = {value}")
        elif np.isfinite(value):
            print(f"{name} = {value:.6g}")
        else:
            raise MeasureError(f"{name} came out as {value}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, OSError, subprocess.TimeoutExpired, KeyError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        sys.exit(1)
