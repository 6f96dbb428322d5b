import importlib.util
from pathlib import Path

import numpy as np
import pytest

from measure.table import MeasureError

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model" / "model_bench.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)


def test_meter_sits_between_core_and_ladder():
    text = bench.top_subcircuit(meter=True)
    assert "vloop vrb vrbl 0" in text
    assert "\nxtrim vrbl vss " in text
    assert ".include" not in text
    assert "vloop" not in bench.top_subcircuit(meter=False)


def write_points(folder, apart=0.0, drop=None):
    lines = [f"point 27.0 1.2 {code} 1e-05 0.45 0.45 2e-05 2e-05 2e-05 2e-05 3.5e-05" for code in range(32)]
    for code, vdd in bench.SWEEPS:
        if (code, vdd) == drop:
            continue
        rows = ["temp-sweep il vrr vgg i(vam0) i(vam1) i(vam2) i(vam3) isup"]
        for temp in sorted(bench.TEMPS_FIT, reverse=True):
            vg = 0.45 + (apart if (temp, code, vdd) == (55.0, 31, 1.32) else 0.0)
            rows.append(f"{temp} 1e-05 0.45 {vg} 2e-05 2e-05 2e-05 2e-05 3.5e-05")
        (folder / f"sweep_{code}_{vdd}.txt").write_text("\n".join(rows) + "\n")
    return "\n".join(lines)


def test_block_points_read_every_run(tmp_path):
    points = bench.block_points(tmp_path, write_points(tmp_path))
    assert points.shape == (32 + 3 * len(bench.SWEEPS), 11)
    assert set(points[32:, 0]) == set(bench.TEMPS_FIT)


def test_a_point_out_of_regulation_stops_the_bench(tmp_path):
    with pytest.raises(MeasureError, match="apart at 55 C, 1.32 V, code 31"):
        bench.block_points(tmp_path, write_points(tmp_path, apart=0.05))


def test_missing_sweep_or_point_stops_the_bench(tmp_path):
    log = write_points(tmp_path, drop=(16, 1.08))
    with pytest.raises(MeasureError, match="sweep_16_1.08.txt: missing"):
        bench.block_points(tmp_path, log)
    with pytest.raises(MeasureError, match="31 operating points"):
        bench.block_points(tmp_path, "\n".join(log.splitlines()[:31]))
