import importlib.util
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parents[1]
GDS = ROOT / "build" / "layout" / "pixel_array.gds"

# the layer map of the script that draws the array
spec = importlib.util.spec_from_file_location("layout_script", ROOT / "layout" / "pixel_array.py")
layout = importlib.util.module_from_spec(spec)
spec.loader.exec_module(layout)

ACTIVE = [layout.LAYER["diff"], layout.LAYER["tap"]]
IMPLANT = [layout.LAYER["nsdm"], layout.LAYER["psdm"]]
ENCLOSURE = 0.125


def shapes(cell, layers):
    found = []
    for layer, datatype in layers:
        found += cell.get_polygons(layer=layer, datatype=datatype)
    return found


def bare(cell):
    """Diff and tap closer than ENCLOSURE to the edge of both implants.

    The sign-off DRC misses an implant edge flush with its tap, so we check the enclosure here.
    Both implants together count, which passes a butting edge between them."""
    active = gdstk.boolean(shapes(cell, ACTIVE), [], "or")
    grown = gdstk.offset(active, ENCLOSURE, join="round", tolerance=1e-3)
    return [shape for shape in gdstk.boolean(grown, shapes(cell, IMPLANT), "not") if shape.area() > 1e-6]


def test_drawn_array():
    assert GDS.is_file(), f"{GDS} not found: make layout draws it"
    top = next(cell for cell in gdstk.read_gds(GDS).top_level() if cell.name == "pixel_array")
    misses = bare(top)
    assert not misses, f"{len(misses)} short of implant, the first at {misses[0].bounding_box()}"


def test_flush_implant():
    # a tap strip whose nsdm ends level with its top
    cell = gdstk.Cell("strip")
    tap, nsdm = layout.LAYER["tap"], layout.LAYER["nsdm"]
    cell.add(gdstk.rectangle((0, 0), (0.45, 9), layer=tap[0], datatype=tap[1]))
    cell.add(gdstk.rectangle((-0.3, -0.3), (0.6, 9), layer=nsdm[0], datatype=nsdm[1]))
    assert len(bare(cell)) == 1

    cell.add(gdstk.rectangle((-0.3, 8), (0.6, 9.13), layer=nsdm[0], datatype=nsdm[1]))
    assert not bare(cell)
