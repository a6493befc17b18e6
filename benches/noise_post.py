#!/usr/bin/env python3
"""Input-referred noise of noise.sp by block, and its largest devices."""
import math
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from measure import device_totals, flicker_total, read_summary  # noqa: E402

SELECTED = 16
LINK = ("xm1", "xm2", "xd1", "xmt", "xmr", "xms", "xl")


def group(device):
    """Block of one device's instance path."""
    pixel = re.match(r"m\.xarr\.xp(\d+)\.(\w+?)\.", device)
    if pixel:
        k, name = int(pixel.group(1)), pixel.group(2)
        if k != SELECTED:
            return "pixels_other"
        if name.startswith("xpr"):
            return "photoreceptor"
        if name.startswith("xf"):
            return "follower"
        if name.startswith("xb"):
            return "bipolar"
        if name in LINK:
            return "link"
    # the extracted array is flat and renumbered, so its devices are only counted as a whole
    if re.match(r"m\.xarr\.x\d+\.", device):
        return "array"
    shot = re.fullmatch(r"rshot(\d+)", device)
    if shot:
        return "shot" if int(shot.group(1)) == SELECTED else "shot_other"
    for prefix, name in (("m.xarr.xd", "dummies"), ("m.xmux.", "mux"), ("m.xpre.", "preamp_pair"),
                         ("r.xpre.", "preamp_loads"), ("r.xwin.", "window_resistors"), ("m.xwin.", "window")):
        if device.startswith(prefix):
            return name
    return "bias"


def main():
    summary = read_summary(Path(os.environ.get("SIGNOFF_DIR", ".")) / "noise_totals.raw")
    gain = summary["gain"]
    totals = device_totals(summary)

    # blocks, input-referred
    power = {}
    for device, value in totals.items():
        power[group(device)] = power.get(group(device), 0.0) + value**2
    for name, value in sorted(power.items(), key=lambda item: -item[1]):
        print(f"vn_{name}_mv = {1000 * math.sqrt(value) / gain:.4f}")
    print(f"vn_flicker_mv = {1000 * flicker_total(summary) / gain:.4f}")

    # largest devices, as text
    total = sum(value**2 for value in totals.values())
    for device, value in sorted(totals.items(), key=lambda item: -item[1])[:8]:
        print(f"  {device}: {1000 * value / gain:.4f} mV, {100 * value**2 / total:.1f}% of the power")


if __name__ == "__main__":
    main()
