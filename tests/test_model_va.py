"""The compiled Verilog-A model against the equations of measure/model_fit.py."""

import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from measure import model_fit

ROOT = Path(__file__).resolve().parents[1]
PARAMS = dict(beta0=3.0e-4, mu_exp=1.6, vth0=0.30, kvt=0.9e-3, nslope=1.35, r_top=57.0e3, r_step0=780.0,
              r_step1=470.0, r_step2=520.0, r_step3=850.0, r_carry1=640.0, r_carry2=1410.0, r_carry3=1260.0,
              tc1=170e-6, tc2=0.4e-6, gain=2.0, ksup=0.015, gout=0.02,
              vknee=0.08, tau_on=0.2e-6, tau_off=10e-9, iq_on=35e-6, iq_off=100e-9)


@pytest.fixture(scope="module")
def osdi(tmp_path_factory):
    for tool in ("openvaf", "ngspice"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH")
    folder = tmp_path_factory.mktemp("model")
    target = folder / "cobble_bias.osdi"
    subprocess.run(["openvaf", str(ROOT / "model" / "cobble_bias.va"), "-o", str(target)], check=True,
                   capture_output=True)
    return target


def simulate(folder, osdi, code, vdd, en, vout, analysis, params=PARAMS):
    cards = " ".join(f"{name}={value:.10g}" for name, value in params.items())
    lines = [
        "model test",
        f".model cbm cobble_bias {cards}",
        f"vsup vdd 0 dc {vdd}",
        f"ven en 0 {en}",
        *[f"vt{k} trim{k} 0 dc {vdd * ((code >> k) & 1)}" for k in range(5)],
        *[f"vo{k} pin{k} 0 dc {vout}" for k in range(4)],
        "n1 vdd 0 en trim0 trim1 trim2 trim3 trim4 pin0 pin1 pin2 pin3 cbm",
        ".control",
        f"pre_osdi {osdi}",
        analysis,
        "set wr_singlescale",
        # wrdata reads '-a -b' as one difference, so the sign is taken in a vector of its own
        "let out0 = -i(vo0)",
        "let out3 = -i(vo3)",
        "let supply = -i(vsup)",
        "wrdata out.txt out0 out3 supply",
        ".endc",
        ".end",
    ]
    (folder / "test.sp").write_text("\n".join(lines) + "\n")
    result = subprocess.run(["ngspice", "-b", "test.sp"], cwd=folder, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert not re.search(r"^Error", result.stdout, flags=re.MULTILINE), result.stdout
    return np.loadtxt(folder / "out.txt", ndmin=2)


@pytest.mark.parametrize("code", [0, 7, 10, 17, 26, 31])
def test_outputs_follow_the_loop_equation_over_temperature(tmp_path, osdi, code):
    data = simulate(tmp_path, osdi, code, 1.2, "dc 1.2", 0.675, "dc temp 0 110 10")
    temps = data[:, 0]
    expected = PARAMS["gain"] * model_fit.loop_current(code, temps, PARAMS) * (1 - np.exp(-0.675 / PARAMS["vknee"]))
    assert data[:, 1] == pytest.approx(expected, rel=1e-6)
    assert data[:, 2] == pytest.approx(expected, rel=1e-6)


def test_higher_code_gives_more_current(tmp_path, osdi):
    low = simulate(tmp_path, osdi, 0, 1.2, "dc 1.2", 0.675, "op")[0, 1]
    high = simulate(tmp_path, osdi, 31, 1.2, "dc 1.2", 0.675, "op")[0, 1]
    assert high > 1.5 * low


def test_supply_slope_and_compliance(tmp_path, osdi):
    base = simulate(tmp_path, osdi, 17, 1.32, "dc 1.32", 0.675, "op")[0, 1]
    nominal = PARAMS["gain"] * model_fit.loop_current(17, 27.0, PARAMS)
    assert base == pytest.approx(nominal * (1 + PARAMS["ksup"] * 0.12) * (1 - np.exp(-0.675 / 0.08)), rel=1e-6)
    low = simulate(tmp_path, osdi, 17, 1.2, "dc 1.2", 0.05, "op")[0, 1]
    shape = (1 + PARAMS["gout"] * (0.05 - 0.675)) * (1 - np.exp(-0.05 / 0.08))
    assert low == pytest.approx(nominal * shape, rel=1e-6)


def test_enable_low_gives_no_output_and_the_idle_supply_current(tmp_path, osdi):
    data = simulate(tmp_path, osdi, 17, 1.2, "dc 0", 0.675, "op")
    assert abs(data[0, 1]) < 1e-12
    assert data[0, 3] == pytest.approx(PARAMS["iq_off"], rel=1e-3)


def test_wake_up_is_first_order_with_tau_on(tmp_path, osdi):
    data = simulate(tmp_path, osdi, 17, 1.2, "dc 0 pwl(0 0 1u 0 1.001u 1.2)", 0.675, "tran 2n 4u 0 2n")
    time, current = data[:, 0], data[:, 1]
    final = PARAMS["gain"] * model_fit.loop_current(17, 27.0, PARAMS) * (1 - np.exp(-0.675 / 0.08))
    at_tau = np.interp(1.0005e-6 + PARAMS["tau_on"], time, current)
    assert at_tau / final == pytest.approx(1 - np.exp(-1), abs=0.01)
    assert current[-1] == pytest.approx(final, rel=1e-3)
