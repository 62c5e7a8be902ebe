"""Cells and corners to characterise"""

import os
import re
import tomllib

from .. import library
from ..errors import EvError

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
CONFIG = os.path.join("signoff", "evencurrent.toml")
LIMITS = os.path.join("signoff", "evencurrent.limits.toml")
EXTRACTED = os.path.join("build", "extracted")

# the levels, as shares of the swing, at which a driver waveform gives its times
WAVEFORM_LEVELS = (0.0, 0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.95, 0.98, 0.99, 1.0)

# Input slew axes (ns), uneven, by the kind of input. Each ends past every transition that a
# library output of its kind gives anywhere in its own tables (ev_cml_drv_x1 at a 0.6 ns input
# and 40 fF gives 0.570 ns at ss), so a chain of library cells never leaves the axes; a CMOS
# axis starts under the kit's sg13g2_buf_1 edge at ff (13.3 ps rising, 12.2 ps falling). The
# points are placed so that the tables lie within BETWEEN_REL of ngspice in the middle of
# every interval.
SLEWS_CML = (0.016, 0.03, 0.06, 0.1, 0.2, 0.3, 0.45, 0.6)
SLEWS_CMOS = (0.008, 0.045, 0.13, 0.3, 0.5)

# load axes (pF); cells that drive lines take the wide one
LOADS = (0.001, 0.003, 0.006, 0.01)
LOADS_WIDE = (0.001, 0.003, 0.006, 0.015, 0.04)
WIDE = ("ev_cml2cmos_x1", "ev_cml_drv_x1")

# the characteriser's own check between grid points: 3%, or 1 ps where that is more
BETWEEN_REL = 0.03
BETWEEN_ABS = 0.001


def check_axes(slews, loads):
    """Fail unless each axis has at least 4 rising, positive points."""
    for name, axis in (("slew", slews), ("load", loads)):
        if len(axis) < 4 or axis[0] <= 0 or any(b <= a for a, b in zip(axis, axis[1:])):
            raise EvError(f"the {name} axis {list(axis)} is not 4 or more rising points above 0")


def between_points(slews, loads):
    """The check points between grid points: the middle of every slew interval at the middle
    of every load interval, as (slew, load, i, j) with i and j the intervals' first points."""
    return [((slews[i] + slews[i + 1]) / 2, (loads[j] + loads[j + 1]) / 2, i, j)
            for i in range(len(slews) - 1) for j in range(len(loads) - 1)]


# the kit's thresholds: delays at 50%, slews from 20% to 80%
DELAY_PCT = 50
SLEW_PCT = (20, 80)


def _read(root, path):
    full = os.path.join(root, path)
    try:
        with open(full, "rb") as f:
            return tomllib.load(f)
    except FileNotFoundError:
        raise EvError(f"no {path}: the characteriser reads the sign-off configuration") from None
    except tomllib.TOMLDecodeError as e:
        raise EvError(f"{path} can't be read: {e}") from None


def corners(root=ROOT):
    """{name: corner table} of the locked limits file."""
    out = {}
    for c in _read(root, LIMITS).get("corner", []):
        out[c["name"]] = c
    if not out:
        raise EvError(f"{LIMITS} names no corner")
    return out


def evaluate(expr, vdd, params=None):
    """A level: a number or arithmetic on vdd and the corner's params, as signoff takes it."""
    if isinstance(expr, (int, float)) and not isinstance(expr, bool):
        return float(expr)
    names = {"vdd": vdd, **(params or {})}
    if not isinstance(expr, str) or not re.fullmatch(r"[\w\s.+\-*/()]*", expr):
        raise EvError(f"level {expr!r} is not a number or arithmetic on "
                      f"{', '.join(sorted(names))}")
    unknown = sorted(set(re.findall(r"[A-Za-z_]\w*", expr)) - set(names))
    if unknown:
        raise EvError(f"level {expr!r} names {', '.join(unknown)}, not one of "
                      f"{', '.join(sorted(names))}")
    try:
        return float(eval(expr, {"__builtins__": {}}, names))
    except Exception:
        raise EvError(f"level {expr!r} can't be evaluated") from None


class CellSpec:
    """What the characteriser needs of one logic cell: its pins, pairs, arcs, levels and
    fixture, from the family module and the cell's [[cell]] entry."""

    def __init__(self, name, entry, mod):
        self.name = name
        self.mod = mod
        self.pins = [p for p, _ in mod.PINS]
        self.inputs = [p for p, d in mod.PINS if d == "INPUT" and p not in ("VTAIL", "VBIAS")]
        self.outputs = [p for p, d in mod.PINS if d == "OUTPUT"]
        self.levels = entry.get("levels", {})
        self.fixture = entry.get("fixture", "")
        self.bias = entry.get("bias", {})
        self.wide = name in WIDE
        self.cml_inputs = [p for p in self.inputs if p in self.levels]
        if self.cml_inputs and len(self.cml_inputs) != len(self.inputs):
            raise EvError(f"{name}: inputs {self.cml_inputs} have CML levels and the others "
                          f"none; one cell takes one kind of input")
        self.slews = SLEWS_CML if self.cml_inputs else SLEWS_CMOS
        self.loads = LOADS_WIDE if self.wide else LOADS
        # the complement of each true input, driven opposite to it
        self.pairs = {p: p + "_N" for p in self.inputs if p + "_N" in self.inputs}
        self.arcs = []
        # each output's arc, from one input, its sense by the inversion
        for out, func in mod.ARCS.items():
            m = re.fullmatch(r"(!?)(\w+)", func)
            if not m or m.group(2) not in self.inputs:
                raise EvError(f"{name}: arc {out} = {func} is not one input or its inverse")
            self.arcs.append((m.group(2), out, "negative_unate" if m.group(1) else
                              "positive_unate"))

    def output_kind(self, pin):
        """"cml" for an output with stated levels, else "cmos"."""
        return "cml" if pin in self.levels else "cmos"

    def input_kind(self):
        return "cml" if self.cml_inputs else "cmos"

    def driver_output(self, pin):
        """The output whose edge drives the input pin in a block: an x1 stage's Y drives a true
        CML input, its Y_N a complement, the kit's buffer's X a CMOS input."""
        if pin not in self.inputs:
            raise EvError(f"{self.name} has no input {pin}")
        if pin not in self.cml_inputs:
            return "X"
        return "Y_N" if pin.endswith("_N") else "Y"

    def input_levels(self, pin, corner):
        """(low, high) of an input at a corner, from its stated levels with the corner's vdd
        and params, or the rails."""
        lo, hi = self.levels.get(pin, ["0", "vdd"])
        vdd, params = corner["vdd"], corner.get("params")
        return evaluate(lo, vdd, params), evaluate(hi, vdd, params)

    def bias_levels(self, corner):
        """{bias pin: level in V, or None where the fixture leaves it open} at a corner."""
        return bias_levels(self.bias, corner)

    def driver(self):
        """The true input that each characterisation run toggles; its complement follows."""
        true = [p for p in self.inputs if not p.endswith("_N")]
        if len(true) != 1:
            raise EvError(f"{self.name}: the characteriser takes cells with one true input, not "
                          f"{true}")
        return true[0]

    def states(self):
        """The legal input states as (name, {pin: 0 or 1}), the driver low first."""
        d = self.driver()
        out = []
        for v in (0, 1):
            s = {d: v}
            if d in self.pairs:
                s[self.pairs[d]] = 1 - v
            out.append((" & ".join(p if s[p] else "!" + p for p in s).replace(" ", ""), s))
        return out


def bias_levels(bias, corner):
    """{pin: level in V, or None for "open"} of a [[cell]]'s bias table at a corner."""
    out = {}
    for pin, how in bias.items():
        if how == "open":
            out[pin] = None
        else:
            out[pin] = evaluate(how, corner["vdd"], corner.get("params"))
    return out


def logic_cells(root=ROOT):
    """{name: CellSpec} of every cell in the configuration that has logic."""
    cfg = _read(root, CONFIG)
    out = {}
    variants = library.variants()
    for entry in cfg.get("cell", []):
        name = entry["name"]
        if "bench" in entry or name not in variants:
            continue
        out[name] = CellSpec(name, entry, variants[name][0])
    return out


def benches_only(root=ROOT):
    """Cells of the configuration that have benches in place of logic."""
    return sorted(e["name"] for e in _read(root, CONFIG).get("cell", []) if "bench" in e)


class StaticSpec:
    """A cell with no logic, for its Liberty group: pins, their directions and levels for the
    capacitance of inputs; the leakage is its supply current at rest."""

    # Signal pins rest at VDD, where ev_term's resistors carry no current: in use their
    # current is the driver's tail current, which the driver's own leakage already counts
    # (ev_cml_drv_x1's fixture holds ev_term's resistance).
    SIGNAL_LEVEL = "vdd"

    def __init__(self, name, mod):
        self.name = name
        self.mod = mod
        self.pins = [p for p, _ in mod.PINS]
        self.directions = dict(mod.PINS)
        self.fixture = ""
        self.bias = {}
        self.loaded = [p for p, d in mod.PINS if d in ("INPUT", "INOUT")
                       and p not in ("VDD", "VSS")]

    def rest_level(self, pin, vdd):
        if pin in ("VTAIL", "VBIAS"):
            return 0.0
        return evaluate(self.SIGNAL_LEVEL, vdd)


def static_cells(root=ROOT):
    """{name: StaticSpec} of the cells that have benches in place of logic."""
    variants = library.variants()
    return {n: StaticSpec(n, variants[n][0]) for n in benches_only(root) if n in variants}
