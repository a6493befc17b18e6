#!/usr/bin/env python3
"""Fixed-pattern sigma at the preamplifier input from the line that fpn.sp wrote."""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from measure import fpn_sigma, read_table  # noqa: E402

# slot timing of fpn.sp: pixel k is read in the slot from T0 + k*SLOT (joined to its half-line one slot earlier), and sampled 0.9 of a slot later
T0, SLOT, READ = 1e-6, 1e-6, 0.9e-6


def main():
    table = read_table(Path(os.environ.get("SIGNOFF_DIR", ".")) / "fpn_line.txt", ["time", "vin"])
    times = T0 + SLOT * np.arange(32) + READ
    if times[-1] > table["time"][-1]:
        raise SystemExit("fpn_line.txt ends before the last pixel was read")
    values = np.interp(times, table["time"], table["vin"]) * 1000
    print(f"sigma_mv = {fpn_sigma(values):.4f}")
    print(f"mean_mv = {values.mean():.4f}")
    print(f"pixel0_mv = {values[0] - values.mean():.4f}")
    print(f"pixel31_mv = {values[31] - values.mean():.4f}")
    inner = values[1:31]
    print(f"sigma_inner_mv = {fpn_sigma(inner):.4f}")


if __name__ == "__main__":
    main()
