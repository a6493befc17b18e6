import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from measure import MeasureError, read_table

CASES = Path(__file__).parent / "cases"


def test_reads_every_column():
    table = read_table(CASES / "wrdata_good.dat")
    assert list(table) == ["time", "v(bp16)", "v(bn16)"]
    assert np.allclose(table["time"], [0.0, 1e-7, 2e-7, 3e-7])
    assert table["v(bp16)"][3] == pytest.approx(1.371)
    assert table["v(bn16)"][1] == pytest.approx(1.338)


def test_reads_named_columns():
    table = read_table(CASES / "wrdata_good.dat", ["v(bn16)", "time"])
    assert list(table) == ["v(bn16)", "time"]
    assert table["v(bn16)"][2] == pytest.approx(1.33)


def test_ngspice_output(tmp_path):
    # the real writer, so a change in its layout shows up here
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice not on PATH"
    shutil.copy(CASES / "rc_step.sp", tmp_path)
    subprocess.run([ngspice, "-b", "rc_step.sp"], cwd=tmp_path, check=True,
                   capture_output=True, timeout=60)
    table = read_table(tmp_path / "rc_step.dat", ["time", "v(out)"])
    assert table["time"][0] == 0.0
    assert table["time"][-1] == pytest.approx(10e-9)

    # 1 ns ramp from 1 ns into an RC of 1 ns, seen 2 ns after the ramp began
    expected = 1 - (np.e - 1) * np.exp(-2)
    assert np.interp(3e-9, table["time"], table["v(out)"]) == pytest.approx(expected, abs=2e-3)


@pytest.mark.parametrize("case, message", [
    ("wrdata_truncated.dat", "cut short"),
    ("wrdata_short_row.dat", "line 4: 2 fields"),
    ("wrdata_garbled.dat", re.escape("line 3: field '1.3380#000e+00'")),
    ("wrdata_nan.dat", "not finite"),
    ("wrdata_one_row.dat", "1 data rows"),
    ("wrdata_empty.dat", "empty"),
    ("wrdata_no_header.dat", "header holds a number"),
    ("wrdata_blank_line.dat", "line 3: blank"),
    ("no_such_file.dat", "cannot read"),
])
def test_bad_files_raise(case, message):
    with pytest.raises(MeasureError, match=message) as caught:
        read_table(CASES / case)
    assert case in str(caught.value)


def test_missing_column_raises():
    with pytest.raises(MeasureError, match=r"\['v\(bp17\)'\] not in header"):
        read_table(CASES / "wrdata_good.dat", ["time", "v(bp17)"])


def test_operating_point_is_one_row():
    table = read_table(CASES / "wrdata_one_row.dat", min_rows=1)
    assert all(len(column) == 1 for column in table.values())
    with pytest.raises(MeasureError, match="1 data rows, at least 2 needed"):
        read_table(CASES / "wrdata_one_row.dat")


def test_empty_operating_point_raises():
    with pytest.raises(MeasureError, match="0 data rows, at least 1 needed"):
        read_table(CASES / "wrdata_header_only.dat", min_rows=1)
