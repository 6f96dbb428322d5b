import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "tests/cases/datasheet/config.toml"
LABEL = "signoff run signoff/test.toml"
HEADER = "row,where,value,unit,netlist"
ORDER = ["error", "margin", "error_stretch", "model", "direction", "area", "startup", "window"]

VALUES = [
    "error,tt vdd=1.08,1.5,%,extracted",
    "error,fast_hot vdd=1.32 vout=0.8,3.5,%,schematic",
    "error,slow_cold vdd=1.08,2.0,%,extracted",
    "margin,tt,60,deg,extracted",
    "margin,ss_bcs_cold,50,deg,schematic",
    "margin,fast_hot,55,deg,extracted",
    "error_stretch,tt vdd=1.08,1.5,%,extracted",
    "error_stretch,slow_cold vdd=1.08,1.75,%,extracted",
    "model,tt,0.56,%,schematic",
    "model,fast_hot,1.25,%,schematic",
    'direction,"tt, sigma of 3 samples",1.0,,schematic',
    "startup,tt,-0.5,us,extracted",
    "window,tt,25,mV,extracted",
    "window,slow_cold,-20,mV,extracted",
    "window,fast_hot,28,mV,extracted",
]


def table(tmp_path, lines, config=CONFIG):
    values = tmp_path / "values.csv"
    if lines is not None:
        values.write_text("\n".join(lines) + "\n" if lines else "")
    out = tmp_path / "results.rst"
    result = subprocess.run(
        [sys.executable, "-m", "measure.datasheet_table", "--values", str(values), "--config", config,
         "--out", str(out), "--label", LABEL],
        cwd=ROOT, capture_output=True, text=True,
    )
    return result, out


def rows(text):
    found = []
    for line in text.splitlines():
        if line.startswith("   * -"):
            found.append([line[7:]])
        elif line.startswith("     -") and found:
            found[-1].append(line[7:])
    header, *body = found
    return {cells[0]: dict(zip(header, cells)) for cells in body}, [cells[0] for cells in body]


@pytest.fixture(params=["as written", "reversed"])
def result(request, tmp_path):
    lines = VALUES if request.param == "as written" else VALUES[::-1]
    outcome, out = table(tmp_path, [HEADER] + lines)
    assert outcome.returncode == 0, outcome.stderr
    return outcome, out.read_text()


def test_rows_in_configuration_order_limits_first(result):
    _, text = result
    _, names = rows(text)
    assert names == ORDER


def test_worst_of_a_max_row_is_the_largest(result):
    table_rows, _ = rows(result[1])
    assert table_rows["error"]["Worst"] == "3.5 %"
    assert table_rows["error"]["Where"] == "fast_hot vdd=1.32 vout=0.8"
    # the trimmed bench runs on the extracted core, whatever signoff's label says
    assert table_rows["error"]["View"] == "extracted core, other cells schematic"
    assert table_rows["error"]["Limit"] == "at most 5 %"
    assert table_rows["error"]["Status"] == "met"


def test_worst_of_a_min_row_is_the_smallest(result):
    table_rows, _ = rows(result[1])
    assert table_rows["margin"]["Worst"] == "50 deg"
    assert table_rows["margin"]["Where"] == "ss_bcs_cold"
    assert table_rows["margin"]["View"] == "extracted core, other cells schematic"
    assert table_rows["margin"]["Limit"] == "at least 45 deg"
    assert table_rows["margin"]["Status"] == "met"


def test_stretch_and_missed_rows(result):
    table_rows, _ = rows(result[1])
    assert table_rows["error_stretch"]["Worst"] == "1.75 %"
    assert table_rows["error_stretch"]["Status"] == "stretch, met"
    assert table_rows["window"]["Limit"] == "-10 to 30 mV"
    assert table_rows["window"]["Worst"] == "-20 mV"
    assert table_rows["window"]["Where"] == "slow_cold"
    assert table_rows["window"]["Status"] == "missed"
    # the margins bench wires the core from its schematic leaves
    assert table_rows["window"]["View"] == "schematic"
    # a lone max met only by a negative figure is missed, as signoff judges it
    assert table_rows["startup"]["Status"] == "missed"


def test_stretch_row_missed(tmp_path):
    outcome, out = table(tmp_path, [HEADER, "error_stretch,tt,2.5,%,extracted", "error_stretch,fast_hot,1.0,%,extracted"])
    assert outcome.returncode == 0, outcome.stderr
    table_rows, _ = rows(out.read_text())
    assert table_rows["error_stretch"]["Worst"] == "2.5 %"
    assert table_rows["error_stretch"]["Status"] == "stretch, missed"


def test_trim_state_and_rows_not_run(result):
    outcome, text = result
    table_rows, _ = rows(text)
    assert table_rows["error"]["Trim"] == "after trim"
    assert table_rows["margin"]["Trim"] == "after trim"
    assert table_rows["model"]["Trim"] == "codes 0, 31 and trimmed"
    assert table_rows["direction"]["Trim"] == "codes 0, 31 and trimmed"
    assert table_rows["direction"]["Where"] == "tt, sigma of 3 samples"
    assert table_rows["direction"]["Limit"] == "at least 1"
    assert table_rows["area"]["Trim"] == "n/a"
    assert table_rows["area"]["Status"] == "not run"
    assert table_rows["area"]["Worst"] == ""
    assert "1 not run: area" in outcome.stdout


def test_generated_comment_and_valid_rst(result):
    _, text = result
    first = text.splitlines()[0]
    assert first.startswith(".. ") and "measure/datasheet_table.py" in first and LABEL in first
    assert r"\|I - 20 uA\|" in text

    core = pytest.importorskip("docutils.core")
    tree = core.publish_doctree(text, settings_overrides={"report_level": 2, "halt_level": 2})
    assert tree.children[0].tagname == "comment"
    assert "measure/datasheet_table.py" in tree.children[0].astext()
    grid = next(node for node in tree.findall() if node.tagname == "table")
    assert len([node for node in grid.findall() if node.tagname == "row"]) == 1 + len(ORDER)
    assert "|I - 20 uA|" in grid.astext()


def test_row_outside_the_configuration_is_left_out(tmp_path):
    outcome, out = table(tmp_path, [HEADER, "error,tt,1.0,%,extracted", "retired,tt,3.0,%,extracted"])
    assert outcome.returncode == 0, outcome.stderr
    assert "retired" in outcome.stderr
    assert "retired" not in out.read_text()


@pytest.mark.parametrize("lines, message", [
    (None, "missing file"),
    ([], "empty file"),
    ([HEADER], "header only"),
    (["row,where,value,netlist", "error,tt,1.0,extracted"], "header"),
    ([HEADER, "error,tt,1.0x,%,extracted"], "'1.0x' of row error is not a number"),
    ([HEADER, "error,tt,nan,%,extracted"], "not finite"),
    ([HEADER, "error,tt,1.0,%"], "4 fields"),
])
def test_bad_values_fail(tmp_path, lines, message):
    outcome, out = table(tmp_path, lines)
    assert outcome.returncode != 0
    assert len(outcome.stderr.strip().splitlines()) == 1
    assert "values.csv" in outcome.stderr and message in outcome.stderr
    assert not out.exists()


def test_missing_include_fails(tmp_path):
    config = tmp_path / "config.toml"
    config.write_text(f'include = "{tmp_path / "absent.toml"}"\n')
    outcome, out = table(tmp_path, [HEADER] + VALUES, config=str(config))
    assert outcome.returncode != 0
    assert "absent.toml: missing file" in outcome.stderr
    assert not out.exists()
