"""Corner order"""

import argparse
import collections
import dataclasses
import re
import sys

from ..errors import EvError
from ..views.liberty import TIMING_TABLES, axis, liberty_groups, unit_scale

CORNERS = ("tt", "ss", "ff")
SLEW = "input_net_transition"
LOAD = "total_output_net_capacitance"
TIME_UNITS = {"ns": 1000.0, "ps": 1.0}
LOAD_UNITS = {"pf": 1000.0, "ff": 1.0}
DIGITS = 6
SHOWN = 5


@dataclasses.dataclass
class Table:
    slews: tuple    # ps
    loads: tuple    # fF
    values: dict    # (slew, load): ps


@dataclasses.dataclass
class Liberty:
    path: str
    cells: set
    tables: dict    # (cell, arc, table): Table


@dataclasses.dataclass
class Inversion:
    cell: str
    arc: str
    table: str
    slew: float
    load: float
    corner: str     # ss or ff
    values: dict    # corner: ps

    @property
    def difference(self):
        return self.values[self.corner] - self.values["tt"]

    @property
    def percent(self):
        tt = self.values["tt"]
        return self.difference / abs(tt) * 100 if tt else None

    def size(self):
        return abs(self.percent) if self.percent is not None else float("inf")

    def line(self):
        order = "faster" if self.corner == "ss" else "slower"
        by = (f"{abs(self.percent):.3g} %" if self.percent is not None
              else f"{abs(self.difference):g} ps")
        values = ", ".join(f"{corner} {self.values[corner]:g} ps" for corner in CORNERS)
        return (f"{self.cell} {self.arc} {self.table}, slew {self.slew:g} ps, "
                f"load {self.load:g} fF: {values}; {self.corner} {order} than tt by {by}")


def count(number, word, plural=None):
    return f"{number} {word if number == 1 else plural or word + 's'}"


def read_text(path):
    try:
        with open(path, errors="replace") as f:
            return f.read()
    except OSError as error:
        raise EvError(f"cannot read the Liberty file {path}: {error.strerror}") from None


def pins(groups):
    """Every pin group under a cell, at any depth."""
    for group in groups:
        if group[0] == "pin":
            yield group
        yield from pins(group[3])


def arc_name(pin, timing, where):
    related = timing.get("related_pin")
    if not related:
        raise EvError(f"{where}: a timing group of pin {pin} has no related_pin")
    name = f"{pin} from {related}"
    if timing.get("timing_type", "combinational") != "combinational":
        name += f" {timing['timing_type']}"
    if timing.get("when"):
        name += f" when {timing['when']}"
    return name


def numbers(text, scale, where):
    try:
        return axis(text, scale)
    except EvError as error:
        raise EvError(f"{where}: {error}") from None


def read_table(kind, template, attributes, templates, scales, where):
    """A timing table in ps, on its axes of slew in ps and load in fF."""
    where = f"{where} {kind}"
    index = {**templates.get(template, {}), **attributes}
    variables = [index.get(f"variable_{k}") for k in (1, 2)]
    if set(variables) != {SLEW, LOAD}:
        raise EvError(f"{where}: its variables are {variables[0]} and {variables[1]}, "
                      f"not {SLEW} and {LOAD}")
    if "index_1" not in index or "index_2" not in index:
        raise EvError(f"{where}: no index_1 or index_2 in the table or its template {template}")
    first, second = (numbers(index[f"index_{k}"], scales[variable], where)
                     for k, variable in zip((1, 2), variables))
    if "values" not in attributes:
        raise EvError(f"{where}: no values")
    rows = [numbers(row, scales[SLEW], where)
            for row in re.findall(r'"([^"]*)"', attributes["values"])]
    if len(rows) != len(first) or any(len(row) != len(second) for row in rows):
        raise EvError(f"{where}: values are not {len(first)} rows of {len(second)}")
    values = {}
    for row, a in zip(rows, first):
        for value, b in zip(row, second):
            slew, load = (a, b) if variables[0] == SLEW else (b, a)
            values[round(slew, DIGITS), round(load, DIGITS)] = round(value, DIGITS)
    slews, loads = (first, second) if variables[0] == SLEW else (second, first)
    return Table(tuple(round(v, DIGITS) for v in slews), tuple(round(v, DIGITS) for v in loads),
                 values)


def read_liberty(path):
    """The cells and timing tables of one Liberty file."""
    text = read_text(path)
    try:
        groups = liberty_groups(text)
    except EvError as error:
        raise EvError(f"{path}: {error}") from None
    libraries = [group for group in groups if group[0] == "library"]
    if len(libraries) != 1:
        raise EvError(f"{path} holds {len(libraries)} library groups, not one")
    _, _, header, children = libraries[0]
    for unit in ("time_unit", "capacitive_load_unit"):
        if unit not in header:
            raise EvError(f"{path} gives no {unit}")
    try:
        ps = unit_scale(header["time_unit"], TIME_UNITS)
        ff = unit_scale(header["capacitive_load_unit"], LOAD_UNITS)
    except EvError as error:
        raise EvError(f"{path}: {error}") from None
    scales = {SLEW: ps, LOAD: ff}
    templates = {name: body for kind, name, body, _ in children if kind == "lu_table_template"}

    cells, tables = set(), {}
    for _, cell, _, groups in (group for group in children if group[0] == "cell"):
        cells.add(cell)
        for _, pin, _, pin_groups in pins(groups):
            for _, _, timing, timing_groups in (g for g in pin_groups if g[0] == "timing"):
                arc = arc_name(pin, timing, f"{path}: {cell}")
                for kind, template, attributes, _ in timing_groups:
                    if kind not in TIMING_TABLES:
                        continue
                    key = (cell, arc, kind)
                    if key in tables:
                        raise EvError(f"{path}: {cell} {arc} has two {kind} tables: its timing "
                                      "groups cannot be told apart")
                    tables[key] = read_table(kind, template, attributes, templates, scales,
                                             f"{path}: {cell} {arc}")
    if not tables:
        raise EvError(f"{path} holds no timing table")
    return Liberty(path, cells, tables)


def missing(libraries, what, names):
    """The names of one kind that some corner lacks, as a problem."""
    problems = []
    every = set().union(*names.values())
    for corner in CORNERS:
        lacking = sorted(every - names[corner])
        if lacking:
            shown = "; ".join(" ".join(name) if isinstance(name, tuple) else name
                              for name in lacking[:SHOWN])
            more = f" and {len(lacking) - SHOWN} more" if len(lacking) > SHOWN else ""
            problems.append(f"{libraries[corner].path} ({corner}) lacks "
                            f"{count(len(lacking), what)} that another corner has: "
                            f"{shown}{more}")
    return problems


def compare(libraries):
    """The inversions of corner order in every entry of every timing table."""
    problems = missing(libraries, "cell", {c: libraries[c].cells for c in CORNERS})
    problems += missing(libraries, "timing table",
                        {c: set(libraries[c].tables) for c in CORNERS})
    if problems:
        raise EvError("\n".join(problems))
    for key in sorted(libraries["tt"].tables):
        tables = {corner: libraries[corner].tables[key] for corner in CORNERS}
        for corner in ("ss", "ff"):
            for quantity, unit in (("slews", "ps"), ("loads", "fF")):
                tt, other = getattr(tables["tt"], quantity), getattr(tables[corner], quantity)
                if tt != other:
                    raise EvError(
                        f"{' '.join(key)}: the {quantity[:-1]} axis differs between tt "
                        f"({', '.join(f'{v:g}' for v in tt)} {unit}, "
                        f"{libraries['tt'].path}) and {corner} "
                        f"({', '.join(f'{v:g}' for v in other)} {unit}, "
                        f"{libraries[corner].path}); the check compares the corners entry by "
                        "entry and needs the same axes")

    inversions = []
    for key in sorted(libraries["tt"].tables):
        tables = {corner: libraries[corner].tables[key] for corner in CORNERS}
        for slew, load in sorted(tables["tt"].values):
            values = {corner: tables[corner].values[slew, load] for corner in CORNERS}
            for corner, inverted in (("ss", values["ss"] < values["tt"]),
                                     ("ff", values["ff"] > values["tt"])):
                if inverted:
                    inversions.append(Inversion(*key, slew, load, corner, values))
    return inversions


def summary(inversions):
    lines = []
    counts = collections.Counter((i.cell, i.arc, i.table, i.corner) for i in inversions)
    by_table = collections.defaultdict(list)
    for (cell, arc, table, corner), number in counts.items():
        by_table[cell, arc, table].append(f"{number} {corner} "
                                          f"{'faster' if corner == 'ss' else 'slower'}")
    for cell in sorted({i.cell for i in inversions}):
        lines.append(f"{cell}: {count(sum(i.cell == cell for i in inversions), 'inversion')}")
        for key in sorted(k for k in by_table if k[0] == cell):
            lines.append(f"  {key[1]} {key[2]}: {', '.join(sorted(by_table[key]))}")
    for corner, order in (("ss", "ss faster than tt"), ("ff", "ff slower than tt")):
        found = sorted((i for i in inversions if i.corner == corner), key=Inversion.size,
                       reverse=True)
        lines.append(f"{count(len(found), 'entry', 'entries')} {order}")
        lines += [f"  largest: {i.line()}" for i in found[:3]]
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m evencurrent.check.corners",
        description="Corner order of the Liberty files: lists every entry of every cell_rise, "
                    "cell_fall, rise_transition and fall_transition table where ss is faster "
                    "than tt or ff slower than tt. Exits 1 on any such entry, 0 on none, and "
                    "2 on a file it cannot read or parse, on a cell, arc or table that one "
                    "corner lacks, or on axes that differ between the corners.")
    for corner in CORNERS:
        parser.add_argument(f"--{corner}", required=True, metavar="LIB",
                            help=f"the Liberty file of the {corner} corner, such as "
                                 f"build/views/lib/evencurrent_{corner}.lib")
    args = parser.parse_args(argv)
    try:
        libraries = {}
        for corner in CORNERS:
            path = getattr(args, corner)
            libraries[corner] = read_liberty(path)
            print(f"corners: {corner} {path}: {count(len(libraries[corner].cells), 'cell')}, "
                  f"{count(len(libraries[corner].tables), 'timing table')}")
        inversions = compare(libraries)
    except EvError as error:
        for line in str(error).splitlines():
            print(f"evencurrent.check.corners: error: {line}", file=sys.stderr)
        return 2
    tables = libraries["tt"].tables
    entries = sum(len(table.values) for table in tables.values())
    print(f"corners: {count(entries, 'entry', 'entries')} of {count(len(tables), 'table')} "
          "compared")
    for inversion in inversions:
        print(f"corners: {inversion.line()}")
    for line in summary(inversions):
        print(f"corners: {line}")
    if inversions:
        print(f"corners: {count(len(inversions), 'inversion')} of corner order")
        return 1
    print("corners: no inversion: ss is nowhere faster and ff nowhere slower than tt")
    return 0


if __name__ == "__main__":
    sys.exit(main())
