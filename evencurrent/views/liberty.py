"""Liberty writer and reader"""

import re

from .. import template
from ..errors import EvError


def _n(v):
    return f"{v if v != 0 else 0.0:.6g}"


def _index(values):
    return '"' + ", ".join(_n(v) for v in values) + '"'


def _table(kind, template_name, slews, loads, rows, indent):
    pad = " " * indent
    lines = [f"{pad}{kind} ({template_name}) {{",
             f"{pad}  index_1 ({_index(slews)});", f"{pad}  index_2 ({_index(loads)});",
             f"{pad}  values ( \\"]
    body = [f'{pad}    "{", ".join(_n(v) for v in row)}"' for row in rows]
    lines.append(", \\\n".join(body) + " \\")
    lines += [f"{pad}  );", f"{pad}}}"]
    return lines


def templates(axes):
    """Table templates, one delay and one power template for each (slews, loads) pair."""
    out = []
    names = {}
    for k, (slews, loads) in enumerate(sorted(set(axes))):
        names[(slews, loads)] = (f"ev_delay_{k}", f"ev_power_{k}")
        out += [f"  lu_table_template (ev_delay_{k}) {{",
                "    variable_1 : input_net_transition;",
                "    variable_2 : total_output_net_capacitance;",
                f"    index_1 ({_index(slews)});", f"    index_2 ({_index(loads)});", "  }",
                f"  power_lut_template (ev_power_{k}) {{",
                "    variable_1 : input_transition_time;",
                "    variable_2 : total_output_net_capacitance;",
                f"    index_1 ({_index(slews)});", f"    index_2 ({_index(loads)});", "  }"]
    return out, names


def _level(v):
    return f"{v:.3f}" if abs(v - round(v, 3)) < 1e-9 else _n(v)


def header(name, corner):
    """The library's header as the kit writes it: units, thresholds, the corner's
    conditions, with its bias levels and CML input swing in the comment."""
    v, t = corner["vdd"], corner["temp"]
    params = corner.get("params") or {}
    missing = [k for k in ("vtail", "vbias", "swing") if type(params.get(k)) not in (int, float)]
    if missing:
        raise EvError(f"corner {corner.get('name')} gives no number for {', '.join(missing)} in "
                      f"its params, which the Liberty header states")
    vtail, vbias, swing = (_level(params[k]) for k in ("vtail", "vbias", "swing"))
    return [
        f"library ({name}) {{",
        '  comment : "evencurrent current-mode cells, characterised by python -m '
        'evencurrent.char on the netlists of signoff extract, with VTAIL at '
        f'{vtail} V, VBIAS at {vbias} V and CML inputs that swing {swing} V single-ended";',
        "  delay_model : table_lookup;", "  capacitive_load_unit (1,pf);",
        '  current_unit : "1uA";', '  leakage_power_unit : "1pW";',
        '  pulling_resistance_unit : "1kohm";', '  time_unit : "1ns";', '  voltage_unit : "1V";',
        "  default_cell_leakage_power : 0;", "  default_fanout_load : 1;",
        "  default_inout_pin_cap : 0.006;", "  default_input_pin_cap : 0.006;",
        "  default_leakage_power_density : 0;", "  default_output_pin_cap : 0;",
        "  input_threshold_pct_fall : 50;", "  input_threshold_pct_rise : 50;",
        "  output_threshold_pct_fall : 50;", "  output_threshold_pct_rise : 50;",
        "  slew_derate_from_library : 1;",
        "  slew_lower_threshold_pct_fall : 20;", "  slew_lower_threshold_pct_rise : 20;",
        "  slew_upper_threshold_pct_fall : 80;", "  slew_upper_threshold_pct_rise : 80;",
        "  nom_process : 1;", f"  nom_temperature : {_n(t)};", f"  nom_voltage : {_n(v)};",
        f"  operating_conditions ({name}) {{", "    process : 1;",
        f"    temperature : {_n(t)};", f"    voltage : {_n(v)};", "  }",
        f"  default_operating_conditions : {name};",
    ]


def driver_waveforms(edges, names, slews):
    """A template and a normalized_driver_waveform group for each of names ({name: (output,
    edge)}), from the driver edges' piece: at each of the two slews (ns) the times at which
    the edge reaches each normalised voltage, the waveform's times scaled to the slew."""
    levels = edges["levels"]
    out = ["  lu_table_template (ev_driver_waveform) {",
           "    variable_1 : input_net_transition;", "    variable_2 : normalized_voltage;",
           f"    index_1 ({_index(slews)});", f"    index_2 ({_index(levels)});", "  }"]
    for name in sorted(names):
        output, edge = names[name]
        times = edges["shapes"][output][edge]["times"]
        out += ["  normalized_driver_waveform (ev_driver_waveform) {",
                f'    driver_waveform_name : "{name}";', f"    index_1 ({_index(slews)});",
                f"    index_2 ({_index(levels)});", "    values ( \\"]
        rows = [f'      "{", ".join(_n(s * f) for f in times)}"' for s in slews]
        out.append(", \\\n".join(rows) + " \\")
        out += ["    );", "  }"]
    return out


def cell(piece, area, functions, names):
    """One cell group from its characterisation piece (seconds, farads and watts turned into
    ns, pF and pW; energies are in pJ already)."""
    slews, loads = tuple(piece["slews"]), tuple(piece["loads"])
    delay_t, power_t = names[(slews, loads)]
    leak = piece["leakage"]
    out = [f"  cell ({piece['cell']}) {{", f"    area : {_n(area)};",
           f"    cell_leakage_power : {_n(sum(leak.values()) / len(leak) * 1e12)};"]
    for state in sorted(leak):
        out += ["    leakage_power () {", f"      value : {_n(leak[state] * 1e12)};",
                f'      when : "{state}";', "    }"]
    for pin in sorted(piece["caps"]):
        rise, fall = piece["caps"][pin]
        waveform = piece.get("waveforms", {}).get(pin)
        out += [f"    pin ({pin}) {{", '      direction : "input";',
                *([f'      driver_waveform_rise : "{waveform["rise"]}";',
                   f'      driver_waveform_fall : "{waveform["fall"]}";'] if waveform else []),
                f"      capacitance : {_n((rise + fall) / 2 * 1e12)};",
                f"      rise_capacitance : {_n(rise * 1e12)};",
                f"      fall_capacitance : {_n(fall * 1e12)};",
                f"      max_transition : {_n(slews[-1])};", "    }"]
    for pin in sorted(piece["bias_caps"]):
        out += [f"    pin ({pin}) {{", '      direction : "input";',
                f"      capacitance : {_n(piece['bias_caps'][pin] * 1e12)};", "    }"]
    for o in sorted({a["output"] for a in piece["arcs"]}):
        out += [f"    pin ({o}) {{", '      direction : "output";',
                f'      function : "{functions[o]}";', f"      max_capacitance : {_n(loads[-1])};"]
        for a in [a for a in piece["arcs"] if a["output"] == o]:
            out += ["      timing () {", f'        related_pin : "{a["related"]}";',
                    f"        timing_sense : {a['sense']};", "        timing_type : combinational;"]
            for kind in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
                out += _table(kind, delay_t, slews, loads, a[kind], 8)
            out += ["      }", "      internal_power () {",
                    f'        related_pin : "{a["related"]}";']
            for kind in ("rise_power", "fall_power"):
                out += _table(kind, power_t, slews, loads, a[kind], 8)
            out += ["      }"]
        out.append("    }")
    out.append("  }")
    return out


def static_cell(piece, area, directions):
    """A cell with no logic: area, leakage at rest, pins with their directions and the
    capacitance of inputs and inouts."""
    out = [f"  cell ({piece['cell']}) {{", f"    area : {_n(area)};",
           f"    cell_leakage_power : {_n(piece['leakage'] * 1e12)};"]
    for pin, d in directions.items():
        if pin in ("VDD", "VSS"):
            continue
        out += [f"    pin ({pin}) {{", f'      direction : "{d.lower()}";']
        if pin in piece["caps"]:
            out.append(f"      capacitance : {_n(piece['caps'][pin] * 1e12)};")
        out.append("    }")
    out.append("  }")
    return out


def library(name, corner, pieces, areas, functions, command, directions=None, edges=None,
            waveform_names=None):
    """The whole Liberty text of one corner; pieces: {cell: piece}; areas: {cell: um2};
    functions: {cell: {output: Liberty function}}; directions: {cell: {pin: direction}} of
    the cells with no logic; edges: the driver edges' piece of the corner, and
    waveform_names: {Liberty name: (output, edge)} of the waveforms the pieces' pins name."""
    axes = [(tuple(p["slews"]), tuple(p["loads"])) for p in pieces.values()
            if not p.get("static")]
    tmpl, names = templates(axes)
    lines = [f"/* generated by `{command}`; do not edit */", *header(name, corner), *tmpl]
    if waveform_names:
        slews = (min(a[0][0] for a in axes), max(a[0][-1] for a in axes))
        lines += driver_waveforms(edges, waveform_names, slews)
    for c in sorted(pieces):
        if pieces[c].get("static"):
            lines += static_cell(pieces[c], areas[c], directions[c])
        else:
            lines += cell(pieces[c], areas[c], functions[c], names)
    lines.append("}")
    return "\n".join(lines) + "\n"


def area(width):
    return round(width * template.CELL_HEIGHT, 4)


# ---- reading Liberty

LIBERTY_TOKEN = re.compile(r'\s*(?:(\w+)\s*\(([^)]*)\)\s*([{;])'
                           r'|(\w+)\s*:\s*("[^"]*"|[^;]*?)\s*;|(\}))', re.S)
TIMING_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def liberty_groups(text):
    """The group tree of a Liberty text, as (kind, name, attributes, children)."""
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S).replace("\\\n", " ")
    root = ("", "", {}, [])
    stack = [root]
    position = 0
    while text[position:].strip():
        found = LIBERTY_TOKEN.match(text, position)
        if not found:
            line = text.count("\n", 0, position) + 1
            raise EvError(f"Liberty not understood at line {line}")
        kind, args, end, key, value, close = found.groups()
        if close and len(stack) == 1:
            raise EvError("Liberty has one } too many")
        if close:
            stack.pop()
        elif end == "{":
            group = (kind, args.strip().strip('"'), {}, [])
            stack[-1][3].append(group)
            stack.append(group)
        elif kind:
            stack[-1][2][kind] = args.strip()
        else:
            stack[-1][2][key] = value.strip().strip('"')
        position = found.end()
    if len(stack) != 1:
        raise EvError("Liberty is cut off")
    return root[3]


def unit_scale(text, units):
    """The factor from a Liberty unit ("1ns", "1,pf") to ps or fF."""
    found = re.fullmatch(r"\s*([\d.]+)\s*,?\s*([a-z]+)\s*", text.lower())
    if not found or found[2] not in units:
        raise EvError(f"Liberty unit {text!r} is not one of {sorted(units)}")
    return float(found[1]) * units[found[2]]


def axis(text, scale):
    try:
        return [float(value) * scale for value in re.split(r"[\s,\"]+", text) if value]
    except ValueError:
        raise EvError(f"Liberty axis {text!r} is not numbers") from None
