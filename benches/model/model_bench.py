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
SIM_MINUTES = 20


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


def frame(title, meter):
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    return "\n".join([
        title,
        f".include {header}",
        f".include {netlist}",
        top_subcircuit(meter),
        inline(COMMON / "dut.inc"),
        "xdut vdd 0 en trim0 trim1 trim2 trim3 trim4 pin0 pin1 pin2 pin3 cobble_bias",
        inline(COMMON / "nodeset.inc"),
        "vsup vdd 0 dc {vdd} pwl(0 {vdd} 1 {vdd})",
        "ven endrv 0 dc {vdd} pwl(0 {vdd} 1 {vdd})",
    ])


CONTROL_HEAD = """.control
set num_threads=1
option method=gear reltol=1e-4 chgtol=1e-16 trtol=1
"""


def set_point(temp, vdd, code):
    return f"""option temp={temp}
alter vsup dc={vdd}
alter @vsup[pwl] = [ 0 {vdd} 1 {vdd} ]
alter ven dc={vdd}
alter @ven[pwl] = [ 0 {vdd} 1 {vdd} ]
alter vld dc={vdd}
set trim_level = {vdd}
let code = {code}
{inline(COMMON / "code_levels.inc")}
"""


def blocks_deck():
    body = [CONTROL_HEAD]
    for code in range(32):
        body.append(set_point(27.0, 1.2, code))
        body.append("op")
        if code == 0:
            # the ladder's gate logic starts far from its state: later points skip gmin stepping
            body.append("option gminsteps=0")
        body.append("let il = i(v.xdut.vloop)\nlet vrr = v(xdut.vr)\nlet vgg = v(xdut.vg)\n"
                    "let o0 = i(vam0)\nlet o1 = i(vam1)\nlet o2 = i(vam2)\nlet o3 = i(vam3)\nlet isup = -i(vsup)")
        body.append(f'echo "point 27.0 1.2 {code} $&il $&vrr $&vgg $&o0 $&o1 $&o2 $&o3 $&isup"')

    # temperature sweeps from the hot end, where the operating point converges best, each
    # point starting from the last
    body.append("set wr_singlescale\nset wr_vecnames")
    for code, vdd in SWEEPS:
        body.append(set_point(27.0, vdd, code))
        body.append(f"dc temp {TEMPS_FIT[-1]} {TEMPS_FIT[0]} {TEMPS_FIT[0] - TEMPS_FIT[1]}")
        body.append("let il = i(v.xdut.vloop)\nlet vrr = v(xdut.vr)\nlet vgg = v(xdut.vg)\nlet isup = -i(vsup)")
        body.append(f"wrdata sweep_{code}_{vdd}.txt il vrr vgg i(vam0) i(vam1) i(vam2) i(vam3) isup")

    # one output swept below and across the output range, the others held at vref
    body.append(set_point(27.0, 1.2, CODE_SUPPLY))
    body.append("""dc vsweep 0 0.8 0.02
set wr_singlescale
set wr_vecnames
wrdata compliance.txt i(vam0) i(vam1)
""")
    # enable low for 2 us and high again, outputs into their next stage as in the wake bench
    body.append(f"""alter vsweep dc={VREF}
alter rfx0=1e12
alter rfx1=1e12
alter rfx2=1e12
alter rfx3=1e12
alter @ven[pwl] = [ 0 1.2 1u 1.2 1.01u 0 3u 0 3.01u 1.2 ]
tran 5n 8u
wrdata wake.txt v(en) i(vam0) i(vam1) i(vam2) i(vam3) i(vsup)
.endc
.end
""")
    deck = frame("cobble-bias model blocks: loop current, ladder, supply, output and enable runs", meter=True)
    # output 0 alone on a source of its own for the compliance sweep
    deck = deck.replace("rfx0 out0 fix 1", "rfx0 out0 fixo 1\nvsweep fixo 0 dc 0.675")
    return deck + "\n" + "\n".join(body)


def circuit_deck():
    body = [CONTROL_HEAD, inline(COMMON / "trim.inc"),
            "alter rfx0=1\nalter rfx1=1\nalter rfx2=1\nalter rfx3=1\nset wr_singlescale\nset wr_vecnames"]
    for label, code in (("chosen", "$best"), ("low", 0), ("high", 31)):
        for vdd in SUPPLIES:
            body.append(set_point("$tcorner", vdd, code))
            body.append("dc temp 110 0 -10")
            body.append(f"wrdata circuit_{label}_{vdd}.txt i(vam0) i(vam1) i(vam2) i(vam3)")
    body.append("option temp=$tcorner\n.endc\n.end\n")
    deck = frame("cobble-bias model check: the whole circuit at the chosen code and codes 0 and 31", meter=False)
    return deck + "\n" + "\n".join(body)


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


def block_points(folder, log):
    rows = [line.split()[1:] for line in log.splitlines() if line.startswith("point ")]
    if len(rows) != 32:
        raise MeasureError(f"blocks.sp: {len(rows)} operating points printed, expected 32")
    try:
        points = [np.array(rows, dtype=float)]
    except ValueError as error:
        raise MeasureError(f"blocks.sp: unparsed point line: {error}") from error
    for code, vdd in SWEEPS:
        data = read_wrdata(folder / f"sweep_{code}_{vdd}.txt", 8)
        if data.shape[0] != len(TEMPS_FIT):
            raise MeasureError(f"sweep_{code}_{vdd}.txt: {data.shape[0]} temperatures, expected {len(TEMPS_FIT)}")
        points.append(np.column_stack([data[:, 0], np.full(len(data), vdd), np.full(len(data), code), data[:, 1:]]))
    points = np.vstack(points)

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

    points = block_points(folder, run(folder, "blocks", blocks_deck()))
    params, quality = fit(folder, points)

    log = run(folder, "circuit", circuit_deck())
    match = re.search(r"^trim_code = (\d+)$", log, flags=re.MULTILINE)
    if not match:
        raise MeasureError("circuit.sp: no trim_code printed")
    chosen = int(match[1])
    codes = {"chosen": chosen, "low": 0, "high": 31}
    circuit = read_set(folder, "circuit", codes)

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
                ("gain", params["gain"]), ("r_top_kohm", params["r_top"] / 1e3),
                ("r_step_ohm", params["r_step"]), ("vth0_v", params["vth0"]), ("kvt_mv_per_k", params["kvt"] * 1e3),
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
