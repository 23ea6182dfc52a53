"""The netlists carry the sizes of sizing/size.py (as written to sizing/sizes.md)."""

import glob
import importlib.util
import os
import re
import shutil

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SPICE = os.path.join(ROOT, "spice")
SIZES_MD = os.path.join(ROOT, "sizing", "sizes.md")
KIT_RES_WIDTHS = (0.35, 0.69, 1.41, 2.85, 5.73)
RES = "sky130_fd_pr__res_high_po"


def load_size():
    spec = importlib.util.spec_from_file_location("guimon_size", os.path.join(ROOT, "sizing", "size.py"))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def instances(path):
    """{name: (model, {param: float})} of the X instances in a netlist."""
    lines = []
    with open(path) as f:
        for raw in f:
            text = raw.split("$")[0].rstrip()
            if not text.strip() or text.lstrip().startswith("*"):
                continue
            if text.startswith("+") and lines:
                lines[-1] += " " + text[1:]
            else:
                lines.append(text)
    out = {}
    for line in lines:
        tokens = line.split()
        if not tokens[0].lower().startswith("x"):
            continue
        params = {}
        model = None
        for tok in tokens[1:]:
            if "=" in tok:
                key, value = tok.split("=", 1)
                params[key.lower()] = float(value)
            else:
                model = tok.lower()
        out[tokens[0].lower()] = (model, params)
    return out


def res_width(model, params):
    """Drawn width of a res_high_po instance; the fixed-width cells carry it in their name."""
    m = re.fullmatch(re.escape(RES) + r"_(\d+)p(\d+)", model)
    if m:
        return float("%s.%s" % m.groups())
    return params.get("w")


def sizes_md_rows(path=SIZES_MD):
    rows = {}
    section = None
    with open(path) as f:
        for line in f:
            if line.startswith("## "):
                section = line[3:].strip()
            elif line.startswith("| ") and section:
                cells = [c.strip() for c in line.strip().strip("|").split(" | ")]
                rows[(section, cells[0])] = cells[1]
    return rows


def sized():
    """Pair, string unit and ladder unit as sizes.md gives them."""
    rows = sizes_md_rows()
    pair = re.match(r"([0-9.]+) / ([0-9.]+) um, nf = (\d+)", rows[("pair", "pair W / L as built")])
    units = {}
    for section in ("string", "ladder"):
        m = re.match(r"res_high_po_(\d+)p(\d+), l = ([0-9.]+) um", rows[(section, "unit")])
        units[section] = (float("%s.%s" % m.group(1, 2)), float(m.group(3)))
    return {"pair": (float(pair.group(1)), float(pair.group(2)), int(pair.group(3))), **units}


def pair_problems(path, want):
    w, l, nf = want
    problems = []
    devices = instances(path)
    for name in ("xm1", "xm2"):
        if name not in devices:
            problems.append("%s: no %s" % (path, name))
            continue
        model, p = devices[name]
        got = (p.get("w"), p.get("l"), p.get("nf", 1))
        if model != "sky130_fd_pr__pfet_01v8_lvt" or got != (w, l, nf):
            problems.append("%s %s: %s w=%s l=%s nf=%s, sized %s w=%g l=%g nf=%d"
                            % (path, name, model, got[0], got[1], got[2], "pfet_01v8_lvt", w, l, nf))
    return problems


def unit_problems(path, want):
    w, l = want
    problems = []
    found = 0
    for name, (model, p) in sorted(instances(path).items()):
        if not model.startswith(RES):
            continue
        found += 1
        got = (res_width(model, p), p.get("l"))
        if got != (w, l):
            problems.append("%s %s: w=%s l=%s, sized w=%g l=%g" % (path, name, got[0], got[1], w, l))
    if not found:
        problems.append("%s: no res_high_po" % path)
    return problems


def width_problems(paths):
    problems = []
    for path in paths:
        for name, (model, p) in sorted(instances(path).items()):
            if model.startswith(RES):
                w = res_width(model, p)
                if w not in KIT_RES_WIDTHS:
                    problems.append("%s %s: w=%s is not a kit width" % (path, name, w))
    return problems


# the product
def test_sizes_md_matches_size_py():
    size = load_size()
    got = sized()
    assert got["pair"] == (size.PAIR_W_BUILT, size.PAIR_L_BUILT, size.PAIR_NF_BUILT)
    assert got["ladder"][0] == size.LADDER_W
    assert tuple(size.RES_KIT_WIDTHS) == KIT_RES_WIDTHS


def test_pair_as_sized():
    assert pair_problems(os.path.join(SPICE, "guimon_cmp.spice"), sized()["pair"]) == []


def test_string_unit_as_sized():
    assert unit_problems(os.path.join(SPICE, "guimon_string.spice"), sized()["string"]) == []


def test_ladder_unit_as_sized():
    assert unit_problems(os.path.join(SPICE, "guimon_ladder.spice"), sized()["ladder"]) == []


def switch_problems(path, row, names):
    """The nfet and pfet of an 'as built' switch row against the netlist's devices."""
    m = re.match(r"nfet_01v8_lvt W ([0-9.]+) / L ([0-9.]+) \+ pfet_01v8_lvt W ([0-9.]+) / L ([0-9.]+) um", row)
    want = {names[0]: ("sky130_fd_pr__nfet_01v8_lvt", float(m.group(1)), float(m.group(2))),
            names[1]: ("sky130_fd_pr__pfet_01v8_lvt", float(m.group(3)), float(m.group(4)))}
    devices = instances(path)
    problems = []
    for name, (model, w, l) in want.items():
        got = devices.get(name)
        if got is None or (got[0], got[1].get("w"), got[1].get("l")) != (model, w, l):
            problems.append("%s %s: %r, sized %s w=%g l=%g" % (path, name, got, model, w, l))
    return problems


def test_range_switch_as_sized():
    row = sizes_md_rows()[("switches", "range switch as built")]
    assert switch_problems(os.path.join(SPICE, "guimon_string.spice"), row, ("xsn", "xsp")) == []


def test_sampler_as_sized():
    row = sizes_md_rows()[("switches", "sampler as built")]
    assert switch_problems(os.path.join(SPICE, "guimon_sampler.spice"), row, ("xn", "xp")) == []


def test_every_res_high_po_has_a_kit_width():
    paths = sorted(glob.glob(os.path.join(SPICE, "*.spice")))
    assert paths
    assert width_problems(paths) == []


# the checks catch a changed netlist
def edited_copy(tmp_path, name, old, new):
    source = os.path.join(SPICE, name)
    copy = tmp_path / name
    shutil.copy(source, copy)
    text = copy.read_text()
    assert old in text
    copy.write_text(text.replace(old, new, 1))
    return str(copy)


@pytest.mark.parametrize("old, new", [
    ("w=60 l=1 nf=12", "w=60 l=2 nf=12"),
    ("w=60 l=1 nf=12", "w=60 l=1 nf=8"),
    ("w=60 l=1 nf=12", "w=61 l=1 nf=12"),
])
def test_changed_pair_is_caught(tmp_path, old, new):
    path = edited_copy(tmp_path, "guimon_cmp.spice", old, new)
    assert pair_problems(path, sized()["pair"])


@pytest.mark.parametrize("name, old, new", [
    ("guimon_string.spice", "w=2.85 l=7.54", "w=2.85 l=7.55"),
    ("guimon_ladder.spice", "w=1.41 l=33.61", "w=1.41 l=33.6"),
    ("guimon_ladder.spice", "w=1.41 l=33.61", "w=2.85 l=33.61"),
])
def test_changed_unit_is_caught(tmp_path, name, old, new):
    path = edited_copy(tmp_path, name, old, new)
    section = "string" if "string" in name else "ladder"
    assert len(unit_problems(path, sized()[section])) == 1


def test_width_off_the_kit_is_caught(tmp_path):
    path = edited_copy(tmp_path, "guimon_ladder.spice", "w=1.41 l=33.61", "w=1 l=33.61")
    assert width_problems([path])
