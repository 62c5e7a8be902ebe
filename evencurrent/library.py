"""Library: the evencurrent cells by family and by fixed variant, and their views.

    lib = evencurrent.Library()
    c = lib.cell('ev_cml_inv', tail_nf=2, load='rppd')   # one parametric cell
    c.cell          # a klayout.db Cell, drawn
    c.schematic     # SPICE subcircuit text
    c.lef, c.verilog
    c.write('out')  # GDS, SPICE, LEF and Verilog files into a folder

Library() also registers an "evencurrent" PCell library with klayout.db, so that a KLayout
layout can place the families as PCells.
"""

import os

import klayout.db as db

from . import kit, template
from .cells import cml_inv, term
from .errors import EvError

FAMILIES = {m.FAMILY: m for m in (cml_inv, term)}

# batches of `make cells`: one GDS each (architecture, section 5)
BATCHES = {
    "central": ["ev_cml_inv_x1", "ev_cml_drv_x1", "ev_term"],
}


def variants():
    """Every fixed variant: name -> (family module, parameters)."""
    out = {}
    for mod in FAMILIES.values():
        for name, over in mod.VARIANTS.items():
            p = dict(mod.DEFAULTS)
            p.update(over)
            out[name] = (mod, p)
    return out


def _number(default, v):
    """v as the type of default (an int parameter takes only whole numbers), or None."""
    try:
        if isinstance(default, int):
            f = float(v)
            return int(f) if f == int(f) else None
        return float(v)
    except (TypeError, ValueError, OverflowError):
        return None


def resolve(name, **params):
    """The family module and full parameters for a family or variant name and overrides."""
    var = variants()
    if name in FAMILIES:
        mod = FAMILIES[name]
        p = dict(mod.DEFAULTS)
    elif name in var:
        mod, p = var[name]
        p = dict(p)
    else:
        raise EvError(f"unknown cell {name!r}; families: {', '.join(sorted(FAMILIES))}; "
                      f"variants: {', '.join(sorted(var))}")
    for k, v in params.items():
        if k in getattr(mod, "CHOICES", {}):
            if v not in mod.CHOICES[k]:
                raise EvError(f"{mod.FAMILY}: {k}={v!r} is not one of {', '.join(mod.CHOICES[k])}")
            p[k] = v
            continue
        if k not in mod.PARAMS:
            valid = sorted(list(mod.PARAMS) + list(getattr(mod, "CHOICES", {})))
            raise EvError(f"{mod.FAMILY}: unknown parameter {k!r}; valid: {', '.join(valid)}")
        default, lo, hi, meaning = mod.PARAMS[k]
        val = _number(default, v)
        if val is None:
            raise EvError(f"{mod.FAMILY}: {k}={v!r} is not a {type(default).__name__} ({meaning})")
        if not lo <= val <= hi:
            raise EvError(f"{mod.FAMILY}: {k}={val} is out of range {lo} to {hi} ({meaning})")
        p[k] = val
    mod.check(p)
    return mod, p


def variant_name(mod, p):
    """The fixed variant's name if p is one, else a name that spells the differences."""
    for name, (m, vp) in variants().items():
        if m is mod and vp == p:
            return name
    diff = [f"{k}{str(p[k]).replace('.', 'p')}" for k in sorted(p) if p[k] != mod.DEFAULTS[k]]
    return "_".join([mod.FAMILY] + diff) if diff else mod.FAMILY


class Cell:
    """One drawn cell with its views."""

    def __init__(self, layout, name, mod, p):
        self.name = name
        self.family = mod
        self.params = p
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.width = mod.layout(self.cell, p)
        self.schematic = mod.schematic(p, name)

    @property
    def lef(self):
        from .views import lef
        return lef.macro(self)

    @property
    def verilog(self):
        from .views import verilog
        return verilog.module(self)

    def write(self, folder):
        from .views import lef, verilog
        os.makedirs(folder, exist_ok=True)
        out = db.Layout()
        out.dbu = template.DBU
        top = out.create_cell(self.name)
        top.copy_tree(self.cell)
        static_subcells(out, [top])
        write_gds(out, os.path.join(folder, self.name + ".gds"))
        write_text(os.path.join(folder, self.name + ".spice"), self.schematic)
        write_text(os.path.join(folder, self.name + ".lef"),
                   lef.HEADER + lef.site() + lef.macro(self) + "END LIBRARY\n")
        write_text(os.path.join(folder, self.name + ".v"), verilog.module(self))


def write_atomic(path, writer):
    """Write through a temporary file and rename, so nothing is left half-written."""
    head, ext = os.path.splitext(path)
    tmp = f"{head}.tmp{os.getpid()}{ext}"
    try:
        writer(tmp)
        os.replace(tmp, path)
    finally:
        if os.path.exists(tmp):
            os.remove(tmp)


def write_gds(layout, path):
    """GDS without a timestamp, so that the same drawing gives the same bytes."""
    opt = db.SaveLayoutOptions()
    opt.format = "GDS2"
    opt.gds2_write_timestamps = False
    write_atomic(path, lambda f: layout.write(f, opt))


def write_text(path, text):
    def w(tmp):
        with open(tmp, "w") as f:
            f.write(text)
    write_atomic(path, w)


def static_subcells(layout, tops):
    """Turn every PCell variant under each top cell into a static cell named under that top
    cell's own prefix (TOP__nmos_0 ...), so that GDS files merge without two different sub-cells
    sharing a name."""
    for top in tops:
        count = {}
        done = {}
        for inst in list(top.each_inst()):
            ci = inst.cell_index
            if ci not in done:
                static = layout.convert_cell_to_static(ci) if layout.cell(ci).is_proxy() else ci
                base = layout.cell(ci).basic_name().split("$")[0] if layout.cell(ci).is_proxy() \
                    else layout.cell(ci).name
                n = count.get(base, 0)
                count[base] = n + 1
                layout.rename_cell(static, f"{top.name}__{base}_{n}")
                done[ci] = static
            inst.cell_index = done[ci]
    # drop what no top cell uses any more
    used = set()
    for top in tops:
        used.add(top.cell_index())
        used.update(top.called_cells())
    for c in list(layout.each_cell()):
        if c.cell_index() not in used:
            layout.delete_cell(c.cell_index())


class Library:
    """The evencurrent cells; registers the "evencurrent" PCell library on first use."""

    def __init__(self, kit_name=kit.KIT):
        kit.check_kit(kit_name)
        kit.load_pcells()
        self.layout = db.Layout()
        self.layout.dbu = template.DBU
        self.layout.technology_name = "sg13g2"
        from . import pcells
        pcells.register()

    def cell(self, name, **params):
        mod, p = resolve(name, **params)
        return Cell(self.layout, variant_name(mod, p), mod, p)

    def batch(self, batch):
        if batch not in BATCHES:
            raise EvError(f"unknown batch {batch!r}; batches: {', '.join(BATCHES)}")
        return [self.cell(n) for n in BATCHES[batch]]


def write_batch(batch, path):
    """Build every cell of a batch in one layout and write one GDS file."""
    lib = Library()
    cells = lib.batch(batch)
    out = db.Layout()
    out.dbu = template.DBU
    tops = []
    for c in cells:
        t = out.create_cell(c.name)
        t.copy_tree(c.cell)
        tops.append(t)
    static_subcells(out, tops)
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    write_gds(out, path)
    return [c.name for c in cells]
