"""Corner order of the Liberty files"""

import os
import re

import pytest

from conftest import ROOT, run_module

BUILT = os.path.join(ROOT, "build", "views", "lib")
CORNERS = ("tt", "ss", "ff")
SLEWS = (16.0, 500.0)
LOADS = (1.0, 10.0)
TT = {"cell_rise": [[20.0, 30.0], [25.0, 35.0]],
      "rise_transition": [[10.0, 18.0], [12.0, 20.0]],
      "cell_fall": [[22.0, 32.0], [27.0, 37.0]],
      "fall_transition": [[11.0, 19.0], [13.0, 21.0]]}
FACTORS = {"tt": 1.0, "ss": 1.25, "ff": 0.75}
TIME_SCALES = {"1ns": 1000.0, "1ps": 1.0}
LOAD_SCALES = {"1,pf": 1000.0, "1,ff": 1.0}
LINE = re.compile(r"corners: (\S+) (\S+ from \S+) (cell_rise|cell_fall|rise_transition|"
                  r"fall_transition), slew (\S+) ps, load (\S+) fF: tt (\S+) ps, ss (\S+) ps, "
                  r"ff (\S+) ps; (ss faster|ff slower) than tt by (\S+) %")

# ---- synthetic Liberty

HEADER = """/* corner order case */
library (case_{corner}) {{
  delay_model : table_lookup;
  capacitive_load_unit ({load_unit});
  time_unit : "{time_unit}";
  voltage_unit : "1V";
  lu_table_template (delay) {{
    variable_1 : {variables[0]};
    variable_2 : {variables[1]};
    index_1 ("{indexes[0]}");
    index_2 ("{indexes[1]}");
  }}
  lu_table_template (driver) {{
    variable_1 : input_net_transition;
    variable_2 : normalized_voltage;
    index_1 ("0.016, 0.5");
    index_2 ("0, 0.5, 1");
  }}
  normalized_driver_waveform (driver) {{
    driver_waveform_name : "ramp";
    index_1 ("0.016, 0.5");
    index_2 ("0, 0.5, 1");
    values ("0, 0.008, 0.016", \\
            "0, 0.25, 0.5");
  }}
"""

CELL = """  cell ({cell}) {{
    area : 10;
    pin (A) {{
      direction : "input";
      capacitance : 0.002;
      driver_waveform_rise : "ramp";
      driver_waveform_fall : "ramp";
    }}
    pin (Y) {{
      direction : "output";
      function : "A";
      timing () {{
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
{tables}
      }}
    }}
  }}
"""


def number(value, scale):
    return f"{value / scale:.10g}"


def liberty(corner, tables=None, cells=("ev_small",), time_unit="1ns", load_unit="1,pf",
            slews=SLEWS, loads=LOADS, load_first=False):
    """A Liberty text of the given cells, each with the tables {kind: rows of a slew in ps}
    at the given slew axis in ps and load axis in fF; load_first makes load the template's
    variable_1."""
    time, load = TIME_SCALES[time_unit], LOAD_SCALES[load_unit]
    if tables is None:
        tables = corner_tables(corner)
    variables = ["input_net_transition", "total_output_net_capacitance"]
    indexes = [", ".join(number(v, time) for v in slews), ", ".join(number(v, load)
                                                                    for v in loads)]
    if load_first:
        variables.reverse()
        indexes.reverse()
        tables = {kind: [list(column) for column in zip(*rows)] for kind, rows in tables.items()}
    text = HEADER.format(corner=corner, time_unit=time_unit, load_unit=load_unit,
                         variables=variables, indexes=indexes)
    body = []
    for kind, rows in tables.items():
        values = ", \\\n".join('          "' + ", ".join(number(v, time) for v in row) + '"'
                               for row in rows)
        body += [f"        {kind} (delay) {{", f"          values ( \\\n{values} \\",
                 "          );", "        }"]
    for cell in cells:
        text += CELL.format(cell=cell, tables="\n".join(body))
    return text + "}\n"


def corner_tables(corner):
    return {kind: [[v * FACTORS[corner] for v in row] for row in rows] for kind, rows in TT.items()}


def changed(corner, kind, row, column, value):
    """The corner's tables with one entry set to value in ps."""
    tables = corner_tables(corner)
    tables[kind][row][column] = value
    return tables


def check(tmp_path, texts, order=CORNERS):
    """Runs the check on the three texts {corner: text}, each written to its own file; order
    names which file goes to --tt, --ss and --ff."""
    paths = {}
    for corner in CORNERS:
        paths[corner] = tmp_path / f"case_{corner}.lib"
        if texts[corner] is not None:
            paths[corner].write_text(texts[corner])
    args = [arg for flag, corner in zip(CORNERS, order) for arg in (f"--{flag}",
                                                                    str(paths[corner]))]
    status, output = run_module(["evencurrent.check.corners", *args])
    print(output)
    return status, output


def listed(output):
    """The listed inversions: (cell, arc, table, slew, load, {corner: ps}, kind, percent)."""
    out = []
    for line in output.splitlines():
        if line.startswith("corners: ") and " than tt by " in line and "largest:" not in line:
            found = LINE.fullmatch(line)
            assert found, f"inversion line not understood: {line!r}"
            cell, arc, table, slew, load, tt, ss, ff, kind, percent = found.groups()
            out.append((cell, arc, table, float(slew), float(load),
                        {"tt": float(tt), "ss": float(ss), "ff": float(ff)}, kind,
                        float(percent)))
    return out


def texts(**corners):
    out = {corner: liberty(corner) for corner in CORNERS}
    out.update(corners)
    return out


# ---- inversions

@pytest.mark.parametrize("corner, kind, row, column, value, claim", [
    ("ss", "cell_fall", 1, 1, 36.0, "ss faster"),
    ("ff", "rise_transition", 0, 0, 12.0, "ff slower"),
])
def test_one_inversion_is_found_and_named(tmp_path, corner, kind, row, column, value, claim):
    status, output = check(tmp_path, texts(**{corner: liberty(
        corner, changed(corner, kind, row, column, value))}))
    assert status == 1
    values = {c: TT[kind][row][column] * FACTORS[c] for c in CORNERS}
    values[corner] = value
    percent = abs(value - values["tt"]) / values["tt"] * 100
    [(cell, arc, table, slew, load, found, found_claim, found_percent)] = listed(output)
    assert (cell, arc, table, slew, load) == ("ev_small", "Y from A", kind, SLEWS[row],
                                              LOADS[column])
    assert found == values
    assert found_claim == claim
    assert found_percent == float(f"{percent:.3g}")
    assert "corners: 1 inversion of corner order" in output


def test_load_as_first_variable(tmp_path):
    tables = changed("ss", "cell_fall", 0, 1, 31.0)
    status, output = check(tmp_path, {corner: liberty(
        corner, tables if corner == "ss" else None, load_first=True) for corner in CORNERS})
    assert status == 1
    [(_, _, table, slew, load, values, claim, _)] = listed(output)
    assert (table, slew, load, claim) == ("cell_fall", 16.0, 10.0, "ss faster")
    assert values == {"tt": 32.0, "ss": 31.0, "ff": 24.0}


def test_ordered_corners_pass(tmp_path):
    status, output = check(tmp_path, texts())
    assert status == 0
    assert listed(output) == []
    assert "corners: 16 entries of 4 tables compared" in output
    assert "corners: no inversion" in output


def test_exchanged_corners_invert_every_entry(tmp_path):
    status, output = check(tmp_path, texts(), order=("tt", "ff", "ss"))
    assert status == 1
    found = listed(output)
    assert len(found) == 32
    assert {(table, slew, load, claim) for _, _, table, slew, load, _, claim, _ in found} == {
        (table, slew, load, claim) for table in TT for slew in SLEWS for load in LOADS
        for claim in ("ss faster", "ff slower")}
    assert "corners: 32 inversions of corner order" in output


@pytest.mark.parametrize("corner, step, inverted", [
    ("ss", -0.1, True), ("ss", 0.0, False), ("ff", 0.1, True), ("ff", 0.0, False)])
def test_a_tenth_of_a_picosecond_past_tt(tmp_path, corner, step, inverted):
    status, output = check(tmp_path, texts(**{corner: liberty(
        corner, changed(corner, "cell_rise", 0, 1, TT["cell_rise"][0][1] + step))}))
    assert status == (1 if inverted else 0)
    found = listed(output)
    assert len(found) == (1 if inverted else 0)
    if inverted:
        assert found[0][5][corner] == TT["cell_rise"][0][1] + step
        assert found[0][5]["tt"] == TT["cell_rise"][0][1]


def test_units_come_from_each_header(tmp_path):
    status, output = check(tmp_path, texts(tt=liberty("tt", time_unit="1ps",
                                                      load_unit="1,ff")))
    assert status == 0
    assert listed(output) == []


# ---- bad input

def without_table(text, kind):
    start = text.index(f"        {kind} (delay)")
    return text[:start] + text[text.index("        }\n", start) + len("        }\n"):]


@pytest.mark.parametrize("corners, message", [
    ({"ss": None}, r"cannot read the Liberty file \S+case_ss\.lib"),
    ({"ff": liberty("ff")[:liberty("ff").index("cell_fall")]}, r"case_ff\.lib: Liberty is cut off"),
    ({"ss": liberty("ss").replace("area : 10;", "area 10;")},
     r"case_ss\.lib: Liberty not understood at line \d+"),
    ({"tt": liberty("tt").replace('"0.025, 0.035"', '"0.025"')},
     r"case_tt\.lib: ev_small Y from A cell_rise: values are not 2 rows of 2"),
    ({"tt": liberty("tt").replace('"0.025, 0.035"', '"0.025, 0.O35"')},
     r"case_tt\.lib: ev_small Y from A cell_rise: Liberty axis .* is not numbers"),
    ({"ff": liberty("ff").replace('  time_unit : "1ns";\n', "")},
     r"case_ff\.lib gives no time_unit"),
    ({"ff": ""}, r"case_ff\.lib holds 0 library groups, not one"),
    ({"ss": without_table(liberty("ss"), "fall_transition")},
     r"case_ss\.lib \(ss\) lacks 1 timing table that another corner has: "
     r"ev_small Y from A fall_transition"),
    ({"tt": liberty("tt", cells=("ev_small", "ev_other"))},
     r"case_ss\.lib \(ss\) lacks 1 cell that another corner has: ev_other"),
    ({"ff": liberty("ff", slews=(16.0, 400.0))},
     r"ev_small Y from A cell_fall: the slew axis differs between tt \(16, 500 ps, \S+case_tt"
     r"\.lib\) and ff \(16, 400 ps, \S+case_ff\.lib\)"),
    ({"ss": liberty("ss", loads=(1.0, 20.0))},
     r"ev_small Y from A cell_fall: the load axis differs between tt \(1, 10 fF, \S+case_tt"
     r"\.lib\) and ss \(1, 20 fF, \S+case_ss\.lib\)"),
], ids=["missing", "cut_off", "garbled_line", "short_row", "not_a_number", "no_time_unit",
        "empty", "table_missing", "cell_missing", "slew_axis", "load_axis"])
def test_bad_input_exits_2(tmp_path, corners, message):
    status, output = check(tmp_path, texts(**corners))
    assert status == 2
    assert re.search(r"evencurrent\.check\.corners: error: .*" + message, output), output
    assert listed(output) == []


# ---- the built Liberty

def test_built_liberty():
    paths = {corner: os.path.join(BUILT, f"evencurrent_{corner}.lib") for corner in CORNERS}
    for path in paths.values():
        if not os.path.exists(path):
            pytest.fail(f"{path} is missing: run `make char` before this test")
    status, output = run_module(["evencurrent.check.corners",
                                 *(arg for corner in CORNERS
                                   for arg in (f"--{corner}", paths[corner]))])
    print(output)
    assert status in (0, 1), output
    found = listed(output)
    assert status == (1 if found else 0)
    if found:
        assert f"corners: {len(found)} inversion{'s' if len(found) > 1 else ''} of corner " \
               "order" in output
    for cell, arc, table, slew, load, values, claim, _ in found:
        assert values["ss"] < values["tt"] if claim == "ss faster" else \
            values["ff"] > values["tt"]
