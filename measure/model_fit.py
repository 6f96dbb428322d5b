"""Parameters of the Verilog-A model (model/cobble_bias.va) from block simulations.

The equations are the model's own, term for term:

    V_GS(I, T) = V_th + 2 n U_T ln(exp(sqrt(I / I_S)) - 1)          replica device, EKV
    I_S = 2 n beta U_T^2,  beta = beta0 (T / T0)^-mu_exp,  V_th = vth0 - kvt (T - T0)
    R(code, T) = (R_m - r_step_m l)(1 + tc1 dT + tc2 dT^2)            fixed resistor and ladder
    R_0 = r_top,  R_m = R_(m-1) - 7 r_step_(m-1) - r_carry_m             first code of each quarter
    m = 2 b4 + b3,  l = 4 b2 + 2 b1 + b0                               quarter and fine code
    I_L = V_GS(I_L, T) / R(code, T)                                  the loop
    I_k = gain I_L S (1 + gout (V_k - vref)) (1 - exp(-V_k / vknee))
    S = 1 + (ksup + ksup_i x + ksup_t dT) dV + ksup2 dV^2,  dV = V_DD - vsup0,  x = gain I_L / iref - 1

Each fit takes plain arrays and raises MeasureError on input it cannot use.
"""

import numpy as np
from scipy.optimize import least_squares

from measure.table import MeasureError

K_OVER_Q = 1.380649e-23 / 1.602176634e-19
KELVIN = 273.15
TNOM = 27.0
LOOP_STEPS = 40
QUARTERS = 4
STEPS = [f"r_step{m}" for m in range(QUARTERS)]
CARRIES = [f"r_carry{m}" for m in range(1, QUARTERS)]
LADDER = ["r_top"] + STEPS + CARRIES


def thermal_voltage(temp_c):
    return K_OVER_Q * (np.asarray(temp_c, dtype=float) + KELVIN)


def device_vgs(current, temp_c, p):
    """Gate voltage of the replica at a drain current and temperature (EKV inverse)."""
    current = np.asarray(current, dtype=float)
    tk = np.asarray(temp_c, dtype=float) + KELVIN
    tk0 = TNOM + KELVIN
    ut = thermal_voltage(temp_c)
    beta = p["beta0"] * (tk / tk0) ** (-p["mu_exp"])
    i_s = 2 * p["nslope"] * beta * ut**2
    vth = p["vth0"] - p["kvt"] * (tk - tk0)
    return vth + 2 * p["nslope"] * ut * np.log(np.expm1(np.sqrt(current / i_s)))


def ladder_position(code):
    """Quarter m (trim4 and trim3) and fine code l (trim2 to trim0) of whole codes."""
    code = np.rint(np.asarray(code, dtype=float)).astype(int)
    return (code >> 3) & 3, code & 7


def quarter_starts(p):
    """Resistance at the first code of each quarter, from the steps and carries removed before it."""
    starts = [p["r_top"]]
    for m in range(1, QUARTERS):
        starts.append(starts[-1] - 7 * p[f"r_step{m - 1}"] - p[f"r_carry{m}"])
    return np.array(starts)


def resistance(code, temp_c, p):
    quarter, fine = ladder_position(code)
    top = quarter_starts(p)[quarter]
    step = np.array([p[name] for name in STEPS])[quarter]
    dt = np.asarray(temp_c, dtype=float) - TNOM
    return (top - step * fine) * (1 + p["tc1"] * dt + p["tc2"] * dt**2)


def loop_current(code, temp_c, p, start=20e-6):
    """I = V_GS(I) / R by the model's fixed-point steps, from the model's starting value."""
    code, temp_c = np.broadcast_arrays(np.asarray(code, dtype=float), np.asarray(temp_c, dtype=float))
    r = resistance(code, temp_c, p)
    current = np.full(code.shape, start)
    for _ in range(LOOP_STEPS):
        current = np.maximum(device_vgs(current, temp_c, p), 1e-3) / r
    return current


def _finite(name, *arrays):
    for array in arrays:
        if array.size == 0:
            raise MeasureError(f"{name}: no data")
        if not np.all(np.isfinite(array)):
            raise MeasureError(f"{name}: data holds nan or inf")


def fit_resistor(code, temp_c, r):
    """r_top, the steps and carries of the quarters, tc1 and tc2 from the loop resistance.

    Every step and carry is a resistance that a higher code removes, so the fit keeps them at zero
    or above: a ladder whose current falls somewhere with a higher code does not fit.
    """
    code, temp_c, r = (np.asarray(a, dtype=float) for a in (code, temp_c, r))
    _finite("resistor fit", code, temp_c, r)
    if code.shape != temp_c.shape or code.shape != r.shape:
        raise MeasureError("resistor fit: codes, temperatures and resistances differ in length")
    if np.any(r <= 0):
        raise MeasureError("resistor fit: a resistance is not positive")
    if np.any((code != np.rint(code)) | (code < 0) | (code > 31)):
        raise MeasureError("resistor fit: a code is not a whole number from 0 to 31")
    if len(np.unique(temp_c)) < 3:
        raise MeasureError("resistor fit: needs at least three temperatures")

    # linear start at the temperature nearest tnom, one line per quarter
    nearest = temp_c[np.argmin(np.abs(temp_c - TNOM))]
    quarter, fine = ladder_position(code[temp_c == nearest])
    for m in range(QUARTERS):
        found = len(np.unique(fine[quarter == m]))
        if found < 2:
            raise MeasureError(f"resistor fit: quarter {m} needs two codes at {nearest:g} C, found {found}")
    inside = np.stack([quarter == m for m in range(QUARTERS)], axis=1).astype(float)
    columns = np.hstack([inside, -inside * fine[:, None]])
    line, *_ = np.linalg.lstsq(columns, r[temp_c == nearest], rcond=None)
    starts, steps = line[:QUARTERS], line[QUARTERS:]
    carries = starts[:-1] - 7 * steps[:-1] - starts[1:]
    # least_squares starts inside its bounds, so a step or carry below zero starts just above it
    above = 1e-6 * abs(starts[0])
    start = np.concatenate([[starts[0]], np.maximum(steps, above), np.maximum(carries, above), [1e-4, 0.0]])

    def params(x):
        return dict(zip(LADDER, x[:-2]), tc1=x[-2], tc2=x[-1])

    def residual(x):
        return np.log(resistance(code, temp_c, params(x)) / r)

    lower = [0.0] * len(LADDER) + [-np.inf, -np.inf]
    scale = np.concatenate([[abs(starts[0])], np.abs(start[1:-2]) + 1, [1e-4, 1e-6]])
    fit = least_squares(residual, start, bounds=(lower, np.inf), x_scale=scale, method="trf",
                        xtol=1e-12, ftol=1e-12, gtol=1e-12)
    if not fit.success:
        raise MeasureError(f"resistor fit did not converge: {fit.message}")
    return params(fit.x), float(np.max(np.abs(np.expm1(residual(fit.x)))) * 100)


def fit_device(current, temp_c, vgs, nslope=None):
    """beta0, mu_exp, vth0, kvt and nslope from (I, T, V_GS) points of the replica."""
    current, temp_c, vgs = (np.asarray(a, dtype=float) for a in (current, temp_c, vgs))
    _finite("device fit", current, temp_c, vgs)
    if np.any(current <= 0):
        raise MeasureError("device fit: a current is not positive")
    if len(np.unique(temp_c)) < 3:
        raise MeasureError("device fit: needs at least three temperatures")
    names = ["beta0", "mu_exp", "vth0", "kvt"] + ([] if nslope else ["nslope"])

    def params(x):
        p = dict(zip(names, x))
        p["beta0"] = p["beta0"] * 1e-4
        if nslope:
            p["nslope"] = nslope
        return p

    def residual(x):
        return (device_vgs(current, temp_c, params(x)) - vgs) * 1e3

    start = [3.0, 1.5, float(np.min(vgs)) - 0.05, 1.0e-3] + ([] if nslope else [1.3])
    lower = [1e-3, 0.0, 0.0, -5e-3] + ([] if nslope else [1.0])
    upper = [1e3, 4.0, 1.0, 1e-2] + ([] if nslope else [3.0])
    fit = least_squares(residual, start, bounds=(lower, upper), x_scale="jac")
    if not fit.success:
        raise MeasureError(f"device fit did not converge: {fit.message}")
    return params(fit.x), float(np.max(np.abs(residual(fit.x))))


def supply_factor(vdd, output, temp_c, p):
    """S of the output equation, for outputs of gain I_L at vdd and temperature."""
    dv = np.asarray(vdd, dtype=float) - p["vsup0"]
    x = np.asarray(output, dtype=float) / p["iref"] - 1
    dt = np.asarray(temp_c, dtype=float) - TNOM
    return 1 + (p["ksup"] + p["ksup_i"] * x + p["ksup_t"] * dt) * dv + p["ksup2"] * dv**2


def fit_supply(vdd, output, temp_c, ratio, vsup0, iref):
    """ksup, ksup_i, ksup_t and ksup2 from output ratios I(vdd) / I(vsup0) at several points."""
    vdd, output, temp_c, ratio = (np.asarray(a, dtype=float) for a in (vdd, output, temp_c, ratio))
    _finite("supply fit", vdd, output, temp_c, ratio)
    dv = vdd - vsup0
    if len(np.unique(dv[dv != 0])) < 2 or len(np.unique(temp_c)) < 2 or len(np.unique(output)) < 2:
        raise MeasureError("supply fit: needs two supplies off vsup0, two temperatures and two currents")
    x = output / iref - 1
    dt = temp_c - TNOM
    columns = np.column_stack([dv, x * dv, dt * dv, dv**2])
    coefficients, *_ = np.linalg.lstsq(columns, ratio - 1, rcond=None)
    p = dict(zip(["ksup", "ksup_i", "ksup_t", "ksup2"], coefficients), vsup0=vsup0, iref=iref)
    worst = np.max(np.abs(supply_factor(vdd, output, temp_c, p) / ratio - 1)) * 100
    return p, float(worst)


def fit_compliance(vout, current, vref):
    """gout and vknee from one output's current against its voltage, the knee below vref."""
    vout, current = np.asarray(vout, dtype=float), np.asarray(current, dtype=float)
    _finite("compliance fit", vout, current)
    if vout.size < 6 or np.any(np.diff(vout) <= 0):
        raise MeasureError("compliance fit: needs at least six rising output voltages")
    if not vout[0] < vref < vout[-1]:
        raise MeasureError(f"compliance fit: {vref} V lies outside the sweep")
    reference = np.interp(vref, vout, current)
    if reference <= 0:
        raise MeasureError("compliance fit: no current at the reference voltage")
    ratio = current / reference

    def shape(x, v):
        return (1 + x[0] * (v - vref)) * (1 - np.exp(-np.maximum(v, 0) / x[1])) / (1 - np.exp(-vref / x[1]))

    fit = least_squares(lambda x: shape(x, vout) - ratio, [0.01, 0.05], bounds=([-1, 1e-3], [1, 1]))
    if not fit.success:
        raise MeasureError(f"compliance fit did not converge: {fit.message}")
    return dict(gout=fit.x[0], vknee=fit.x[1]), float(np.max(np.abs(fit.fun)) * 100)


def edge_time(time, signal, level, start, rising):
    """First crossing of level at or after start, interpolated."""
    time, signal = np.asarray(time, dtype=float), np.asarray(signal, dtype=float)
    for i in np.flatnonzero(time[:-1] >= start):
        a, b = signal[i], signal[i + 1]
        if (a < level <= b) if rising else (a > level >= b):
            return time[i] + (level - a) / (b - a) * (time[i + 1] - time[i])
    raise MeasureError(f"no {'rising' if rising else 'falling'} crossing of {level:g} after {start:g} s")


def time_constant(time, current, edge, final, band=0.01):
    """First-order time constant that settles within band of final (from 0) as late as the signal.

    A rising response settles when it stays within band of final; a falling one (final 0) when
    it stays under band times the value before the edge. The time constant is that time over
    ln(1 / band), so a model state that follows it settles at the same instant.
    """
    time, current = np.asarray(time, dtype=float), np.asarray(current, dtype=float)
    _finite("time constant", time, current)
    after = time >= edge
    if np.count_nonzero(after) < 2:
        raise MeasureError("time constant: no samples after the edge")
    if final == 0:
        before = np.interp(edge, time, current)
        if before == 0:
            raise MeasureError("time constant: nothing flows before the falling edge")
        outside = np.abs(current[after]) > band * abs(before)
    else:
        outside = np.abs(current[after] / final - 1) > band
    if outside[-1]:
        raise MeasureError("time constant: the signal has not settled by the end of the run")
    if not np.any(outside):
        raise MeasureError("time constant: the signal never leaves its band after the edge")
    last = np.flatnonzero(outside)[-1]
    settle = time[after][last + 1] - edge
    return settle / np.log(1 / band)


def worst_error_pct(model, transistor):
    """Largest |model - transistor| / |transistor|, in percent, over matching arrays."""
    model, transistor = np.asarray(model, dtype=float), np.asarray(transistor, dtype=float)
    if model.shape != transistor.shape:
        raise MeasureError(f"model and transistor data differ in shape: {model.shape} and {transistor.shape}")
    _finite("error", model, transistor)
    if np.any(transistor == 0):
        raise MeasureError("error: a transistor current is zero")
    return float(np.max(np.abs(model / transistor - 1)) * 100)
