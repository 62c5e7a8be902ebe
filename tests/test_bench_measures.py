"""The benches' own measurements (the .control blocks of benches/*.sp), run on ideal waveforms
whose figures follow from the waveforms' definitions in each test: unequal values in both
orders, and a missing edge that must leave no figure."""

import os

import pytest

from conftest import ROOT, control_block, ngspice

T0 = 6.1e-9          # a rises here in the benches (0.1 ns + 3 periods of 2 ns)


def pwl(points):
    return "pwl(" + " ".join(f"{t:.6e} {v:.6f}" for t, v in points) + ")"


def square(lo, hi, first_high, t_edges, ramp=20e-12, hi2=None):
    """A waveform between lo and hi that changes at each time of t_edges, starting high if
    first_high; hi2 replaces hi after the last edge (a level that differs edge to edge)."""
    pts = [(0.0, hi if first_high else lo)]
    level = first_high
    for i, t in enumerate(t_edges):
        start = hi if level else lo
        level = not level
        end = hi if level else lo
        if hi2 is not None and level and i == len(t_edges) - 1:
            end = hi2
        pts += [(t, start), (t + ramp, end)]
    pts.append((9e-9, pts[-1][1]))
    return pwl(pts)


def swing_deck(y3, y3n, y2, y2n):
    return "\n".join([
        "* ideal waveforms for the swing bench's measurements",
        f"vy2 y2 0 {y2}", f"vy2n y2n 0 {y2n}", f"vy3 y3 0 {y3}", f"vy3n y3n 0 {y3n}",
        "bdin din 0 v=v(y2)-v(y2n)", "bdout dout 0 v=v(y3)-v(y3n)",
        ".tran 1p 8.1n", control_block("swing.sp"), ".end", ""])


def inputs(delay=100e-12):
    # stage 2 follows a: rises after T0, falls after T0 + 1 ns
    e = [T0 + delay, T0 + 1e-9 + delay]
    return square(0.8, 1.2, False, e), square(0.8, 1.2, True, e)


@pytest.mark.parametrize("sy,syn", [(0.40, 0.35), (0.35, 0.40)])
def test_swing_takes_the_least_and_the_greatest_of_y_and_y_n(tmp_path, sy, syn):
    e = [T0 + 130e-12, T0 + 1e-9 + 130e-12]
    y3 = square(1.2 - sy, 1.2, True, e)
    y3n = square(1.2 - syn, 1.2, False, e)
    fig, out = ngspice(swing_deck(y3, y3n, *inputs()), str(tmp_path))
    assert fig["swing_min_v"][0] == pytest.approx(0.35, abs=1e-3), out
    assert fig["swing_max_v"][0] == pytest.approx(0.40, abs=1e-3), out


@pytest.mark.parametrize("first,second", [(1.20, 1.15), (1.15, 1.20)])
def test_swing_takes_each_edge(tmp_path, first, second):
    # y3's high level differs before its fall (window ending 6.1 ns) and after its rise
    # (window ending 8.1 ns): the least swing is 1.15 - 0.8 whichever edge has it
    e = [T0 + 130e-12, T0 + 1e-9 + 130e-12]
    y3 = square(0.8, first, True, e, hi2=second)
    y3n = square(0.8, 1.2, False, e)
    fig, out = ngspice(swing_deck(y3, y3n, *inputs()), str(tmp_path))
    assert fig["swing_min_v"][0] == pytest.approx(0.35, abs=1e-3), out
    assert fig["swing_max_v"][0] == pytest.approx(0.40, abs=1e-3), out


def test_delay_is_the_mean_of_both_edges(tmp_path):
    # input crossings at the middle of 20 ps ramps; output falls 30 ps and rises 40 ps later
    d_in = 100e-12
    y3 = pwl([(0, 1.2), (T0 + d_in + 30e-12, 1.2), (T0 + d_in + 50e-12, 0.8),
              (T0 + 1e-9 + d_in + 40e-12, 0.8), (T0 + 1e-9 + d_in + 60e-12, 1.2), (9e-9, 1.2)])
    y3n = pwl([(0, 0.8), (T0 + d_in + 30e-12, 0.8), (T0 + d_in + 50e-12, 1.2),
               (T0 + 1e-9 + d_in + 40e-12, 1.2), (T0 + 1e-9 + d_in + 60e-12, 0.8), (9e-9, 0.8)])
    fig, out = ngspice(swing_deck(y3, y3n, *inputs(d_in)), str(tmp_path))
    assert fig["delay_ps"][0] == pytest.approx(35.0, abs=0.5), out


def test_missing_output_edge_leaves_no_delay(tmp_path):
    e = [T0 + 130e-12]            # y3 falls and never rises again
    y3 = square(0.8, 1.2, True, e)
    y3n = square(0.8, 1.2, False, e)
    fig, out = ngspice(swing_deck(y3, y3n, *inputs()), str(tmp_path))
    assert "delay_ps" not in fig


# ---- term: ideal resistors stand in for the cells

def term_deck(r_a, r_an, r_load):
    with open(os.path.join(ROOT, "benches", "term.sp")) as f:
        deck = f.read()
    cells = "\n".join([
        ".subckt ev_term A A_N VTAIL VBIAS VDD VSS",
        f"ra VDD A {r_a}", f"ran VDD A_N {r_an}", ".ends",
        ".subckt ev_cml_inv_x1 A A_N Y Y_N VTAIL VBIAS VDD VSS",
        f"ry VDD Y {r_load}", f"ryn VDD Y_N {r_load}", ".ends",
        ".param vdd=1.2", ""])
    title, rest = deck.split("\n", 1)
    return title + "\n" + cells + rest


@pytest.mark.parametrize("r_a,r_an", [(10e3, 9e3), (9e3, 10e3)])
def test_term_prints_each_side(tmp_path, r_a, r_an):
    fig, out = ngspice(term_deck(r_a, r_an, 10e3), str(tmp_path))
    assert fig["r_ratio"] == pytest.approx([r_a / 10e3, r_an / 10e3], abs=1e-4), out
    assert fig["r_load_kohm"][0] == pytest.approx(10.0, abs=1e-3)


# ---- term_swing: the same swing measurement on stage 2

def term_swing_deck(y2, y2n):
    return "\n".join(["* ideal waveforms for term_swing's measurement", f"vy2 y2 0 {y2}",
                      f"vy2n y2n 0 {y2n}", ".tran 1p 8.1n", control_block("term_swing.sp"),
                      ".end", ""])


@pytest.mark.parametrize("sy,syn", [(0.30, 0.25), (0.25, 0.30)])
def test_term_swing_takes_the_least_and_the_greatest(tmp_path, sy, syn):
    e = [T0 + 100e-12, T0 + 1e-9 + 100e-12]
    fig, out = ngspice(term_swing_deck(square(1.2 - sy, 1.2, False, e),
                                       square(1.2 - syn, 1.2, True, e)), str(tmp_path))
    assert fig["swing_min_v"][0] == pytest.approx(0.25, abs=1e-3), out
    assert fig["swing_max_v"][0] == pytest.approx(0.30, abs=1e-3), out
