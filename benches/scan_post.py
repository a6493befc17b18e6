#!/usr/bin/env python3
"""Flags of one scan, decoded from the logic outputs that scan.sp wrote."""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from measure import decode_scan, flag_errors, read_table  # noqa: E402
from measure.scan import check_one_scan  # noqa: E402

NAMES = ["time", "clk", "pix0", "pix1", "pix2", "pix3", "pix4", "valid", "flag_p", "flag_n", "busy", "sd", "sa"]


def main():
    table = read_table(Path(os.environ.get("SIGNOFF_DIR", ".")) / "scan_logic.txt", NAMES)
    vccd = float(os.environ.get("SIGNOFF_VCCD", os.environ.get("SIGNOFF_VDD", "1.8")))
    step_dir = int(round(float(table["sd"][0])))
    step_at = int(round(float(table["sa"][0])))
    records = decode_scan(table["time"], table["clk"], [table[f"pix{bit}"] for bit in range(5)],
                          table["valid"], table["flag_p"], table["flag_n"], vccd / 2)
    for pixel, up, down in records:
        mark = "+" if up else "-" if down else "."
        print(f"pixel {pixel:2d} {mark}", file=sys.stderr)
    check_one_scan(records)
    flagged_p = [pixel for pixel, up, _ in records if up]
    flagged_n = [pixel for pixel, _, down in records if down]
    print(f"flag_errors = {flag_errors(records, step_dir, step_at)}")
    print(f"pixels_read = {len(records)}")
    print(f"first_flag_p = {flagged_p[0] if flagged_p else -1}")
    print(f"first_flag_n = {flagged_n[0] if flagged_n else -1}")


if __name__ == "__main__":
    main()
