import functools
import math
import os
import re

FET_MODELS = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__nfet_01v8_lvt",
              "sky130_fd_pr__pfet_01v8", "sky130_fd_pr__pfet_01v8_lvt")


class KitError(Exception):
    """A file or constant of the kit is missing or not in the form expected."""


def kit_file(*parts):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    path = os.path.join(root, "sky130A", "libs.tech", "combined", "continuous", *parts)
    if not os.path.isfile(path):
        raise KitError("kit file not found: %s" % path)
    return _read(path)


# models_fet.spice is 2 MB, and each device's sigma reads it
@functools.lru_cache(maxsize=None)
def _read(path):
    with open(path) as f:
        return f.read()


def constant(text, name):
    m = re.search(r"\b%s\s*=\s*([-+0-9.eE]+)" % re.escape(name), text)
    if not m:
        raise KitError("kit constant %s not found" % name)
    return float(m.group(1))


class _Zero(dict):
    # every kit switch or corner term not named reads as 0
    def __missing__(self, key):
        if key.startswith(("sw_", "mc_", "MC_")):
            return 0.0
        raise KitError("unknown name %s in a delvto expression" % key)


def _subckt_param(body, name):
    m = re.search(r"\b%s\s*=\s*\{([^}]*)\}" % re.escape(name), body)
    return m.group(1) if m else None


def vth_sigma(model, w, l, mult=1.0):
    """Threshold mismatch sigma of one instance, volts: the kit's delvto with its Gaussian at 1
    less the same at 0, geometry factors included where the kit applies them."""
    if model not in FET_MODELS:
        raise KitError("no threshold mismatch for %s" % model)
    fet = kit_file("models_fet.spice")
    glob = kit_file("models_global.spice")
    m = re.search(r"\.subckt\s+%s\s.*?\.ends\s+%s" % (re.escape(model), re.escape(model)), fet, re.S)
    if not m:
        raise KitError("subcircuit %s not found in the kit" % model)
    body = m.group(0)
    delvto = _subckt_param(body, "delvto")
    if delvto is None:
        raise KitError("%s: no delvto expression" % model)
    swx = _subckt_param(body, "swx_vth")
    if swx is not None:
        delvto = re.sub(r"\bswx_vth\b", "(%s)" % swx, delvto)
    mm = "sw_mm_vth0_%s" % model
    if mm not in delvto:
        raise KitError("%s: delvto carries no %s term" % (model, mm))

    def value(gauss):
        names = _Zero(l=l, w=w, mult=mult, sqrt=math.sqrt, max=max, min=min,
                      mismatch_factor=1.0, MC_MM_SWITCH=1.0, AGAUSS=lambda *a: gauss)
        names[mm] = constant(glob, mm)
        try:
            return eval(delvto, {"__builtins__": {}}, names)
        except (SyntaxError, TypeError, ZeroDivisionError) as e:
            raise KitError("%s: delvto not evaluated (%s)" % (model, e))

    return abs(value(1.0) - value(0.0))


def resistor_mismatch():
    """res_high_po: sheet term (relative x um) and head term (relative x sqrt(um)), and the
    length the kit adds to the body."""
    glob = kit_file("models_global.spice")
    res = kit_file("models_resistors.spice")
    m = re.search(r"subckt\s+sky130_fd_pr__res_high_po\s.*?leff\s*=\s*\{l\+([0-9.]+)\}", res, re.S)
    if not m:
        raise KitError("res_high_po leff expression not found in the kit")
    return {"sheet": constant(glob, "sw_mm_sky130_fd_pr__res_high_po"),
            "head": constant(glob, "sw_mm_sky130_fd_pr__res_generic_po_head"),
            "leff_add": float(m.group(1))}
