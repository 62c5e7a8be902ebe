"""A second look at each figure the benches report (signoff runs the decks but does not
measure their figures another way): the schematic-level cells at tt, each figure against a
hand calculation or a second simulation, tight enough to catch a factor of 2 or a swapped edge."""

import os

import pytest

from conftest import ROOT, ngspice

TT = "\n".join([".lib cornerMOSlv.lib mos_tt", ".lib cornerRES.lib res_typ", ".temp 25",
                ".param vdd=1.2", ""])


def deck(lib, bench, extra=""):
    with open(os.path.join(ROOT, "benches", bench)) as f:
        text = f.read()
    title, rest = text.split("\n", 1)
    cells = "".join(lib.cell(n).schematic for n in ("ev_cml_inv_x1", "ev_cml_drv_x1", "ev_term"))
    return title + "\n" + TT + cells + extra + rest


@pytest.fixture(scope="module")
def swing(lib, tmp_path_factory):
    return ngspice(deck(lib, "swing.sp"), str(tmp_path_factory.mktemp("swing")))


@pytest.fixture(scope="module")
def term_swing(lib, tmp_path_factory):
    return ngspice(deck(lib, "term_swing.sp"), str(tmp_path_factory.mktemp("term_swing")))


def dc_swing(lib, folder, terminated=False):
    """Second simulation: the operating point of the chain's first three stages with the
    input held, high minus low of stage 3's outputs; terminated: stage 2 is ev_cml_drv_x1 with
    ev_term on its outputs, and its own outputs' levels are taken."""
    lines = ["* dc swing", TT] + [lib.cell(n).schematic for n in
                                   ("ev_cml_inv_x1", "ev_cml_drv_x1", "ev_term")]
    stage2 = "ev_cml_drv_x1" if terminated else "ev_cml_inv_x1"
    lines += ["vdd vdd 0 {vdd}", "vtail vtail 0 0.74", "va a 0 {vdd}", "van an 0 {vdd-0.4}",
              "x1 a an y1 y1n vtail 0 vdd 0 ev_cml_inv_x1",
              f"x2 y1 y1n y2 y2n vtail 0 vdd 0 {stage2}",
              "x3 y2 y2n y3 y3n vtail 0 vdd 0 ev_cml_inv_x1"]
    if terminated:
        lines.append("xt y2 y2n vtail 0 vdd 0 ev_term")
    lines += [".op", ".control", "run",
              "let sw3 = v(y3n) - v(y3)", "let sw2 = v(y2) - v(y2n)", "print sw3 sw2",
              ".endc", ".end", ""]
    fig, out = ngspice("\n".join(lines), folder)
    return fig["sw2" if terminated else "sw3"][0]


def test_swing_equals_the_dc_swing(lib, swing, tmp_path):
    fig, out = swing
    dc = dc_swing(lib, str(tmp_path))
    assert 0.3 < dc < 0.7
    assert fig["swing_min_v"][0] == pytest.approx(dc, rel=0.03), out
    assert fig["swing_max_v"][0] == pytest.approx(dc, rel=0.03), out


def r_load_hand(p):
    """The load's resistance from the rppd model's constants at tt: 260 ohm a square over the
    width plus 6 nm, and 35 ohm um (over the width) at each end, a segment."""
    r_seg = 260.0 * p["load_l"] / (p["load_w"] + 0.006) + 2 * 35e-6 / (p["load_w"] * 1e-6)
    return p["load_segs"] * r_seg


def test_swing_is_the_tail_current_times_the_load(lib, swing, tmp_path):
    """Hand calculation: I_tail, the supply current of one switched inverter at its operating
    point (all of it flows through the one load that is on), times the hand load resistance."""
    lines = ["* tail current", TT, lib.cell("ev_cml_inv_x1").schematic,
             "vdd vdd 0 {vdd}", "vtail vtail 0 0.74", "va a 0 {vdd}", "van an 0 {vdd-0.5}",
             "x1 a an y yn vtail 0 vdd 0 ev_cml_inv_x1", ".op", ".control", "run",
             "let i_tail = -i(vdd)", "print i_tail", ".endc", ".end", ""]
    fig, out = ngspice("\n".join(lines), str(tmp_path))
    i_tail = fig["i_tail"][0]
    assert 25e-6 < i_tail < 60e-6, out
    hand = i_tail * r_load_hand(lib.cell("ev_cml_inv_x1").params)
    assert swing[0]["swing_min_v"][0] == pytest.approx(hand, rel=0.05)


def test_delay_agrees_with_single_ended_crossings(lib, tmp_path):
    """Second measurement of the same run: stage 3's delay from single-ended crossings at each
    signal's mid-swing, both edges, against the bench's differential crossings."""
    extra = "\n".join([
        ".control", "run",
        "meas tran hi2 max v(y2) from=6n to=8.1n", "meas tran lo2 min v(y2) from=6n to=8.1n",
        "meas tran hi3 max v(y3) from=6n to=8.1n", "meas tran lo3 min v(y3) from=6n to=8.1n",
        "let m2 = (hi2 + lo2) / 2", "let m3 = (hi3 + lo3) / 2",
        "meas tran a1 when v(y2)=m2 rise=1 from=6.1n", "meas tran b1 when v(y3)=m3 fall=1 from=6.1n",
        "meas tran a2 when v(y2)=m2 fall=1 from=7.1n", "meas tran b2 when v(y3)=m3 rise=1 from=7.1n",
        "let se_delay_ps = 1e12 * ((b1 - a1) + (b2 - a2)) / 2", "print se_delay_ps",
        ".endc", ""])
    text = deck(lib, "swing.sp")
    a = text.index(".control")
    b = text.index(".endc") + len(".endc")
    fig_b, out_b = ngspice(text, str(tmp_path / "bench"))
    fig_s, out_s = ngspice(text[:a] + extra + text[b:], str(tmp_path / "se"))
    d = fig_b["delay_ps"][0]
    assert 10 < d < 200, out_b
    assert fig_s["se_delay_ps"][0] == pytest.approx(d, rel=0.10), out_s


def test_term_load_is_the_hand_resistance(lib, tmp_path):
    fig, out = ngspice(deck(lib, "term.sp"), str(tmp_path))
    hand = r_load_hand(lib.cell("ev_cml_inv_x1").params)
    assert fig["r_load_kohm"][0] == pytest.approx(hand / 1e3, rel=0.05), out
    assert fig["r_ratio"] == pytest.approx([1.0, 1.0], abs=1e-6)


def test_terminated_swing_equals_its_dc_swing(lib, term_swing, tmp_path):
    fig, out = term_swing
    dc = dc_swing(lib, str(tmp_path), terminated=True)
    assert fig["swing_min_v"][0] == pytest.approx(dc, rel=0.03), out
    assert fig["swing_max_v"][0] == pytest.approx(dc, rel=0.03), out


def test_terminated_driver_swings_as_an_x1_net(swing, term_swing):
    """Hand calculation: twice the tail current into two x1 loads in parallel is the x1
    swing; the driver's swing on its terminated net lies within 10% of the x1 chain's."""
    fig, out = term_swing
    assert fig["swing_min_v"][0] == pytest.approx(swing[0]["swing_min_v"][0], rel=0.10), out
