import importlib.util
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import MeasureError

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"

spec = importlib.util.spec_from_file_location("plots", ROOT / "doc" / "plots.py")
plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plots)

HEADER = """* run at ss, 1.62 V, 0 C, res high, cap high
.param MC_MM_SWITCH=1
.param MC_PR_SWITCH=0
.option seed=7
.temp 0
.param vdd=1.62
.param i_dark=5e-10
.param step_dir=1.0
.include cells.spice
.param i_dark=1e-9 step_dir=0
"""

CELLS = """* The cells of bench space
* pixel_array, extracted by Magic
.subckt pixel_array vdd vss
.ends pixel_array
* bias
.subckt bias vdd vss
.ends bias
"""

VALUES = """row,where,value,unit,netlist
space_low,ss_cold i_dark=5e-10 step_dir=1.0,0.87,pixels,schematic
space_high,ss_cold i_dark=5e-10 step_dir=1.0,1.05,pixels,schematic
"""

FOLDER = "ss_cold_i_dark_5e-10_step_dir_1.0"


def make_out(root, values=VALUES, header=HEADER, cells=CELLS, folder=FOLDER):
    run = root / "spec" / "space" / folder
    run.mkdir(parents=True)
    (root / "spec" / "values.csv").write_text(values)
    (run / "run.sp").write_text(header)
    (run / "cells.spice").write_text(cells)
    return run


# ---- known files ----

def test_reads_line_of_an_ngspice_run():
    # space.sp at tt, 0.5 nA to 5 nA step up, as written by the bench
    line = plots.read_line(CASES / "space_line_tt.txt")
    assert line.shape == (32,)
    assert line[15] == pytest.approx(-105.89074646)
    assert line[16] == pytest.approx(112.90748174)


def test_reads_a_run(tmp_path):
    make_out(tmp_path)
    (run,) = plots.read_runs(tmp_path, "space")
    assert (run.corner, run.process, run.vdd, run.temp, run.seed) == ("ss_cold", "ss", 1.62, 0.0, 7)
    assert run.mismatch
    # signoff's own values come before the deck's defaults
    assert run.params["i_dark"] == 5e-10 and run.params["step_dir"] == 1
    assert run.figures == {"space_low": 0.87, "space_high": 1.05}
    assert plots.netlist_words([run]) == "pixel_array extracted, bias schematic"
    assert plots.pick([run], "ss_cold", i_dark=5e-10, step_dir=1) is run
    with pytest.raises(MeasureError, match="0 runs at ss_cold"):
        plots.pick([run], "ss_cold", i_dark=5e-10, step_dir=-1)


# ---- truncated and garbled files ----

@pytest.mark.parametrize("cut", [100, 500, -1])
def test_truncated_line_fails(tmp_path, cut):
    text = (CASES / "space_line_tt.txt").read_text()
    path = tmp_path / "space_line.txt"
    path.write_text(text[:cut])
    with pytest.raises(MeasureError, match="space_line.txt"):
        plots.read_line(path)


def test_line_missing_pixels_fails(tmp_path):
    lines = (CASES / "space_line_tt.txt").read_text().splitlines(keepends=True)
    path = tmp_path / "space_line.txt"
    path.write_text("".join(lines[:-3]))
    with pytest.raises(MeasureError, match="pixel column"):
        plots.read_line(path)


@pytest.mark.parametrize("values, message", [
    (VALUES[:-1], "cut short"),
    (VALUES.replace("0.87", "0.8#7"), "line 2: value '0.8#7'"),
    (VALUES.replace("1.05", "nan"), "line 3: value 'nan' is not finite"),
    (VALUES.replace(",schematic\n", "\n", 1), "line 2: 4 fields"),
    (VALUES.replace("row,", "name,", 1), "line 1: header"),
    ("row,where,value,unit,netlist\n", "no figures"),
])
def test_bad_values_fail(tmp_path, values, message):
    make_out(tmp_path, values=values)
    with pytest.raises(MeasureError, match=message):
        plots.read_runs(tmp_path, "space")


def test_run_without_figures_fails(tmp_path):
    make_out(tmp_path)
    (tmp_path / "spec" / "space" / "ss_cold_i_dark_5e-10_step_dir_-1.0").mkdir()
    with pytest.raises(MeasureError, match="no figure in values.csv"):
        plots.read_runs(tmp_path, "space")


def test_figures_without_run_fail(tmp_path):
    make_out(tmp_path, folder="tt_i_dark_5e-10_step_dir_1.0")
    with pytest.raises(MeasureError, match="figures without a run folder"):
        plots.read_runs(tmp_path, "space")


@pytest.mark.parametrize("header, message", [
    ("", "not a signoff run header"),
    (HEADER.replace("1.62 V", "1.62V"), "not a signoff run header"),
    (HEADER.replace(".include cells.spice", "* no cells"), "no '.include cells.spice'"),
    (HEADER.replace(".option seed=7\n", ""), "no seed"),
    (HEADER.replace("i_dark=5e-10", "i_dark=5e-1x"), "i_dark"),
])
def test_bad_deck_header_fails(tmp_path, header, message):
    make_out(tmp_path, header=header)
    with pytest.raises(MeasureError, match=message):
        plots.read_runs(tmp_path, "space")


def test_cells_without_array_fail(tmp_path):
    make_out(tmp_path, cells="* bias\n.subckt bias vdd vss\n.ends bias\n")
    with pytest.raises(MeasureError, match="no pixel_array"):
        plots.read_runs(tmp_path, "space")


def test_fpn_line_ending_early_fails(tmp_path):
    path = tmp_path / "fpn_line.txt"
    time = np.linspace(0, 20e-6, 50)
    path.write_text(" time vin \n" + "".join(f" {t:.10e} {1e-3:.10e} \n" for t in time))
    with pytest.raises(MeasureError, match="before the last pixel was read"):
        plots.read_fpn_line(path)


def test_script_exits_on_missing_runs(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "doc" / "plots.py"), str(tmp_path), str(tmp_path)],
                            capture_output=True, text=True, timeout=120)
    assert result.returncode != 0
    assert "plots:" in result.stderr and "values.csv: cannot read" in result.stderr
    assert not list(tmp_path.glob("*.png"))
