import importlib.util
import re
from pathlib import Path

import numpy as np
import pytest

from measure import model_fit
from measure.table import MeasureError

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model" / "model_bench.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

POINT_HEADER = "v-sweep v(code) i(v.xdut.vloop) v(xdut.vr) v(xdut.vg) i(vam0) i(vam1) i(vam2) i(vam3) i(vsup)"
SWEEP_HEADER = "v-sweep v(tsense) " + POINT_HEADER.split(maxsplit=1)[1].replace("v(code)", "v(code) v(vdd)")


def test_meter_sits_between_core_and_ladder():
    text = bench.top_subcircuit(meter=True)
    assert "vloop vrb vrbl 0" in text
    assert "\nxtrim vrbl vss " in text
    assert ".include" not in text
    assert "vloop" not in bench.top_subcircuit(meter=False)


def test_walk_changes_the_code_only_at_the_trim_supply_and_returns():
    path = bench.walk(bench.SWEEPS)
    assert path[0] == path[-1] == (0, 1.2)
    assert set(bench.SWEEPS) <= set(path)
    for (code, vdd), (following, next_vdd) in zip(path, path[1:]):
        assert code == following or vdd == next_vdd == 1.2


def test_trim_code_follows_the_search_of_the_other_benches():
    # a ladder that counts in binary: the code nearest to 20 uA
    means = 14e-6 + 0.2e-6 * np.arange(32)
    assert bench.trim_code(means) == 30
    # bits 3 and 4 exchanged: the search visits 16, 24, 20, 22 and 23 and keeps 23 (19.0 uA),
    # where code 10 (20.2 uA) would be the nearest of all 32
    codes = np.arange(32)
    swapped = (codes & 7) | ((codes >> 3) & 1) << 4 | ((codes >> 4) & 1) << 3
    means = 13e-6 + 0.4e-6 * swapped
    assert bench.trim_code(means) == 23
    with pytest.raises(MeasureError, match="32 finite"):
        bench.trim_code(means[:31])


def test_model_card_carries_the_ladder_under_the_model_names():
    ladder = dict(zip(model_fit.LADDER, [54.5e3, 760.0, 470.0, 430.0, 560.0, 760.0, 550.0, 620.0]))
    deck = bench.model_deck(dict(ladder, tc1=170e-6), {"chosen": 17})
    card = next(line for line in deck.splitlines() if line.startswith(".model cbm cobble_bias "))
    values = dict(item.split("=") for item in card.split()[3:])
    assert {name: float(value) for name, value in values.items()} == dict(ladder, tc1=170e-6)
    source = (ROOT / "model" / "cobble_bias.va").read_text()
    assert set(model_fit.LADDER) <= set(re.findall(r"^\s*parameter real (\w+)", source, flags=re.MULTILINE))


def write_runs(folder, apart=0.0, drop=None):
    rows = [POINT_HEADER]
    for code in range(32):
        rows.append(f"{code} {code} 1e-05 0.45 0.45 2e-05 2e-05 2e-05 2e-05 -3.5e-05")
    (folder / "codes.txt").write_text("\n".join(rows) + "\n")

    points = bench.blocks_points()
    rows = [SWEEP_HEADER]
    for temp in sorted(bench.TEMPS_FIT, reverse=True):
        for index in np.arange(32, len(points) - 1 + 1e-9, 0.5):
            code, vdd = points[int(index)]
            if (code, vdd, temp) == drop:
                continue
            vg = 0.45 + (apart if (temp, code, vdd) == (55.0, 31, 1.32) else 0.0)
            rows.append(f"{index} {temp} {code} {vdd} 1e-05 0.45 {vg} 2e-05 2e-05 2e-05 2e-05 -3.5e-05")
    (folder / "sweeps.txt").write_text("\n".join(rows) + "\n")


def test_block_points_read_every_run(tmp_path):
    write_runs(tmp_path)
    points = bench.block_points(tmp_path)
    assert points.shape == (32 + 3 * len(bench.SWEEPS), 11)
    assert set(points[32:, 0]) == set(bench.TEMPS_FIT)
    assert [tuple(row) for row in points[32::3, 1:3][:, ::-1]] == [(code, vdd) for code, vdd in bench.SWEEPS]
    assert np.all(points[:, -1] > 0)


def test_a_point_out_of_regulation_stops_the_bench(tmp_path):
    write_runs(tmp_path, apart=0.05)
    with pytest.raises(MeasureError, match="apart at 55 C, 1.32 V, code 31"):
        bench.block_points(tmp_path)


def test_missing_or_garbled_runs_stop_the_bench(tmp_path):
    write_runs(tmp_path, drop=(16, 1.08, 0.0))
    with pytest.raises(MeasureError, match="0 rows at 0 C, code 16, 1.08 V"):
        bench.block_points(tmp_path)

    write_runs(tmp_path)
    lines = (tmp_path / "codes.txt").read_text().splitlines()
    (tmp_path / "codes.txt").write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(MeasureError, match="codes 0 to 31"):
        bench.block_points(tmp_path)

    write_runs(tmp_path)
    text = (tmp_path / "sweeps.txt").read_text().replace(" 1.08 1e-05", " 1.2 1e-05", 1)
    (tmp_path / "sweeps.txt").write_text(text)
    with pytest.raises(MeasureError, match="code or supply is not the point's"):
        bench.block_points(tmp_path)

    (tmp_path / "sweeps.txt").unlink()
    with pytest.raises(MeasureError, match="sweeps.txt: missing"):
        bench.block_points(tmp_path)
