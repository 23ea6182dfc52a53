"""The kit's implant rules psd.5a and nsd.5a on the drawn flash bank: psdm or nsdm encloses every
diffusion and tap under it by 0.125 um, except at an edge that butts an opposite-type diffusion or
tap, and no diffusion or tap lies outside both. The sign-off's DRC does not show these rules on
this layout, so this check stands in; it reads build/gds/guimon_flash.gds, which `make layout`
writes before pytest runs."""

import os

import gdstk
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS = os.path.join(ROOT, "build", "gds", "guimon_flash.gds")
LAYERS = {"diff": (65, 20), "tap": (65, 44), "psdm": (94, 20), "nsdm": (93, 44)}
ENCLOSURE = 0.125
TINY = 1e-6        # um2: less is the rounding of a boolean, not a shape


def shapes(cell):
    out = {name: [] for name in LAYERS}
    for polygon in cell.get_polygons():
        for name, key in LAYERS.items():
            if (polygon.layer, polygon.datatype) == key:
                out[name].append(polygon)
    return out


def boxes(polygons):
    return [tuple(round(v, 3) for v in (*p.bounding_box()[0], *p.bounding_box()[1]))
            for p in polygons if p.area() > TINY]


def enclosure_faults(cell):
    """{rule: [bounding boxes of the places that break it]}"""
    layers = shapes(cell)
    difftap = layers["diff"] + layers["tap"]
    faults = {}
    for rule, implant, other in (("psd.5a", "psdm", "nsdm"), ("nsd.5a", "nsdm", "psdm")):
        inner = gdstk.boolean(difftap, layers[implant], "and")
        butting = gdstk.offset(gdstk.boolean(difftap, layers[other], "and"), ENCLOSURE, join="miter")
        grown = gdstk.offset(inner, ENCLOSURE, join="round", tolerance=0.001)
        outside = gdstk.boolean(gdstk.boolean(grown, layers[implant], "not"), butting, "not")
        faults[rule] = boxes(outside)
    bare = gdstk.boolean(gdstk.boolean(difftap, layers["psdm"], "not"), layers["nsdm"], "not")
    faults["no implant"] = boxes(bare)
    return faults


def rect(cell, name, x0, y0, x1, y1):
    layer, datatype = LAYERS[name]
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer, datatype=datatype))


def test_flush_tap_end_is_a_fault():
    cell = gdstk.Cell("flush")
    rect(cell, "tap", 0.0, 0.0, 3.4, 0.29)
    rect(cell, "psdm", 0.0, -0.125, 3.4, 0.415)
    faults = enclosure_faults(cell)
    assert len(faults["psd.5a"]) == 2
    assert faults["nsd.5a"] == [] and faults["no implant"] == []


def test_enclosed_tap_and_butting_edge_pass():
    cell = gdstk.Cell("butting")
    # an n+ diffusion butting a p+ tap: the shared edge needs no enclosure
    rect(cell, "diff", 0.0, 0.0, 1.0, 1.0)
    rect(cell, "nsdm", -0.125, -0.125, 1.0, 1.125)
    rect(cell, "tap", 1.0, 0.0, 1.5, 1.0)
    rect(cell, "psdm", 1.0, -0.125, 1.625, 1.125)
    assert enclosure_faults(cell) == {"psd.5a": [], "nsd.5a": [], "no implant": []}


def test_short_implant_and_bare_diffusion_are_faults():
    cell = gdstk.Cell("short")
    rect(cell, "diff", 0.0, 0.0, 1.0, 1.0)
    rect(cell, "nsdm", -0.1, -0.125, 1.125, 1.125)
    rect(cell, "diff", 3.0, 0.0, 4.0, 1.0)
    faults = enclosure_faults(cell)
    assert len(faults["nsd.5a"]) == 1 and len(faults["no implant"]) == 1


def test_flash_bank_implants():
    if not os.path.exists(GDS):
        pytest.fail(f"{GDS} is missing: make layout writes it")
    library = gdstk.read_gds(GDS)
    top = [cell for cell in library.top_level() if cell.name == "guimon_flash"]
    assert len(top) == 1, "no top cell guimon_flash"
    polygons = shapes(top[0])
    assert polygons["diff"] and polygons["tap"] and polygons["psdm"] and polygons["nsdm"]
    assert enclosure_faults(top[0]) == {"psd.5a": [], "nsd.5a": [], "no implant": []}
