#!/usr/bin/env python3
"""Wake-up time: power-down release until every bipolar output stays within 2 mV of its final value."""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from measure import read_table, settle_time_all  # noqa: E402

T_RELEASE = 5e-6
TOLERANCE = 2e-3


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    names = [f"d{k}" for k in range(32)]
    table = read_table(folder / "wake_outputs.txt", ["time", *names])
    final = read_table(folder / "wake_final.txt", names, min_rows=1)
    worst = settle_time_all(table["time"], [table[name] for name in names],
                            [final[name][0] for name in names], TOLERANCE, T_RELEASE)
    print(f"t_settle_us = {worst * 1e6:.4f}")


if __name__ == "__main__":
    main()
