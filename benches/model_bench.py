#!/usr/bin/env python3
"""model: block runs at the corner, the line model from them, and the model against the edge bench."""
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches" / "inc"))
import sources  # noqa: E402
from measure import MeasureError, read_table  # noqa: E402
from model import line  # noqa: E402

INC = ROOT / "benches" / "inc"
PIXELS = line.PIXELS
BIAS = "vb_fol vb_lat vb_latp vb_bip"
BIAS_BLOCK = "xbias vdd 0 iref ifol ilat pd vb_fol vb_lat vb_latp vb_bip vb_pre vb_thr bias"
EDGE_TIMES = ("t0=1u", "t_slot=2u", "t_strobe=0.5u", "t_join=1u")
EDGE_READS = {"p14": "1.5u", "p15": "3.5u", "p16": "5.5u", "p17": "7.5u", "q15": "4.99u", "q16": "6.99u"}

# light levels of the block tables, half a decade apart across the specification's range
# Steps of 10 mV, because with the start-up file's ngbehavior=hsa ngspice takes gmin stepping at
# every DC point of these sweeps (some 35 ms a point).
LEVELS = [5e-11 * 10 ** (k / 2) for k in range(7)]
SWEEP = 0.35
SWEEP_STEP = 0.01

# mismatch draws of the model's own decks
OFFSET_SEEDS = [101, 102, 103, 104, 105, 106]
TRIP_SEEDS = [201, 202, 203, 204, 205]

# the model's figures at the model_peak condition
I_DARK = 5e-10
MISMATCH_CORNER = "ss_cold"


def header(seed=None):
    """The corner's header and netlist; a seed of our own turns the kit's mismatch on.

    The seed line goes above the header, because ngspice keeps the first seed option it reads.
    """
    lines = []
    if seed is not None:
        lines.append(f".option seed={seed}")
    lines += [f".include {os.environ['SIGNOFF_HEADER']}"]
    if seed is not None:
        lines.append(".param MC_MM_SWITCH=1")
    lines += [f".include {os.environ['SIGNOFF_NETLIST']}", f".include {INC / 'refs.sp'}", "vpd pd 0 0"]
    return lines


def run(name, lines):
    """Writes name.sp in the run folder, runs ngspice on it and returns its log."""
    folder = Path(os.environ["SIGNOFF_DIR"])
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text("\n".join(lines) + "\n")
    with open(log, "w") as out:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=out, stderr=subprocess.STDOUT)
    text = log.read_text()
    if result.returncode != 0:
        raise MeasureError(f"{name}: ngspice exited with {result.returncode}, see {log}")
    for bad in ("error", "singular", "timestep too small", "no convergence"):
        found = [row for row in text.splitlines() if bad in row.lower() and "warning" not in row.lower()]
        if found:
            raise MeasureError(f"{name}: ngspice reported '{found[0].strip()}', see {log}")
    return text


def values(text, names, source):
    """Named numbers printed as 'name = value' in a log; each must be there once and finite."""
    found = {}
    for name in names:
        hits = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)", text, flags=re.MULTILINE)
        if len(hits) != 1:
            raise MeasureError(f"{source}: {len(hits)} lines for {name}, one expected")
        try:
            value = float(hits[0].rstrip(","))
        except ValueError:
            raise MeasureError(f"{source}: {name} = {hits[0]!r} is not a number") from None
        if not math.isfinite(value):
            raise MeasureError(f"{source}: {name} is not finite")
        found[name] = value
    return found


def table(name, columns):
    return read_table(Path(os.environ["SIGNOFF_DIR"]) / name, columns)


# block runs


def blocks():
    """Photoreceptor sweep, then the follower, bipolar cell and link of one pixel each, by level.

    The follower pixel's node is held at its photoreceptor plus vdv and the current in vdv is the
    follower's output. The link pixel's node and node_r sit at its photoreceptor level -/+ vdl/2.
    The photodiodes' capacitors are left out: ngspice falls back to gmin stepping at every DC point
    with them in.
    """
    lines = ["model blocks: photoreceptor, follower, bipolar cell and link", *header(), BIAS_BLOCK,
             "cpre vb_pre 0 10f", "cthr vb_thr 0 10f",
             "* photoreceptor", "vlg lg 0 -9", "bpha pha 0 i=pow(10, v(lg))",
             f"xa vdd 0 pha pha na na na bpa bna {BIAS} pixel",
             "* follower and bipolar cell", "iphb phb 0 5e-10", "enb nbx 0 phb 0 1",
             "vdv nb nbx dc 0", f"xb vdd 0 phb phb nb nb nb bpb bnb {BIAS} pixel",
             "* link", "iphc phc 0 5e-10", "vdl dl 0 dc 0",
             "bnc nc 0 v=v(phc)-0.5*v(dl)", "bnr nrx 0 v=v(phc)+0.5*v(dl)", "vlink nrx nrc dc 0",
             f"xc vdd 0 phc phc nc nc nrc bpc bnc {BIAS} pixel",
             ".control", "set wr_singlescale", "set wr_vecnames",
             "dc vlg -11 -6.5 0.05", "let vph = v(pha)", "let efol = v(na)-v(pha)", "let bip = v(bpa)-v(bna)",
             "wrdata photo.dat vph efol bip"]
    for k, level in enumerate(LEVELS):
        lines += [f"alter iphb dc = {level:.6g}", f"alter iphc dc = {level:.6g}",
                  f"dc vdv {-SWEEP} {SWEEP} {SWEEP_STEP}", "let ifol = i(vdv)", "let bip = v(bpb)-v(bnb)",
                  f"wrdata follower_{k}.dat ifol bip",
                  f"dc vdl {-SWEEP} {SWEEP} {SWEEP_STEP}", "let ilink = i(vlink)", f"wrdata link_{k}.dat ilink"]
    lines += [".endc", ".end"]
    run("blocks", lines)

    photo = table("photo.dat", ["v-sweep", "vph"])
    follower, bipolar, link = [], [], []
    for k in range(len(LEVELS)):
        rows = table(f"follower_{k}.dat", ["v-sweep", "ifol", "bip"])
        links = table(f"link_{k}.dat", ["v-sweep", "ilink"])
        grid = rows["v-sweep"]
        if not np.allclose(links["v-sweep"], grid):
            raise MeasureError("blocks: follower and link sweeps differ")
        follower.append(rows["ifol"])
        bipolar.append(rows["bip"])
        link.append(links["ilink"])
    return (line.Photoreceptor(photo["v-sweep"], photo["vph"]), line.Law(grid, LEVELS, follower),
            line.Law(grid, LEVELS, link), line.Law(grid, LEVELS, bipolar))


def decay():
    """Space constant from the array's decay each side of a small step (1.2:1) at I_DARK.

    The deviations are taken against a flat field at I_DARK, so the followers' own offset, which
    does not decay, drops out.
    """
    lines = ["model decay: the array's network each side of a small step", *header(), BIAS_BLOCK,
             "cpre vb_pre 0 10f", "cthr vb_thr 0 10f"]
    for k in range(PIXELS):
        lines += [f"iph{k} ph{k} 0 {I_DARK:.6g}", f"cph{k} ph{k} 0 0.2p"]
    lines += [(INC / "array.sp").read_text().splitlines()[-1], ".control", "op"]
    lines += [f"let f{k} = v(xarr.node{k})-v(ph{k})" for k in (14, 15, 16, 17)]
    lines += [f"set f{k}v = \"$&f{k}\"" for k in (14, 15, 16, 17)]
    lines += [f"alter iph{k} dc = {1.2 * I_DARK:.6g}" for k in range(16, PIXELS)]
    lines.append("op")
    lines += [f"let e{k} = v(xarr.node{k})-v(ph{k})-$f{k}v" for k in (14, 15, 16, 17)]
    lines += ["let l_dark = 1/sqrt(e14/e15 + e15/e14 - 2)", "let l_bright = 1/sqrt(e17/e16 + e16/e17 - 2)",
              "print l_dark l_bright", ".endc", ".end"]
    found = values(run("decay", lines), ["l_dark", "l_bright"], "decay")
    return found["l_dark"], found["l_bright"]


def readout():
    """Bipolar cells, mux and preamp with the edge bench's selects and timing.

    Pixels 14 to 17 are lone pixels whose nodes sit at their photoreceptors plus a bench offset,
    in the patterns (+, -, -, +) and its negation, and one flat pixel feeds every other mux input.
    The gain, the residuals and the offset are the least-squares fit of the line model's readout to
    the 14 reads and settled values.
    """
    order = [14, 15, 16, 17]
    lines = ["model readout: bipolar cells, mux and preamp with the edge bench's selects", *header(),
             ".param " + " ".join(EDGE_TIMES) + f" i_level={math.sqrt(10) * I_DARK:.6g}",
             f".include {INC / 'select_edge.sp'}", f".include {INC / 'chain.sp'}",
             "iphf phf 0 {i_level}", "cphf phf 0 0.2p", f"xflat vdd 0 phf phf nf nf nf bpf bnf {BIAS} pixel"]
    for k in range(PIXELS):
        if k in order:
            lines += [f"iph{k} ph{k} 0 {{i_level}}", f"cph{k} ph{k} 0 0.2p", f"e{k} nx{k} 0 ph{k} 0 1",
                      f"vdv{k} n{k} nx{k} dc 0", f"x{k} vdd 0 ph{k} ph{k} n{k} n{k} n{k} bp{k} bn{k} {BIAS} pixel"]
        else:
            lines += [f"vjp{k} bpf bp{k} 0", f"vjn{k} bnf bn{k} 0"]
    lines += [".tran 10n 7.6u", ".control"]
    pattern = dict(zip(order, (1, -1, -1, 1)))
    reads = dict(zip(order, ("1.5u", "3.5u", "5.5u", "7.5u")))
    ends = dict(zip(order, ("2.99u", "4.99u", "6.99u")))
    names = []
    for run_name, sign in (("a", 1), ("b", -1)):
        lines += [f"alter vdv{k} dc = {sign * pattern[k] * 0.055}" for k in order]
        lines += ["run", "let vin = v(line_p)-v(line_n)"]
        for k in order:
            lines.append(f"let out{k} = v(bp{k})-v(bn{k})")
            lines.append(f"meas tran {run_name}_out{k} find out{k} at=0.2u")
            lines.append(f"meas tran {run_name}_read{k} find vin at={reads[k]}")
            names += [f"{run_name}_out{k}", f"{run_name}_read{k}"]
        for k, at in ends.items():
            lines.append(f"meas tran {run_name}_end{k} find vin at={at}")
            names.append(f"{run_name}_end{k}")
    lines += [".endc", ".end"]
    found = values(run("readout", lines), names, "readout")

    # least squares for gain, gain*half, gain*read and offset
    rows, targets = [], []
    for run_name in ("a", "b"):
        b = [found[f"{run_name}_out{k}"] for k in order]
        for j, k in enumerate(order):
            held = b[j - 2] - b[j] if j >= 2 else 0.0
            before = b[j - 1] - b[j] if j >= 1 else 0.0
            rows.append([b[j], held, before, 1.0])
            targets.append(found[f"{run_name}_read{k}"])
        for j, k in enumerate(order[:3]):
            rows.append([b[j], 0.0, 0.0, 1.0])
            targets.append(found[f"{run_name}_end{k}"])
    solution, *_ = np.linalg.lstsq(np.array(rows), np.array(targets), rcond=None)
    gain, half, read, offset = solution
    fit_error = float(np.max(np.abs(np.array(rows) @ solution - np.array(targets))))
    return line.Readout(gain, half / gain, read / gain, offset), fit_error


def trip(seed=None, start=1.4, step=0.04):
    """Input-referred trip points of both latches, from a ramp through the preamp and window.

    As in the edge bench, bench transmission gates drive the line about a flat pixel's output
    common mode, from start to start + 40 steps in UT and then the same negative, a step a strobe.
    The mismatch runs take a wider ramp in coarser steps, since a latch's own offset can move its
    trip point out of the edge bench's range.
    """
    lines = [f"model trip: preamp and window, seed {seed}", *header(seed),
             ".param t_trip=1u t_period=150n t_strobe_high=40n steps=40",
             f".param t_strobe_on={{t_trip}} t_turn={{t_trip+steps*t_period}} a_start={start} a_step={step}",
             f".include {INC / 'chain_strobed.sp'}",
             "iphf phf 0 5e-10", "cphf phf 0 0.2p", f"xflat vdd 0 phf phf nf nf nf bpf bnf {BIAS} pixel"]
    for k in range(PIXELS):
        lines += sources.drivers(k, "0", "{vccd}")
        lines += [f"vjp{k} bpf bp{k} 0", f"vjn{k} bnf bn{k} 0"]
    lines += ["vread_odd read_odd 0 {vccd}", "vread_even read_even 0 0",
              "but ut 0 v=8.617e-5*(temper+273.15)", "rut ut 0 1meg",
              "bcm cm 0 v=0.5*(v(bpf)+v(bnf))",
              "bvd vd 0 v=v(ut)*(time < t_turn ? (a_start + a_step*(time-t_trip)/t_period)"
              " : -(a_start + a_step*(time-t_turn)/t_period))",
              "btp trip_p 0 v=v(cm)+0.5*v(vd)", "btn trip_n 0 v=v(cm)-0.5*v(vd)",
              "xtgpn trip_p vccd line_p 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 AS=0.29 AD=0.29 PS=2.58 PD=2.58",
              "xtgpp trip_p 0 line_p vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 AS=0.29 AD=0.29 PS=2.58 PD=2.58",
              "xtgnn trip_n vccd line_n 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 AS=0.29 AD=0.29 PS=2.58 PD=2.58",
              "xtgnp trip_n 0 line_n vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 AS=0.29 AD=0.29 PS=2.58 PD=2.58",
              ".tran 10n {t_trip+2*steps*t_period}", ".control", "run",
              "let half = v(vccd)[0]/2", "set halfv = \"$&half\"",
              "let td_up = 1.1u", "let td_dn = 7.1u", "set td_upv = \"$&td_up\"", "set td_dnv = \"$&td_dn\"",
              "meas tran t_up when v(up)=$halfv rise=1 td=$td_upv",
              "meas tran t_dn when v(dn)=$halfv rise=1 td=$td_dnv",
              "set t_upv = \"$&t_up\"", "set t_dnv = \"$&t_dn\"",
              "meas tran vd_up find v(vd) at=$t_upv", "meas tran vd_dn find v(vd) at=$t_dnv",
              "let ut0 = v(ut)[0]", f"let vt_up_mv = 1000*(vd_up - 0.5*{step}*ut0)",
              f"let vt_dn_mv = -1000*(vd_dn + 0.5*{step}*ut0)", "print vt_up_mv vt_dn_mv", ".endc", ".end"]
    found = values(run(f"trip_{seed}", lines), ["vt_up_mv", "vt_dn_mv"], f"trip seed {seed}")
    return found["vt_up_mv"] / 1000, found["vt_dn_mv"] / 1000


def offsets(levels):
    """Flat-field bp - bn of every pixel over our own mismatch seeds, at each level (V)."""
    spread = {level: [] for level in levels}
    for seed in OFFSET_SEEDS:
        lines = [f"model offsets: flat array, seed {seed}", *header(seed), BIAS_BLOCK,
                 "cpre vb_pre 0 10f", "cthr vb_thr 0 10f", ".param i_ph=1e-9",
                 f".include {INC / 'flat_photo.sp'}", (INC / "array.sp").read_text().splitlines()[-1],
                 ".control"]
        names = []
        for j, level in enumerate(levels):
            lines += [f"alterparam i_ph = {level:.6g}", "reset", "op"]
            for k in range(PIXELS):
                lines.append(f"let o{j}_{k} = v(bp{k})-v(bn{k})")
                names.append(f"o{j}_{k}")
            lines.append("print " + " ".join(f"o{j}_{k}" for k in range(PIXELS)))
        lines += [".endc", ".end"]
        found = values(run(f"offsets_{seed}", lines), names, f"offsets seed {seed}")
        for j, level in enumerate(levels):
            row = np.array([found[f"o{j}_{k}"] for k in range(PIXELS)])
            spread[level].append(row - row.mean())
    return {level: float(np.std(np.concatenate(rows), ddof=1)) for level, rows in spread.items()}


def noise():
    """Noise at the preamplifier input from .noise, 1 Hz to 100 MHz, pixel 16 read, with shot noise."""
    lines = ["model noise: readout of pixel 16, flat field, photocurrent shot noise", *header(),
             f".param i_ph={I_DARK:.6g}", f".include {INC / 'flat_photo_shot.sp'}",
             f".include {INC / 'select_pixel16.sp'}", f".include {INC / 'chain_probe.sp'}",
             (INC / "array.sp").read_text().splitlines()[-1], ".control",
             "let kelvin = $temp + 273.15", "let photocurrent = @iph0[dc]",
             "let resistance = 2*boltz*kelvin/(echarge*photocurrent)",
             "foreach k " + " ".join(str(k) for k in range(PIXELS)),
             "  alter rshot$k = resistance", "  alter gshot$k gain = 1/resistance", "end",
             "noise v(prp,prn) vprobe dec 20 1 100meg 1",
             "let gain = noise1.onoise_spectrum[0]/noise1.inoise_spectrum[0]",
             "let vn_in_mv = 1000*noise2.onoise_total/gain", "print vn_in_mv", ".endc", ".end"]
    return values(run("noise", lines), ["vn_in_mv"], "noise")["vn_in_mv"] / 1000


def edge(step_dir):
    """The edge bench's four reads on the transistors, with its deck's sources, selects and timing;
    the trip-point sweep after them is left out."""
    lines = [f"model edge: transistor edge, step_dir {step_dir}", *header(),
             f".param i_dark={I_DARK:.6g} step_dir={step_dir} step_at=16", ".param " + " ".join(EDGE_TIMES),
             f".include {INC / 'step_photo.sp'}", f".include {INC / 'select_edge.sp'}",
             f".include {INC / 'chain.sp'}", f".include {INC / 'array.sp'}",
             ".tran 10n 7.6u", ".control", "run", "let vin = v(line_p)-v(line_n)"]
    lines += [f"meas tran {name} find vin at={at}" for name, at in EDGE_READS.items()]
    lines += [".endc", ".end"]
    return values(run(f"edge_{'up' if step_dir > 0 else 'down'}", lines), list(EDGE_READS), f"edge {step_dir}")


# model figures


def yield_256(model, levels, pixels=256):
    """False-flag yield of a 256-pixel line: flat fields and 10:1 steps, both directions, dark
    level across the light range; the worst scene is printed.

    A step more than 16 pixels from either end sees the same network as one in the middle (the
    deviation falls 0.38 a pixel at L = 1), so the middle position stands for all of those.
    """
    long_line = line.Line(model.photoreceptor, model.follower, model.link, model.bipolar,
                          model.readout, model.window, pixels=pixels)
    positions = sorted(set(range(1, 17)) | {pixels // 2} | set(range(pixels - 16, pixels)))
    worst = 1.0
    for level in levels:
        scenes = [(level, 0, 1)]
        if level * line.STEP_RATIO <= levels[-1] * 1.0001:
            scenes += [(level, step_dir, at) for step_dir in (1, -1) for at in positions]
        for i_dark, step_dir, at in scenes:
            means = long_line.scan(long_line.step(i_dark, step_dir, at))
            kinds = line.step_kinds(256, step_dir, at)
            worst = min(worst, line.line_yield(means, kinds, model.window, points=5))
    return worst


def main():
    corner = os.environ.get("SIGNOFF_CORNER", "")
    photoreceptor, follower, link, bipolar = blocks()
    l_dark, l_bright = decay()
    read, fit_error = readout()
    trip_up, trip_dn = trip()
    drawn = np.array([trip(seed, 0.6, 0.1) for seed in TRIP_SEEDS])
    width = 0.5 * (drawn[:, 0] + drawn[:, 1])
    shift = 0.5 * (drawn[:, 0] - drawn[:, 1])
    width_sigma, shift_sigma = float(np.std(width, ddof=1)), float(np.std(shift, ddof=1))
    sigma = offsets([LEVELS[0], I_DARK, LEVELS[-1]])
    offset_sigma = read.gain * max(sigma.values())
    vn = noise()
    window = line.Window(trip_up, trip_dn, width_sigma, shift_sigma, offset_sigma, vn)
    model = line.Line(photoreceptor, follower, link, bipolar, read, window)

    # block figures
    grid = follower.x
    g_fol = -follower.slope(0.0, I_DARK)
    g_link = link.slope(0.0, math.sqrt(10) * I_DARK)
    three = 3 * 8.617e-5 * (float(os.environ["SIGNOFF_TEMP"]) + 273.15)
    print(f"log_slope_dark_mv = {photoreceptor.slope_mv(I_DARK):.2f}")
    print(f"log_slope_bright_mv = {photoreceptor.slope_mv(10 * I_DARK):.2f}")
    print(f"follower_g_ns = {1e9 * g_fol:.2f}")
    print(f"link_g_ns = {1e9 * g_link:.2f}")
    print(f"space_law = {math.sqrt(g_link / g_fol):.4f}")
    print(f"space_decay_dark = {l_dark:.4f}")
    print(f"space_decay_bright = {l_bright:.4f}")
    for sign, name in ((1, "pos"), (-1, "neg")):
        ratio = sign * link(sign * three, math.sqrt(10) * I_DARK) / (g_link * three)
        print(f"link_ratio_{name}_3ut = {ratio:.4f}")
    print(f"follower_sat_na = {1e9 * follower(grid[0], I_DARK):.3f}")
    print(f"bipolar_gain = {bipolar.slope(0.0, I_DARK):.4f}")
    print(f"readout_gain = {read.gain:.4f}")
    print(f"readout_half_residual = {read.half:.5f}")
    print(f"readout_read_residual = {read.read:.5f}")
    print(f"readout_fit_mv = {1000 * fit_error:.3f}")
    print(f"trip_up_mv = {1000 * trip_up:.2f}")
    print(f"trip_dn_mv = {1000 * trip_dn:.2f}")
    print(f"trip_width_sigma_mv = {1000 * width_sigma:.3f}")
    print(f"trip_shift_sigma_mv = {1000 * shift_sigma:.3f}")
    for name, value in zip(("dim", "mid", "bright"), sigma.values()):
        print(f"offset_sigma_{name}_mv = {1000 * read.gain * value:.3f}")
    print(f"noise_mv = {1000 * vn:.4f}")

    # model against the transistors
    errors = []
    for step_dir, name in ((1, "up"), (-1, "down")):
        modelled = model.edge(I_DARK, step_dir)
        measured = edge(step_dir)
        measured_values = {k: measured[f"p{k}"] for k in (14, 15, 16, 17)}
        peak_model = line.edge_peak(modelled, step_dir)
        peak_transistor = line.edge_peak(measured_values, step_dir)
        errors.append(abs(peak_model - peak_transistor))
        print(f"model_peak_{name}_mv = {1000 * peak_model:.3f}")
        print(f"transistor_peak_{name}_mv = {1000 * peak_transistor:.3f}")
        print(f"model_next_{name} = {line.next_ratio(modelled, step_dir):.4f}")
        print(f"transistor_next_{name} = {line.next_ratio(measured_values, step_dir):.4f}")
        for k in (14, 15, 16, 17):
            print(f"model_p{k}_{name}_mv = {1000 * modelled[k]:.3f}")
            print(f"transistor_p{k}_{name}_mv = {1000 * measured_values[k]:.3f}")
    print(f"peak_error_mv = {1000 * max(errors):.3f}")

    # flags
    rate = []
    for step_dir in (1, -1):
        means = model.scan(model.step(I_DARK, step_dir, 16))
        rate.append(1 - line.line_yield(means, line.step_kinds(PIXELS, step_dir, 16), window))
    print(f"wrong_scan_rate_{corner} = {float(np.mean(rate)):.5f}")
    print(f"yield_256 = {yield_256(model, LEVELS):.5f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
