#!/usr/bin/env python3
"""Draws the datasheet's curves from the benches' runs under build/plots (make plots)."""
import argparse
import csv
import functools
import importlib.util
import io
import math
import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from PIL import Image  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from measure import MeasureError, fpn_sigma, read_table  # noqa: E402
from measure.records import read_text  # noqa: E402

PIXELS = 32
LIMITS = ROOT / "signoff" / "witness-edge.limits.toml"
MAX_PNG_BYTES = 100_000
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
CORNERS = ["tt", "ss_cold", "ff_hot"]
COLOURS = {"tt": "#1f77b4", "ss_cold": "#2ca02c", "ff_hot": "#d62728"}

plt.rcParams.update({"font.size": 9, "axes.titlesize": 9, "legend.fontsize": 8, "figure.titlesize": 9.5})


@functools.cache
def bench_module(name):
    """A bench's post script as a module, for its timing constants."""
    path = ROOT / "benches" / f"{name}.py"
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def row_limit(name, bound):
    rows = tomllib.loads(LIMITS.read_text())["spec"]
    matches = [row for row in rows if row["name"] == name]
    if len(matches) != 1 or bound not in matches[0]:
        raise MeasureError(f"{LIMITS}: no {bound} for row {name}")
    return float(matches[0][bound])


def amps(value):
    return f"{value * 1e12:g} pA" if value < 1e-10 else f"{value * 1e9:g} nA"


# ---- run files ----

@dataclass
class Run:
    folder: Path
    corner: str
    process: str
    vdd: float
    temp: float
    seed: int
    mismatch: bool
    params: dict = field(default_factory=dict)
    figures: dict = field(default_factory=dict)
    netlists: dict = field(default_factory=dict)

    def conditions(self):
        return f"{self.corner}, {self.vdd:g} V, {self.temp:g} C"


def read_values(path):
    """signoff's spec/values.csv as {run folder name: (place, {row: value})}."""
    path = Path(path)
    text = read_text(path)
    if not text.endswith("\n"):
        raise MeasureError(f"{path}: last line is cut short (no final newline)")
    lines = list(csv.reader(text.splitlines()))
    if not lines or lines[0] != VALUES_HEADER:
        raise MeasureError(f"{path}: line 1: header is not {','.join(VALUES_HEADER)}")
    if len(lines) < 2:
        raise MeasureError(f"{path}: no figures")

    runs = {}
    for line_number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(VALUES_HEADER):
            raise MeasureError(f"{path}: line {line_number}: {len(fields)} fields, header has {len(VALUES_HEADER)}")
        row, where, value = fields[:3]
        try:
            number = float(value)
        except ValueError:
            raise MeasureError(f"{path}: line {line_number}: value {value!r} is not a number") from None
        if not math.isfinite(number):
            raise MeasureError(f"{path}: line {line_number}: value {value!r} is not finite")
        # signoff names each run's folder after its place, with spaces and '=' as '_'
        folder = re.sub(r"[ =]", "_", where)
        figures = runs.setdefault(folder, (where, {}))[1]
        if row in figures:
            raise MeasureError(f"{path}: line {line_number}: row {row} repeated for {where}")
        figures[row] = number
    return runs


def read_deck_header(path):
    """Process, supply, temperature, seed and parameters that signoff put in front of a deck."""
    path = Path(path)
    lines = read_text(path).splitlines()
    match = re.match(r"\* run at (\w+), ([-+0-9.eE]+) V, ([-+0-9.eE]+) C(,|$)", lines[0].strip()) if lines else None
    if not match:
        raise MeasureError(f"{path}: line 1: not a signoff run header")
    process, vdd, temp = match.group(1), float(match.group(2)), float(match.group(3))

    seed, params = None, {}
    for line in lines[1:]:
        if line.startswith(".include cells.spice"):
            break
        words = line.split()
        if line.startswith(".option seed="):
            seed = int(line.split("=", 1)[1])
        elif words and words[0] == ".param" and len(words) == 2 and "=" in words[1]:
            name, value = words[1].split("=", 1)
            try:
                params[name] = float(value)
            except ValueError:
                raise MeasureError(f"{path}: parameter {name} = {value!r} is not a number") from None
    else:
        raise MeasureError(f"{path}: no '.include cells.spice' after the run header")
    if seed is None or "MC_MM_SWITCH" not in params:
        raise MeasureError(f"{path}: run header has no seed or mismatch switch")
    mismatch = params.pop("MC_MM_SWITCH") != 0
    return process, vdd, temp, seed, mismatch, params


def read_netlists(path):
    """{block: 'extracted' or 'schematic'} for the subcircuits of a run's cells.spice."""
    path = Path(path)
    lines = read_text(path).splitlines()
    blocks = {}
    for number, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            label = lines[number - 1] if number else ""
            blocks[words[1]] = "extracted" if "extracted" in label else "schematic"
    if "pixel_array" not in blocks:
        raise MeasureError(f"{path}: no pixel_array subcircuit")
    return blocks


def read_runs(out, bench):
    """Every run of a bench under a signoff --out folder, each with its figures."""
    out = Path(out)
    values = read_values(out / "spec" / "values.csv")
    folders = sorted(path for path in (out / "spec" / bench).glob("*") if path.is_dir())
    if not folders:
        raise MeasureError(f"{out / 'spec' / bench}: no runs")
    names = {folder.name for folder in folders}
    orphans = sorted(set(values) - names)
    if orphans:
        raise MeasureError(f"{out}: figures without a run folder: {orphans}")

    runs = []
    for folder in folders:
        if folder.name not in values:
            raise MeasureError(f"{folder}: run has no figure in values.csv (voided or unfinished)")
        place, figures = values[folder.name]
        process, vdd, temp, seed, mismatch, params = read_deck_header(folder / "run.sp")
        runs.append(Run(folder, place.split()[0], process, vdd, temp, seed, mismatch, params,
                        figures, read_netlists(folder / "cells.spice")))
    return runs


def pick(runs, corner, **params):
    """The one run at this corner whose parameters match."""
    found = [run for run in runs if run.corner == corner
             and all(name in run.params and math.isclose(run.params[name], value, rel_tol=1e-9)
                     for name, value in params.items())]
    if len(found) != 1:
        where = runs[0].folder.parent if runs else "runs"
        raise MeasureError(f"{where}: {len(found)} runs at {corner} {params}, one expected")
    return found[0]


def figure_of(run, rows):
    """The figure signoff judged for a run, the same under each of the rows given."""
    values = {run.figures[row] for row in rows if row in run.figures}
    if len(values) != 1:
        raise MeasureError(f"{run.folder}: {len(values)} values for rows {rows}, one expected")
    return values.pop()


def netlist_words(runs):
    """Which blocks the runs simulated from their layout and which from their schematic."""
    kinds = {tuple(sorted(run.netlists.items())) for run in runs}
    if len(kinds) != 1:
        raise MeasureError(f"{runs[0].folder.parent}: runs simulated different netlists")
    blocks = dict(kinds.pop())
    words = []
    for kind in ["extracted", "schematic"]:
        names = [name for name, netlist in blocks.items() if netlist == kind]
        if names:
            listed = names[0] if len(names) == 1 else f"{', '.join(names[:-1])} and {names[-1]}"
            words.append(f"{listed} {kind}")
    return ", ".join(words)


def read_line(path):
    """The 32 bipolar outputs that space.sp wrote, in mV."""
    table = read_table(path, ["pixel", "bipolar"])
    if not np.array_equal(table["pixel"], np.arange(PIXELS)):
        raise MeasureError(f"{path}: pixel column is not 0 to {PIXELS - 1}")
    return table["bipolar"] * 1000


def read_fpn_line(path):
    """The 32 flat-field values at the preamplifier input, sampled as fpn_post.py does, in mV."""
    post = bench_module("fpn_post")
    table = read_table(path, ["time", "vin"])
    times = post.T0 + post.SLOT * np.arange(PIXELS) + post.READ
    if times[-1] > table["time"][-1]:
        raise MeasureError(f"{path}: ends at {table['time'][-1]:.4g} s, before the last pixel was read")
    return np.interp(times, table["time"], table["vin"]) * 1000


def read_wake(path):
    """Time from power-down release in us, and the 32 bipolar outputs in mV."""
    post = bench_module("wake_post")
    names = [f"d{k}" for k in range(PIXELS)]
    table = read_table(path, ["time", *names])
    if table["time"][-1] <= post.T_RELEASE:
        raise MeasureError(f"{path}: ends before the power-down release")
    outputs = np.array([table[name] for name in names]) * 1000
    return (table["time"] - post.T_RELEASE) * 1e6, outputs


def save(figure, path):
    # A palette of 128 colours keeps every plot well under 100 kB and looks the same at this size.
    buffer = io.BytesIO()
    figure.savefig(buffer, dpi=100)
    plt.close(figure)
    buffer.seek(0)
    Image.open(buffer).convert("RGB").quantize(colors=128).save(path, optimize=True)
    size = Path(path).stat().st_size
    if size > MAX_PNG_BYTES:
        raise MeasureError(f"{path}: {size} bytes, over {MAX_PNG_BYTES}")
    print(f"{path}: {size} bytes")


# ---- plots ----

def plot_edge_line(out, path):
    i_dark = 5e-10
    runs = {corner: read_runs(Path(out) / f"space_{corner}", "space") for corner in CORNERS}
    figure, axes = plt.subplots(2, 1, figsize=(6, 5.6), sharex=True)
    for axis, direction, words in zip(axes, [1, -1], ["step up (pixels 16 to 31 bright)", "step down (pixels 0 to 15 bright)"]):
        for corner in CORNERS:
            run = pick(runs[corner], corner, i_dark=i_dark, step_dir=direction)
            if run.mismatch:
                raise MeasureError(f"{run.folder}: a mismatch sample, the curve needs the nominal array")
            axis.plot(np.arange(PIXELS), read_line(run.folder / "space_line.txt"), "o-", markersize=3,
                      color=COLOURS[corner], label=run.conditions())
        axis.axvline(15.5, color="grey", linestyle=":", linewidth=1)
        axis.axhline(0, color="grey", linewidth=0.5)
        axis.set_ylabel("bipolar output bp - bn (mV)")
        axis.set_title(words, loc="left")
        axis.grid(alpha=0.3)
    axes[0].legend(loc="upper left")
    axes[1].set_xlabel("pixel")
    axes[1].set_xticks(range(0, PIXELS, 4))
    every = [run for corner in CORNERS for run in runs[corner]]
    figure.suptitle(f"Edge response: space bench, {amps(i_dark)} to {amps(10 * i_dark)} step between "
                    f"pixels 15 and 16, operating point\n{netlist_words(every)}")
    figure.tight_layout()
    save(figure, path)


def plot_fpn_spread(out, path, lights=(5e-11, 5e-8), samples=40):
    corner = "ss_cold"
    limit = row_limit("fpn_sigma", "max")
    runs = read_runs(Path(out) / f"fpn_{corner}", "fpn")
    if not all(run.mismatch for run in runs):
        raise MeasureError(f"{out}: fpn runs without mismatch")

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 6.2))
    drawn = []
    for light, marker in zip(lights, ["o", "s"]):
        found = sorted((run for run in runs if run.corner == corner
                        and math.isclose(run.params.get("i_ph", -1), light, rel_tol=1e-9)), key=lambda run: run.seed)
        if len(found) != samples or len({run.seed for run in found}) != samples:
            raise MeasureError(f"{out}: {len(found)} samples at {corner} i_ph={light:g}, {samples} expected")
        sigmas = []
        for run in found:
            values = read_fpn_line(run.folder / "fpn_line.txt")
            sigma = figure_of(run, ["fpn_sigma"])
            # the curve must be the record that the bench judged
            if abs(fpn_sigma(values) - sigma) > 1e-3:
                raise MeasureError(f"{run.folder}: sigma {fpn_sigma(values):.4f} mV from the record, "
                                   f"{sigma:.4f} mV in values.csv")
            sigmas.append(sigma)
            drawn.append((sigma, light, run.seed, values - values.mean()))
        top.plot([run.seed for run in found], sigmas, marker, linestyle="none", markersize=4,
                 label=f"{amps(light)}, worst {max(sigmas):.2f} mV")
    top.axhline(limit, color="red", linestyle="--", linewidth=1, label=f"limit {limit:g} mV")
    top.set_ylim(0, 1.15 * max(limit, *(item[0] for item in drawn)))
    top.set_xlabel("mismatch sample (seed)")
    top.set_ylabel("sigma over 32 pixels (mV)")
    top.legend(loc="lower right", ncol=3)
    top.grid(alpha=0.3)

    drawn.sort(key=lambda item: item[0])
    shown = [drawn[index] for index in sorted({len(drawn) - 1, len(drawn) // 2, 0}, reverse=True)]
    for sigma, light, seed, offsets in shown:
        bottom.plot(np.arange(PIXELS), offsets, "o-", markersize=3,
                    label=f"seed {seed}, {amps(light)}, sigma {sigma:.2f} mV")
    bottom.axhline(0, color="grey", linewidth=0.5)
    reach = max(np.abs(offsets).max() for *_, offsets in shown)
    bottom.set_ylim(-1.1 * reach, 1.7 * reach)
    bottom.set_xlabel("pixel")
    bottom.set_xticks(range(0, PIXELS, 4))
    bottom.set_ylabel("offset from line mean (mV)")
    bottom.legend(loc="upper center", ncol=2, fontsize=7)
    bottom.grid(alpha=0.3)
    seeds = sorted({run.seed for run in runs})
    figure.suptitle(f"Fixed-pattern spread at the preamplifier input: fpn bench, {runs[0].conditions()}\n"
                    f"flat field, {samples} mismatch samples a light level (seeds {seeds[0]} to {seeds[-1]})\n"
                    f"{netlist_words(runs)}")
    figure.tight_layout()
    save(figure, path)


def plot_wake(out, path):
    corner, light = "tt", 1e-9
    post = bench_module("wake_post")
    band = post.TOLERANCE * 1000
    limit = row_limit("wake_time", "max")
    runs = read_runs(Path(out) / f"wake_{corner}", "wake")
    flat = pick(runs, corner, i_ph=light, i_dark=light, step_dir=0)
    step = pick(runs, corner, i_dark=light, step_dir=1, step_at=16)

    figure, axes = plt.subplots(2, 1, figsize=(6, 5.8), sharex=True)
    cases = [(flat, f"flat field {amps(light)}", ["wake_time", "wake_step"]),
             (step, f"10:1 step from {amps(light)} between pixels 15 and 16", ["wake_step", "wake_time"])]
    for axis, (run, words, rows) in zip(axes, cases):
        time, outputs = read_wake(run.folder / "wake_outputs.txt")
        settle = figure_of(run, rows)
        for pixel, output in enumerate(outputs):
            edge = pixel in (15, 16) and run is step
            axis.plot(time, output - output[-1], linewidth=1.2 if edge else 0.6,
                      color="#d62728" if edge else "#6fa8d6", zorder=3 if edge else 2)
        axis.axhspan(-band, band, color="green", alpha=0.15, label=f"+/-{band:g} mV of final")
        axis.axvline(settle, color="black", linestyle="--", linewidth=1, label=f"settled {settle:.1f} us")
        axis.axvline(limit, color="red", linestyle=":", linewidth=1, label=f"limit {limit:g} us")
        # linear inside the band, logarithmic beyond it
        axis.set_yscale("symlog", linthresh=band, linscale=1.5)
        ticks = [-100, -10, -band, 0, band, 10, 100]
        axis.set_yticks(ticks, [f"{tick:g}" for tick in ticks])
        axis.set_yticks([], minor=True)
        axis.set_xlim(0, time[-1])
        axis.set_ylabel("output minus final (mV)")
        axis.set_title(words + (", edge pixels in red" if run is step else ""), loc="left")
        axis.legend(loc="lower right")
        axis.grid(alpha=0.3)
    axes[1].set_xlabel("time from power-down release (us)")
    figure.suptitle(f"Wake-up of the 32 bipolar outputs: wake bench, {flat.conditions()}\n"
                    f"{netlist_words([flat, step])}")
    figure.tight_layout()
    save(figure, path)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", type=Path, help="folder holding the signoff --out folders of make plots")
    parser.add_argument("doc", type=Path, help="folder for the PNGs")
    args = parser.parse_args()
    try:
        plot_edge_line(args.runs, args.doc / "edge_line.png")
        plot_wake(args.runs, args.doc / "wake.png")
        plot_fpn_spread(args.runs, args.doc / "fpn_spread.png")
    except MeasureError as error:
        sys.exit(f"plots: {error}")


if __name__ == "__main__":
    main()
