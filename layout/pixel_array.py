#!/usr/bin/env python3
"""Draws the pixel array with gdstk into build/layout/pixel_array.gds."""
import re
import sys
from datetime import datetime
from functools import cache
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "spice"))
from pixel_array import PIXELS  # noqa: E402

LAYER = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44), "li1": (67, 20),
    "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20), "via2": (69, 44),
    "met3": (70, 20),
}
LABEL = {"met2": (69, 5), "met3": (70, 5)}
PIN = {"met2": (69, 16), "met3": (70, 16)}
GRID = 0.005

# contacts and wires
CUT = 0.17            # licon and mcon
SD = 0.29             # source or drain row: one licon, 0.055 to the gate, 0.06 of diffusion beyond
TRACK = 0.4           # met2 track, wide enough for via and via2 without end rules
TRACK_PITCH = 0.6

# floorplan
COLUMN = 1.5          # left edge of every diffusion
STRIP = (0.55, 1.0)   # tap strip beside the units, for the 15 um latch-up distance
UNIT_GAP = 0.5        # diffusion to diffusion inside one implant
VT_GAP = 1.0          # between lvt and standard units, for the lvtn spacing
TAP_GAP = 0.6
WELL_GAP = 2.5        # between groups, more than the 1.27 um nwell spacing with enclosures

# Devices bottom to top, one well or the substrate a group. Each device is one gate, and each
# matched pair sits in adjacent rows with one orientation. Split into common-centroid fingers,
# the pixel had 29 gates instead of 20, and a scan of the extracted line took 180 CPU-s instead
# of about 120.
GROUPS = [
    (None, ["tap", "XB5", "XB1", "XB2", "XF1", "XF2", "XF5", "XMS", "tap"]),
    ("vdd", ["tap", "XB3", "XB4", "XF3", "XF4", "XPR1", "XMT", "tap"]),
    ("pmid", ["tap", "XPR2"]),
    ("lw", ["tap", "XM1", "XM2", "XD1"]),
    ("lx", ["tap", "XMR", "XL", "XMC"]),
]

# Tracks left to right, with out drawn as node, since the array ties them
TRACKS = ["vb_bip", "vss", "vb_fol", "vdd", "vb_lat", "bt", "vb_latp", "bp", "bn", "ft", "fm",
          "fin", "ph", "pmid", "node", "lm", "node_r", "lw", "lx", "lg"]
TIED = {"out": "node"}

# met3 rows across the array at the bottom, from y = 0.3 up with 0.4 um between them
ROWS = [("vss", 1.0), ("vdd", 1.0), ("vss", 1.0), ("link", 0.5), ("vdd", 1.0), ("tie", 0.5), ("dummy", 0.5)]

# Each bias line crosses the array on met3 just above the one sink or source that it feeds, so its
# track is short. Run down to the bottom rows, the four tracks put 0.4 to 1.0 pF on each line, which
# slowed the wake-up by some 20 us.
BIAS = ("vb_bip", "vb_fol", "vb_lat", "vb_latp")
BIAS_WIDTH = 0.4


def rows():
    """Centre height of each met3 row, in ROWS order."""
    placed, y = [], 0.3
    for name, width in ROWS:
        placed.append((name, width, y + width / 2))
        y += width + 0.4
    return placed


ROW_Y = rows()
LINK_Y, TIE_Y, DUMMY_Y = (y for name, _, y in ROW_Y if name in ("link", "tie", "dummy"))
BAND = ROW_Y[-1][2] + 1.5      # first unit above the met3 rows
RAILS = [(name, width, y) for name, width, y in ROW_Y if name not in ("link", "tie", "dummy")]
PORT_BOTTOM = ("bp", "bn")
PORT_TOP = ("ph",)


def snap(value):
    return round(value / GRID) * GRID


@cache
def devices(schematic="pixel"):
    """Each device of spice/<schematic>.spice: terminals, flavour, W and L."""
    found = {}
    for line in (ROOT / "spice" / f"{schematic}.spice").read_text().splitlines():
        if not line.startswith("X"):
            continue
        words = line.split(";")[0].split()
        sizes = dict(re.findall(r"(\w+)=([\d.]+)", line.split(";")[0]))
        drain, gate, source, body = (TIED.get(net, net) for net in words[1:5])
        flavour = words[5].replace("sky130_fd_pr__", "")
        found[words[0]] = dict(d=drain, g=gate, s=source, b=body, flavour=flavour,
                               w=float(sizes["W"]), l=float(sizes["L"]))
    return found


class Sheet:
    def __init__(self, name):
        self.cell = gdstk.Cell(name)

    def rect(self, layer, x0, y0, x1, y1):
        number, datatype = LAYER[layer]
        self.cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))),
                                      (snap(max(x0, x1)), snap(max(y0, y1))), layer=number, datatype=datatype))

    def square(self, layer, x, y, size):
        self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def row(self, layer, x0, x1, y, pitch, margin):
        """Square cuts centred on y, spread evenly from x0 to x1 with a margin at each end."""
        count = max(1, int((x1 - x0 - 2 * margin - CUT) / pitch + 1e-6) + 1)
        first = (x0 + x1) / 2 - (count - 1) * pitch / 2
        for k in range(count):
            self.square(layer, first + k * pitch, y, CUT)
        return first - CUT / 2, first + (count - 1) * pitch + CUT / 2

    def contacts(self, x0, x1, y):
        """Licons, li1, mcons and a met1 strip over a source, drain or tap row; returns the met1's left end."""
        low, high = self.row("licon", x0, x1, y, 0.34, 0.06)
        self.rect("li1", min(x0, low - 0.08), y - CUT / 2, max(x1, high + 0.08), y + CUT / 2)
        low, high = self.row("mcon", x0, x1, y, 0.36, 0.1)
        return low - 0.06

    def via(self, x, y):
        self.square("met1", x, y, 0.32)
        self.square("via", x, y, 0.15)

    def via2(self, x, y):
        self.square("via2", x, y, 0.2)

    def label(self, layer, text, x, y, size=0.3):
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=LABEL[layer][0], texttype=LABEL[layer][1]))
        number, datatype = PIN[layer]
        self.cell.add(gdstk.rectangle((snap(x - size / 2), snap(y - size / 2)),
                                      (snap(x + size / 2), snap(y + size / 2)), layer=number, datatype=datatype))


def widest():
    return max(device["w"] for device in devices().values())


def track_x(net):
    """Tracks start clear of the widest diffusion and its gate contact."""
    return COLUMN + widest() + 1.8 + TRACKS.index(net) * TRACK_PITCH


class Pixel:
    """One pixel: units stacked in y with horizontal gates, and a met2 track for each net on the right.

    The end dummy is drawn from its own schematic in the pixel's outline: a unit shorter than the
    pixel's keeps the pixel's slot, so every rail and bias line lands where the pixels' do."""

    def __init__(self, schematic="pixel", name="pixel_unit"):
        self.sheet = Sheet(name)
        self.devices = devices(schematic)
        self.slots = devices("pixel")
        self.stops = {net: [] for net in TRACKS}
        self.width = snap(track_x(TRACKS[-1]) + 0.9)
        self.check_groups()
        top = self.place()
        self.height = snap(top + 1.0)
        self.rails()
        self.tracks()

    def check_groups(self):
        drawn = [item for _, items in GROUPS for item in items if item != "tap"]
        if sorted(drawn) != sorted(self.devices):
            raise SystemExit(f"pixel devices and layout groups differ: {sorted(set(drawn) ^ set(self.devices))}")

    def wire(self, net, x_from, y):
        """A met1 strip from x_from to the net's track, with its via."""
        x = track_x(net)
        self.sheet.rect("met1", x_from, y - SD / 2, x + 0.16, y + SD / 2)
        self.sheet.via(x, y)
        self.stops[net].append(y)

    def unit(self, name, y):
        device = self.devices[name]
        width, length = device["w"], device["l"]
        x0, x1 = COLUMN, COLUMN + width
        top = y + 2 * SD + length
        sheet = self.sheet
        sheet.rect("diff", x0, y, x1, top)

        # source below, drain above
        for net, centre in ((device["s"], y + SD / 2), (device["d"], top - SD / 2)):
            self.wire(net, sheet.contacts(x0, x1, centre), centre)

        # gate, with its contact to the right of the diffusion
        gate = y + SD + length / 2
        head = x1 + 0.55
        sheet.rect("poly", x0 - 0.13, y + SD, head + 0.165, y + SD + length)
        sheet.square("licon", head, gate, CUT)
        sheet.square("npc", head, gate, 0.37)
        sheet.square("li1", head, gate, 0.33)
        sheet.square("mcon", head, gate, CUT)
        self.wire(device["g"], head - 0.145, gate)
        return top, width

    def tap(self, kind, net, y, x1):
        top = y + 0.41
        self.sheet.rect("tap", STRIP[0], y, x1, top)
        self.sheet.rect(kind, STRIP[0] - 0.3, y - 0.3, x1 + 0.3, top + 0.3)
        self.wire(net, self.sheet.contacts(COLUMN, x1, y + 0.205), y + 0.205)
        return top

    def place(self):
        column = COLUMN + widest()
        y = BAND
        for well, items in GROUPS:
            pfet = well is not None
            implant, tap_implant = ("psdm", "nsdm") if pfet else ("nsdm", "psdm")
            body = well or "vss"
            start = y
            runs = []          # (lvt, bottom, top, right) for each unit
            previous = None
            for item in items:
                if item == "tap":
                    if previous is not None:
                        y += TAP_GAP
                    y = self.tap(tap_implant, body, y, column)
                    previous = "tap"
                    continue
                lvt = self.devices[item]["flavour"].endswith("lvt")
                if previous == "tap":
                    y += TAP_GAP
                elif previous is not None:
                    y += UNIT_GAP if previous == lvt else VT_GAP
                bottom = y
                y, width = self.unit(item, y)
                y = max(y, bottom + 2 * SD + self.slots[item]["l"])
                runs.append((lvt, bottom, y, COLUMN + width))
                previous = lvt
            self.implants(implant, runs, items)
            self.sheet.rect("tap", STRIP[0], start, STRIP[1], y)
            middle = sum(STRIP) / 2
            for k in range(int((y - start) / 5.0)):
                self.sheet.square("licon", middle, start + 2.5 + 5.0 * k, CUT)
                self.sheet.rect("li1", middle - CUT / 2, start + 2.335 + 5.0 * k, middle + CUT / 2, start + 2.665 + 5.0 * k)
            # past both ends of the strip, which may end flush with a unit
            self.sheet.rect(tap_implant, STRIP[0] - 0.3, start - 0.3, STRIP[1] + 0.15, y + 0.3)
            if pfet:
                self.sheet.rect("nwell", STRIP[0] - 0.35, start - 0.6, column + 1.1, y + 0.6)
            y += WELL_GAP
        return y - WELL_GAP

    def implants(self, implant, runs, items):
        """One implant over a group's units, reaching the taps' own; one lvtn over each lvt run."""
        low = runs[0][1] - (TAP_GAP / 2 if items[0] == "tap" else 0.3)
        high = runs[-1][2] + (TAP_GAP / 2 if items[-1] == "tap" else 0.3)
        right = max(run[3] for run in runs)
        self.sheet.rect(implant, COLUMN - 0.3, low, right + 0.3, high)
        k = 0
        while k < len(runs):
            j = k
            while j + 1 < len(runs) and runs[j + 1][0] == runs[k][0]:
                j += 1
            if runs[k][0]:
                right = max(run[3] for run in runs[k:j + 1])
                self.sheet.rect("lvtn", COLUMN - 0.18, runs[k][1] - 0.18, right + 0.18, runs[j][2] + 0.18)
            k = j + 1

    def rails(self):
        self.rail_y = {}
        for net, width, y in RAILS:
            self.sheet.rect("met3", 0, y - width / 2, self.width, y + width / 2)
            self.sheet.via2(track_x(net), y)
            self.stops[net].append(y)
            self.rail_y.setdefault(net, y)
        for net in BIAS:
            y = max(self.stops[net]) + 0.6
            self.sheet.rect("met3", 0, y - BIAS_WIDTH / 2, self.width, y + BIAS_WIDTH / 2)
            self.sheet.via2(track_x(net), y)
            self.stops[net].append(y)
            self.rail_y[net] = y

        # links: node to the left edge, node_r to the right edge, joined by abutment
        self.sheet.rect("met3", 0, LINK_Y - 0.25, track_x("node") + 0.2, LINK_Y + 0.25)
        self.sheet.rect("met3", track_x("node_r") - 0.2, LINK_Y - 0.25, self.width, LINK_Y + 0.25)
        for net in ("node", "node_r"):
            self.sheet.via2(track_x(net), LINK_Y)
            self.stops[net].append(LINK_Y)

        # tracks that the top cell's joins land on
        for net in ("ph", "fin"):
            self.stops[net] += [TIE_Y, DUMMY_Y]
        for net in ("node", "node_r"):
            self.stops[net].append(DUMMY_Y)

    def tracks(self):
        for net, stops in self.stops.items():
            if not stops:
                raise SystemExit(f"track {net} has no connection")
            low, high = min(stops) - 0.3, max(stops) + 0.3
            if net in PORT_BOTTOM:
                low = 0
            if net in PORT_TOP:
                high = self.height
            x = track_x(net)
            self.sheet.rect("met2", x - TRACK / 2, low, x + TRACK / 2, high)


def array(pixel, dummy):
    """The top cell: two dummies and the pixels in one orientation, with ports on met2 and met3."""
    if (dummy.width, dummy.height, dummy.rail_y) != (pixel.width, pixel.height, pixel.rail_y):
        raise SystemExit("the end dummy's outline differs from the pixel's")
    top = Sheet("pixel_array")
    pitch = pixel.width
    columns = PIXELS + 2
    for k in range(columns):
        unit = dummy if k in (0, columns - 1) else pixel
        top.cell.add(gdstk.Reference(unit.sheet.cell, (k * pitch, 0)))

    def at(column, net):
        return column * pitch + track_x(net)

    def join(x0, x1, y):
        top.rect("met3", min(x0, x1) - 0.2, y - 0.25, max(x0, x1) + 0.2, y + 0.25)
        top.via2(x0, y)
        top.via2(x1, y)

    # every pixel's follower input on its own photoreceptor
    for column in range(1, PIXELS + 1):
        join(at(column, "fin"), at(column, "ph"), TIE_Y)

    # dummies: follower input on the end pixel's photoreceptor, right dummy's link shorted
    join(at(0, "fin"), at(1, "ph"), DUMMY_Y)
    join(at(PIXELS, "ph"), at(PIXELS + 1, "fin"), DUMMY_Y)
    join(at(PIXELS + 1, "node"), at(PIXELS + 1, "node_r"), DUMMY_Y)

    # ports
    for k in range(PIXELS):
        column = k + 1
        top.label("met2", f"ph{k}", at(column, "ph"), pixel.height - 0.2)
        top.label("met2", f"bp{k}", at(column, "bp"), 0.2)
        top.label("met2", f"bn{k}", at(column, "bn"), 0.2)
    for net, y in pixel.rail_y.items():
        top.label("met3", net, 0.5, y)
    return top, columns * pitch


def main():
    pixel = Pixel()
    dummy = Pixel("end_dummy", "end_dummy_unit")
    top, width = array(pixel, dummy)
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(pixel.sheet.cell, dummy.sheet.cell, top.cell)
    out = ROOT / "build" / "layout"
    out.mkdir(parents=True, exist_ok=True)
    # a fixed timestamp, so the same script always writes the same file
    library.write_gds(out / "pixel_array.gds", timestamp=datetime(2026, 1, 1))
    print(f"pixel {pixel.width:.2f} x {pixel.height:.2f} um, array {width:.1f} x {pixel.height:.2f} um")


if __name__ == "__main__":
    main()
