from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parents[1]
GDS = ROOT / "build" / "layout" / "pixel_array.gds"

ACTIVE = [(65, 20), (65, 44)]    # diff, tap
IMPLANT = [(93, 44), (94, 20)]   # nsdm, psdm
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
    cell.add(gdstk.rectangle((0, 0), (0.45, 9), layer=65, datatype=44))
    cell.add(gdstk.rectangle((-0.3, -0.3), (0.6, 9), layer=93, datatype=44))
    assert len(bare(cell)) == 1

    cell.add(gdstk.rectangle((-0.3, 8), (0.6, 9.13), layer=93, datatype=44))
    assert not bare(cell)
