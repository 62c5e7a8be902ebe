"""Second look at the characterisation"""

import json
import math
import os
import re
import shutil
import subprocess

import pytest

from conftest import CASES, ROOT, ngspice
from evencurrent.char import benches, config, merge

LIB_TT = os.path.join(ROOT, "build", "views", "lib", "evencurrent_tt.lib")


def piece(cell, corner="tt"):
    path = merge.piece_path(ROOT, cell, corner)
    if not os.path.exists(path):
        pytest.fail(f"{path} is missing: run `make all` before this test")
    with open(path) as f:
        return json.load(f)


def arc(p, output):
    (a,) = [a for a in p["arcs"] if a["output"] == output]
    return a


def report_power(folder, activity):
    """OpenSTA's total power (W) of four ev_cml_inv_x1 in a chain at an input activity."""
    if shutil.which("sta") is None:
        pytest.fail("no `sta` (OpenSTA) on PATH")
    if not os.path.exists(LIB_TT):
        pytest.fail(f"{LIB_TT} is missing: run `make all` before this test")
    script = "\n".join([
        f"read_liberty {LIB_TT}", f"read_verilog {os.path.join(CASES, 'char', 'chain4.v')}",
        "link_design chain4", "create_clock -name clk -period 1",
        "set_input_delay 0 -clock clk [all_inputs]", "set_input_transition 0.047 [all_inputs]",
        "set_load 0.003 [all_outputs]", f"set_power_activity -input -activity {activity}",
        "report_power", "exit", ""])
    path = os.path.join(folder, f"power_{activity}.tcl")
    with open(path, "w") as f:
        f.write(script)
    p = subprocess.run(["sta", "-no_init", "-exit", path], capture_output=True, text=True)
    out = p.stdout + p.stderr
    m = re.search(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)", out, re.M)
    assert p.returncode == 0 and m, out
    assert "Warning" not in out, out
    internal, switching, leakage, total = (float(g) for g in m.groups())
    return internal, switching, total


def tail_current(tmp_path):
    """Second simulation: the supply current of the extracted ev_cml_inv_x1 at tt with VTAIL
    at the corner's vtail, steered one way."""
    net = os.path.join(ROOT, "build", "extracted", "ev_cml_inv_x1.spice")
    if not os.path.exists(net):
        pytest.fail(f"{net} is missing: run `make all` before this test")
    vtail = config.corners()["tt"]["params"]["vtail"]
    deck = "\n".join([
        "* tail current", ".lib cornerMOSlv.lib mos_tt", ".lib cornerRES.lib res_typ",
        ".temp 25", f".include {net}", "vdd VDD 0 1.2", f"vtail VTAIL 0 {vtail}", "va A 0 1.2",
        "van A_N 0 0.8", "rb VBIAS 0 1g", "x1 A A_N Y Y_N VTAIL VBIAS VDD 0 ev_cml_inv_x1",
        ".op", ".control", "run", "let i_tail = -i(vdd)", "print i_tail", ".endc", ".end", ""])
    fig, out = ngspice(deck, str(tmp_path))
    assert "i_tail" in fig, out
    return fig["i_tail"][0]


def test_report_power_of_a_cml_chain_is_its_tail_currents(tmp_path):
    """The Liberty's CML energies cancel the flow's C VDD^2 / 2 a toggle of each net: the
    total does not grow with activity and equals four tail currents times VDD."""
    i01, s01, t01 = report_power(str(tmp_path), 0.1)
    i10, s10, t10 = report_power(str(tmp_path), 1.0)
    print(f"\nreport_power, four ev_cml_inv_x1 at tt: activity 0.1 total {t01 * 1e6:.2f} uW "
          f"(internal {i01 * 1e6:.2f}, switching {s01 * 1e6:.2f}); activity 1.0 total "
          f"{t10 * 1e6:.2f} uW (internal {i10 * 1e6:.2f}, switching {s10 * 1e6:.2f})")
    assert s10 > 5 * s01 > 0 and i10 < 0
    assert abs(t10 - t01) / t01 < 0.02
    hand = 4 * tail_current(tmp_path) * 1.2
    assert t01 == pytest.approx(hand, rel=0.05)
    assert t10 == pytest.approx(hand, rel=0.05)


def test_cml_output_energy_is_half_a_full_rail_cv2():
    """Hand calculation: in a CML edge the rising output takes C swing from the supply and
    the falling one returns as much to the tail, so the supply gives nothing beyond leakage;
    the convention takes C VDD^2 off for the rising output, shared by the two outputs."""
    p = piece("ev_cml_inv_x1")
    c = p["loads"][3] * 1e-12
    hand = -c * p["vdd"] ** 2 / 2 * 1e12
    y = arc(p, "Y")
    for kind in ("rise_power", "fall_power"):
        assert y[kind][0][3] == pytest.approx(hand, rel=0.30), (kind, y[kind][0][3], hand)


def test_cmos_output_energy_grows_by_cv2_with_its_load():
    """Hand calculation: a CMOS output's rising edge takes C VDD^2 more from the supply for
    C more load; the Liberty's rise_power (which is less C VDD^2) is positive and the supply's
    energy, rise_power plus C VDD^2, grows by (C1 - C0) VDD^2 from the first load to the last."""
    p = piece("ev_cml2cmos_x1")
    vdd = p["vdd"]
    y = arc(p, "Y")
    c0, c1 = p["loads"][0] * 1e-12, p["loads"][3] * 1e-12
    e0 = y["rise_power"][0][0] * 1e-12 + c0 * vdd ** 2
    e1 = y["rise_power"][0][3] * 1e-12 + c1 * vdd ** 2
    assert y["rise_power"][0][0] > 0
    assert e1 - e0 == pytest.approx((c1 - c0) * vdd ** 2, rel=0.30)


def table_row(cell, corner="tt", extraction="magic"):
    path = os.path.join(ROOT, "build", "views", "tables", "measured.csv")
    if not os.path.exists(path):
        pytest.fail(f"{path} is missing: run `make all` before this test")
    import csv
    with open(path) as f:
        for r in csv.DictReader(f):
            if (r["cell"], r["corner"], r["extraction"]) == (cell, corner, extraction):
                return {k: (v if k in ("cell", "corner", "extraction") else float(v or "nan"))
                        for k, v in r.items()}
    pytest.fail(f"no row {cell} {corner} {extraction} in {path}")


def extracted_y_load():
    """Y's load resistance (ohm) from Magic's netlist of ev_cml_inv_x1, by the rppd model's
    hand constants."""
    from test_bench_second_look import r_segment, rppd_path
    path = os.path.join(ROOT, "build", "extracted", "ev_cml_inv_x1.spice")
    if not os.path.exists(path):
        pytest.fail(f"{path} is missing: run `make all` before this test")
    with open(path) as f:
        net = f.read()
    return sum(r_segment(w, l) for w, l in rppd_path(net, "VDD", "Y"))


def test_table_static_current_is_the_swing_over_the_extracted_load():
    r = extracted_y_load()
    row = table_row("ev_cml_inv_x1")
    assert row["i_static_ua"] * 1e-6 == pytest.approx(row["swing_y_v"] / r, rel=0.10)


def table_node(folder):
    """The whole node's parts on Y and Y_N (fF) of ev_cml_inv_x1 as the measured table runs
    it at tt: the characteriser's own header, netlists and fixture, the inputs swinging
    between the cell's levels, the outputs by the table's DC swing, and one x1 input (the
    table's fan-out) as the load; and that swing (V)."""
    from evencurrent.char.__main__ import netlists_of
    from evencurrent.errors import EvError
    from test_bench_second_look import node_parts
    spec = config.logic_cells()["ev_cml_inv_x1"]
    corner = config.corners()["tt"]
    try:
        netlists = netlists_of(spec, ROOT)
    except EvError as e:
        pytest.fail(str(e))
    with open(netlists[0]) as f:
        net = f.read()
    pdk = os.environ["PDK_ROOT"]
    prelude = [*benches.circuit(spec, corner, netlists, pdk),
               *benches.fixture_lines(spec, corner)]
    row = table_row("ev_cml_inv_x1")
    swing = (row["swing_y_v"] + row["swing_y_n_v"]) / 2
    if not 0.1 < swing < 1.0:
        pytest.fail(f"the table's swing of ev_cml_inv_x1 at tt is {swing} V")
    lo, hi = spec.input_levels("A", corner)
    parts = node_parts(net, prelude, benches.header(corner, pdk), corner["vdd"], swing, hi - lo,
                       folder)
    return parts, swing


# The inputs' charge through the wiring and the pair's gate, a tenth of the node, counts as a
# Miller charge, but in the periodic state it may only kick the node at the input's edges.
TOGGLE_REL = 0.15


def test_table_toggle_rate_is_one_rc_node(tmp_path):
    """Hand estimate: a one-pole node driven by a square wave of period T settles into a
    periodic state in which each half period takes it from -a towards +S/2, S its DC swing,
    and ends at +a: S/2 - (S/2 + a) exp(-T / 2RC) = a, so it swings 2a = S tanh(T / 4RC).
    It keeps 90% of S down to T = 4 atanh(0.9) R C = 5.89 R C, so the toggle rate is
    1 / (5.89 R C). R is the extracted load, C the whole node of the output with more of it,
    since the table's rate is the one at which every output keeps 90%."""
    from test_bench_second_look import describe
    r = extracted_y_load()
    parts, swing = table_node(str(tmp_path))
    c = max(sum(p.values()) for p in parts.values())
    hand = 1 / (4 * math.atanh(0.9) * r * c * 1e-15) / 1e9
    toggle = table_row("ev_cml_inv_x1")["toggle_ghz"]
    print(f"\ntoggle rate {toggle:.3f} GHz, hand estimate {hand:.3f} GHz (R {r:.0f} ohm, "
          f"C {c:.2f} fF, swing {swing:.4f} V)\n" + describe(parts))
    assert toggle == pytest.approx(hand, rel=TOGGLE_REL)

    # refuse a factor of 2
    assert toggle != pytest.approx(2 * hand, rel=TOGGLE_REL)
    assert toggle != pytest.approx(hand / 2, rel=TOGGLE_REL)
