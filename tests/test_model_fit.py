import numpy as np
import pytest

from measure import model_fit
from measure.table import MeasureError

DEVICE = dict(beta0=3.0e-4, mu_exp=1.6, vth0=0.30, kvt=0.9e-3, nslope=1.35)
# a quarter ladder that no single step fits, its quarters starting at 57.0, 50.9, 46.2 and 41.3 kOhm
LADDER = dict(r_top=57.0e3, r_step0=780.0, r_step1=470.0, r_step2=520.0, r_step3=850.0,
              r_carry1=640.0, r_carry2=1410.0, r_carry3=1260.0, tc1=170e-6, tc2=0.4e-6)


def grid():
    temps = np.repeat([0.0, 27.0, 55.0, 110.0], 8)
    currents = np.tile(np.linspace(12e-6, 32e-6, 8), 4)
    return currents, temps


def test_device_fit_recovers_a_known_device():
    currents, temps = grid()
    vgs = model_fit.device_vgs(currents, temps, DEVICE)
    p, worst_mv = model_fit.fit_device(currents, temps, vgs)
    assert worst_mv < 0.05
    # the threshold and its slope come back, a factor of 2 in beta would not fit
    assert p["vth0"] == pytest.approx(DEVICE["vth0"], abs=0.01)
    assert p["kvt"] == pytest.approx(DEVICE["kvt"], rel=0.1)
    assert p["beta0"] == pytest.approx(DEVICE["beta0"], rel=0.2)
    # and the fitted device agrees at points it was not fitted on
    other = model_fit.device_vgs(20e-6, 80.0, p)
    assert other == pytest.approx(model_fit.device_vgs(20e-6, 80.0, DEVICE), abs=2e-4)


def test_device_vgs_rises_with_current_and_falls_with_a_lower_threshold():
    low, high = model_fit.device_vgs([10e-6, 20e-6], 27.0, DEVICE)
    assert high > low
    shifted = dict(DEVICE, vth0=DEVICE["vth0"] - 0.05)
    assert model_fit.device_vgs(20e-6, 27.0, shifted) == pytest.approx(high - 0.05, abs=1e-9)


def bench_points():
    # every code at 27 C, and the bench's sweep codes at 0, 55 and 110 C
    codes = np.concatenate([np.arange(32), np.tile([0, 10, 16, 21, 31], 3)])
    temps = np.concatenate([np.full(32, 27.0), np.repeat([0.0, 55.0, 110.0], 5)])
    return codes, temps


def swap_bits(codes, a, b):
    codes = np.asarray(codes)
    bit_a, bit_b = (codes >> a) & 1, (codes >> b) & 1
    return codes & ~((1 << a) | (1 << b)) | bit_a << b | bit_b << a


def test_resistance_takes_each_quarter_from_trim4_and_trim3():
    r = model_fit.resistance([0, 7, 8, 13, 16, 21, 24, 31], 27.0, LADDER)
    expected = [57.0e3, 57.0e3 - 7 * 780, 50.9e3, 50.9e3 - 5 * 470, 46.2e3, 46.2e3 - 5 * 520,
                41.3e3, 41.3e3 - 7 * 850]
    assert r == pytest.approx(expected, rel=1e-12)
    hot = model_fit.resistance(21, 110.0, LADDER)
    assert hot == pytest.approx((46.2e3 - 5 * 520) * (1 + 170e-6 * 83 + 0.4e-6 * 83**2), rel=1e-12)


def test_resistor_fit_recovers_a_quarter_ladder():
    codes, temps = bench_points()
    r = model_fit.resistance(codes, temps, LADDER)
    p, worst_pct = model_fit.fit_resistor(codes, temps, r)
    assert worst_pct < 1e-6
    assert set(p) == set(LADDER)
    for name, value in LADDER.items():
        assert p[name] == pytest.approx(value, rel=1e-4), name


def test_resistor_fit_of_the_series_ladder_is_exact():
    # a plain series ladder is the quarter ladder whose carries equal its one step
    codes, temps = bench_points()
    dt = temps - 27.0
    r = (57e3 - 730.0 * codes) * (1 + 170e-6 * dt + 0.4e-6 * dt**2)
    p, worst_pct = model_fit.fit_resistor(codes, temps, r)
    assert worst_pct < 1e-6
    assert p["r_top"] == pytest.approx(57e3, rel=1e-6)
    for name in model_fit.STEPS + model_fit.CARRIES:
        assert p[name] == pytest.approx(730.0, rel=1e-6), name


def test_resistor_fit_of_exchanged_quarter_bits_leaves_a_large_residue():
    # trim3 and trim4 exchanged: codes 8 to 15 then take quarter 2 and codes 16 to 23 quarter 1, so the
    # current falls from code 15 to code 16, which no ladder of removed resistances can follow
    codes, temps = bench_points()
    r = model_fit.resistance(swap_bits(codes, 3, 4), temps, LADDER)
    p, worst_pct = model_fit.fit_resistor(codes, temps, r)
    assert worst_pct > 3
    assert min(p[name] for name in model_fit.STEPS + model_fit.CARRIES) >= 0


def test_resistor_fit_of_exchanged_fine_and_quarter_bits_leaves_a_large_residue():
    # bits 2 and 3 exchanged, as a ladder wired wrongly would give
    codes, temps = bench_points()
    r = model_fit.resistance(swap_bits(codes, 2, 3), temps, LADDER)
    _, worst_pct = model_fit.fit_resistor(codes, temps, r)
    assert worst_pct > 3


def test_resistor_fit_needs_two_codes_in_every_quarter():
    codes, temps = bench_points()
    keep = ~((temps == 27.0) & (codes > 8) & (codes < 16))
    r = model_fit.resistance(codes, temps, LADDER)
    with pytest.raises(MeasureError, match="quarter 1 needs two codes at 27 C, found 1"):
        model_fit.fit_resistor(codes[keep], temps[keep], r[keep])


def test_resistor_fit_rejects_missing_or_garbled_points():
    codes, temps = bench_points()
    r = model_fit.resistance(codes, temps, LADDER)
    with pytest.raises(MeasureError, match="no data"):
        model_fit.fit_resistor([], [], [])
    with pytest.raises(MeasureError, match="three temperatures"):
        model_fit.fit_resistor(codes[temps < 30], temps[temps < 30], r[temps < 30])
    bad = r.copy()
    bad[5] = np.inf
    with pytest.raises(MeasureError, match="nan or inf"):
        model_fit.fit_resistor(codes, temps, bad)
    bad[5] = -1.0
    with pytest.raises(MeasureError, match="not positive"):
        model_fit.fit_resistor(codes, temps, bad)
    with pytest.raises(MeasureError, match="whole number"):
        model_fit.fit_resistor(codes + 0.5, temps, r)
    with pytest.raises(MeasureError, match="differ in length"):
        model_fit.fit_resistor(codes, temps, r[:-1])


def test_loop_current_solves_the_loop_and_rises_with_the_code():
    p = dict(DEVICE, **LADDER)
    codes = np.array([0, 16, 31])
    current = model_fit.loop_current(codes, 27.0, p)
    r = model_fit.resistance(codes, 27.0, p)
    assert current * r == pytest.approx(model_fit.device_vgs(current, 27.0, p), rel=1e-9)
    assert current[0] < current[1] < current[2]


def test_loop_current_follows_the_resistor():
    # twice the resistance gives less than half the current, since V_GS falls with the current
    p = dict(DEVICE, **LADDER)
    half = dict(p, **{name: p[name] * 2 for name in model_fit.LADDER})
    ratio = model_fit.loop_current(10, 27.0, p) / model_fit.loop_current(10, 27.0, half)
    assert 2.0 < ratio < 4.0


def test_compliance_fit_recovers_slope_and_knee():
    v = np.linspace(0, 0.8, 41)
    truth = dict(gout=0.02, vknee=0.08)
    shape = (1 + truth["gout"] * (v - 0.675)) * (1 - np.exp(-v / truth["vknee"]))
    p, worst = model_fit.fit_compliance(v, 20e-6 * shape, 0.675)
    assert worst < 0.01
    assert p["gout"] == pytest.approx(0.02, abs=1e-3)
    assert p["vknee"] == pytest.approx(0.08, rel=0.02)


def test_compliance_reference_outside_the_sweep_fails():
    v = np.linspace(0, 0.5, 26)
    with pytest.raises(MeasureError, match="outside"):
        model_fit.fit_compliance(v, 20e-6 * (1 - np.exp(-v / 0.08)), 0.675)


def test_time_constant_of_a_first_order_rise_and_fall():
    time = np.linspace(0, 10e-6, 20001)
    rise = 20e-6 * (1 - np.exp(-np.clip(time - 2e-6, 0, None) / 0.3e-6))
    assert model_fit.time_constant(time, rise, 2e-6, 20e-6) == pytest.approx(0.3e-6, rel=2e-3)
    fall = 20e-6 * np.exp(-np.clip(time - 2e-6, 0, None) / 50e-9)
    assert model_fit.time_constant(time, fall, 2e-6, 0.0) == pytest.approx(50e-9, rel=0.02)


def test_time_constant_that_never_settles_or_never_moves_fails():
    time = np.linspace(0, 2e-6, 2001)
    slow = 20e-6 * (1 - np.exp(-time / 1e-6))
    with pytest.raises(MeasureError, match="not settled"):
        model_fit.time_constant(time, slow, 0.0, 20e-6)
    with pytest.raises(MeasureError, match="never leaves"):
        model_fit.time_constant(time, np.full_like(time, 20e-6), 0.0, 20e-6)


def test_edge_time_tells_a_rising_from_a_falling_edge():
    time = np.linspace(0, 4e-6, 4001)
    enable = np.where((time > 1e-6) & (time < 3e-6), 0.0, 1.2)
    fall = model_fit.edge_time(time, enable, 0.6, 0.5e-6, rising=False)
    rise = model_fit.edge_time(time, enable, 0.6, 0.5e-6, rising=True)
    assert fall == pytest.approx(1e-6, abs=2e-9)
    assert rise == pytest.approx(3e-6, abs=2e-9)
    with pytest.raises(MeasureError):
        model_fit.edge_time(time, enable, 0.6, 3.5e-6, rising=True)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_error_takes_the_largest_in_either_order(order):
    transistor = np.array([[20e-6, 20e-6], [10e-6, 10e-6]])[list(order)]
    model = np.array([[20.2e-6, 19.9e-6], [10.3e-6, 10e-6]])[list(order)]
    assert model_fit.worst_error_pct(model, transistor) == pytest.approx(3.0)


def test_worst_error_rejects_garbled_data():
    with pytest.raises(MeasureError, match="shape"):
        model_fit.worst_error_pct(np.ones(3), np.ones(4))
    with pytest.raises(MeasureError, match="nan"):
        model_fit.worst_error_pct(np.array([1.0, np.nan]), np.ones(2))
    with pytest.raises(MeasureError, match="zero"):
        model_fit.worst_error_pct(np.ones(2), np.array([1.0, 0.0]))


def test_fits_reject_missing_or_garbled_points():
    currents, temps = grid()
    vgs = model_fit.device_vgs(currents, temps, DEVICE)
    with pytest.raises(MeasureError, match="three temperatures"):
        model_fit.fit_device(currents[temps == 0], temps[temps == 0], vgs[temps == 0])
    vgs[3] = np.nan
    with pytest.raises(MeasureError, match="nan"):
        model_fit.fit_device(currents, temps, vgs)
    with pytest.raises(MeasureError, match="no data"):
        model_fit.fit_resistor([], [], [])


def test_supply_fit_recovers_known_coefficients():
    truth = dict(ksup=0.01, ksup_i=-0.02, ksup_t=1e-4, ksup2=0.05, vsup0=1.2, iref=20e-6)
    vdd = np.tile([1.08, 1.32], 9)
    output = np.repeat([15e-6, 20e-6, 30e-6], 6)
    temps = np.tile(np.repeat([0.0, 27.0, 110.0], 2), 3)
    ratio = model_fit.supply_factor(vdd, output, temps, truth)
    p, worst = model_fit.fit_supply(vdd, output, temps, ratio, 1.2, 20e-6)
    assert worst < 1e-9
    for name in ("ksup", "ksup_i", "ksup_t", "ksup2"):
        assert p[name] == pytest.approx(truth[name], rel=1e-6)


def test_supply_fit_needs_two_supplies_and_spread():
    with pytest.raises(MeasureError, match="two supplies"):
        model_fit.fit_supply([1.32, 1.32], [20e-6, 30e-6], [0.0, 110.0], [1.01, 1.02], 1.2, 20e-6)
