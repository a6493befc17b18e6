"""Reader for ngspice wrdata tables (wr_singlescale, wr_vecnames)."""

import math
from pathlib import Path

import numpy as np

from measure.errors import MeasureError
from measure.records import read_text


def _parse_field(path, line_number, field):
    try:
        value = float(field)
    except ValueError:
        raise MeasureError(f"{path}: line {line_number}: field {field!r} is not a number") from None
    if not math.isfinite(value):
        raise MeasureError(f"{path}: line {line_number}: field {field!r} is not finite")
    return value


def read_table(path, names=None, min_rows=2):
    """Read a wrdata file into a dict of column name -> numpy array.

    The first column is the scale (time, v-sweep, frequency). With names given,
    only those columns are returned, and every one of them must be in the header.
    An operating point is a table of one row, read with min_rows=1.
    """
    path = Path(path)
    if isinstance(names, str):
        names = [names]

    text = read_text(path)
    if not text.strip():
        raise MeasureError(f"{path}: empty file")

    # ngspice ends every row with a newline, so a missing one means the writer was cut
    # off and the last number may be short of digits while still parsing
    if not text.endswith("\n"):
        raise MeasureError(f"{path}: last line is cut short (no final newline)")

    lines = text.split("\n")[:-1]

    # header
    header = lines[0].split()
    if not header:
        raise MeasureError(f"{path}: line 1: header is blank")
    for name in header:
        try:
            float(name)
        except ValueError:
            continue
        raise MeasureError(f"{path}: line 1: header holds a number ({name!r}), not column names")
    duplicates = sorted({name for name in header if header.count(name) > 1})
    if duplicates:
        raise MeasureError(f"{path}: line 1: repeated column names {duplicates}")
    if names is not None:
        missing = [name for name in names if name not in header]
        if missing:
            raise MeasureError(f"{path}: columns {missing} not in header {header}")

    # rows
    rows = []
    for line_number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            raise MeasureError(f"{path}: line {line_number}: blank line inside the table")
        if len(fields) != len(header):
            raise MeasureError(
                f"{path}: line {line_number}: {len(fields)} fields, header has {len(header)}"
            )
        rows.append([_parse_field(path, line_number, field) for field in fields])
    if len(rows) < min_rows:
        raise MeasureError(f"{path}: {len(rows)} data rows, at least {min_rows} needed")

    data = np.array(rows)
    wanted = header if names is None else list(names)
    return {name: data[:, header.index(name)].copy() for name in wanted}
