#!/usr/bin/env python3
"""Flags and power-down sequence of one wake-and-scan cycle that cycle.sp wrote."""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from measure import MeasureError, decode_scan, flag_errors, power_down_sequence, read_table  # noqa: E402
from measure.cycle import settle_wait  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent / "inc"))
from sources import dim_cycles, settle_cycles  # noqa: E402

NAMES = ["time", "clk", "pix0", "pix1", "pix2", "pix3", "pix4", "valid", "flag_p", "flag_n", "busy",
         "mode0", "mode1", "pd_logic", "strobe_logic", "sd", "sa", "ts", "aw", "dm"]


def main():
    table = read_table(Path(os.environ.get("SIGNOFF_DIR", ".")) / "cycle_logic.txt", NAMES)
    vccd = float(os.environ.get("SIGNOFF_VCCD", os.environ.get("SIGNOFF_VDD", "1.8")))
    step_dir = int(round(float(table["sd"][0])))
    step_at = int(round(float(table["sa"][0])))
    t_start = float(table["ts"][0])
    awake_with_start = float(table["aw"][0])
    if min(abs(awake_with_start), abs(awake_with_start - 1)) > 1e-3:
        raise MeasureError(f"awake_with_start is {awake_with_start}, not 0 or 1")
    awake_held = awake_with_start > 0.5
    dim = float(table["dm"][0])
    if min(abs(dim), abs(dim - 1)) > 1e-3:
        raise MeasureError(f"dim is {dim}, not 0 or 1")
    cycles = dim_cycles() if dim > 0.5 else settle_cycles()

    records = decode_scan(table["time"], table["clk"], [table[f"pix{bit}"] for bit in range(5)],
                          table["valid"], table["flag_p"], table["flag_n"], vccd / 2)
    for pixel, up, down in records:
        mark = "+" if up else "-" if down else "."
        print(f"pixel {pixel:2d} {mark}", file=sys.stderr)
    wrong = flag_errors(records, step_dir, step_at)

    sequence, t_release, t_power_down = power_down_sequence(
        table["time"], table["pd_logic"], table["valid"], vccd / 2, t_start, awake_held)
    early, wait = settle_wait(table["time"], table["clk"], table["strobe_logic"], vccd / 2, t_start,
                              t_release, cycles)
    sequence += early

    print(f"flag_errors = {wrong}")
    print(f"sequence_errors = {sequence}")
    print(f"failures = {wrong + sequence}")
    print(f"pixels_read = {len(records)}")
    if t_release is not None:
        print(f"t_release_us = {1e6 * (t_release - t_start):.3f}")
    if t_power_down is not None:
        print(f"t_power_down_us = {1e6 * (t_power_down - t_start):.3f}")
    if wait is not None:
        print(f"strobe_wait_cycles = {wait:.3f}")


if __name__ == "__main__":
    main()
