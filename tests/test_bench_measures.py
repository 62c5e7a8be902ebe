"""Bench measurements on ideal waveforms"""

import os
import re

import pytest

from conftest import ROOT, control_block, ngspice

T0 = 6.1e-9          # a rises here in the benches (0.1 ns + 3 periods of 2 ns)
SWINGS = (0.36, 0.38, 0.40, 0.42)


def pwl(points):
    return "pwl(" + " ".join(f"{t:.6e} {v:.6f}" for t, v in points) + ")"


def steps(levels, t_edges, ramp=20e-12):
    """A waveform that holds levels[0], then ramps to levels[k] at t_edges[k - 1]."""
    pts = [(0.0, levels[0])]
    for t, before, after in zip(t_edges, levels, levels[1:]):
        pts += [(t, before), (t + ramp, after)]
    pts.append((9e-9, levels[-1]))
    return pwl(pts)


def rotations(names):
    """Each cyclic rotation of SWINGS over names, so that each name is once the unique least
    and once the unique greatest swing; ids name the least and the greatest."""
    cases = []
    for k in range(len(names)):
        swing = {n: SWINGS[(i + k) % len(SWINGS)] for i, n in enumerate(names)}
        least = min(swing, key=swing.get)
        greatest = max(swing, key=swing.get)
        cases.append(pytest.param(swing, id=f"least_{least}-greatest_{greatest}"))
    return cases


def failed_measures(out):
    """Names of the measures that ngspice reports as failed."""
    return re.findall(r"^\s*meas\s+tran\s+(\w+)\s.*failed!\s*$", out, re.M)


# ---- swing: stage 3 of the chain

def swing_deck(y3, y3n, y2, y2n):
    return "\n".join([
        "* ideal waveforms for the swing bench's measurements",
        f"vy2 y2 0 {y2}", f"vy2n y2n 0 {y2n}", f"vy3 y3 0 {y3}", f"vy3n y3n 0 {y3n}",
        "bdin din 0 v=v(y2)-v(y2n)", "bdout dout 0 v=v(y3)-v(y3n)",
        ".tran 1p 8.1n", control_block("swing.sp"), ".end", ""])


def inputs(delay=100e-12):
    # stage 2 follows a: rises after T0, falls after T0 + 1 ns
    e = [T0 + delay, T0 + 1e-9 + delay]
    return steps([0.8, 1.2, 0.8], e), steps([1.2, 0.8, 1.2], e)


@pytest.mark.parametrize("swing", rotations(["y_fall", "y_rise", "yn_rise", "yn_fall"]))
def test_swing_takes_the_least_and_the_greatest_of_four_edges(tmp_path, swing):
    # y3 falls after T0 and rises 1 ns later, y3n the opposite; y3 keeps one low level and
    # y3n one high level, so each other level sets one edge's swing alone
    e = [T0 + 130e-12, T0 + 1e-9 + 130e-12]
    low, high = 1.2 - max(SWINGS), 1.2
    y3 = steps([low + swing["y_fall"], low, low + swing["y_rise"]], e)
    y3n = steps([high - swing["yn_rise"], high, high - swing["yn_fall"]], e)
    fig, out = ngspice(swing_deck(y3, y3n, *inputs()), str(tmp_path))
    assert fig["swing_min_v"][0] == pytest.approx(min(SWINGS), abs=1e-3), out
    assert fig["swing_max_v"][0] == pytest.approx(max(SWINGS), abs=1e-3), out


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
    # y3 falls and never rises again: only t_out_r lacks its edge, and the swings still print
    e = [T0 + 130e-12]
    y3 = steps([1.2, 0.8], e)
    y3n = steps([0.8, 1.2], e)
    fig, out = ngspice(swing_deck(y3, y3n, *inputs()), str(tmp_path))
    assert failed_measures(out) == ["t_out_r"], out
    assert "t_out_r" not in fig, out
    assert fig["t_in_r"][0] == pytest.approx(T0 + 110e-12, abs=1e-12), out
    assert fig["t_out_f"][0] == pytest.approx(T0 + 140e-12, abs=1e-12), out
    assert fig["t_in_f"][0] == pytest.approx(T0 + 1e-9 + 110e-12, abs=1e-12), out
    assert "delay_ps" not in fig, out
    assert fig["swing_max_v"][0] == pytest.approx(0.4, abs=1e-3), out


# ---- term: resistors for the cells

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


@pytest.mark.parametrize("swing", rotations(["y_rise", "y_fall", "yn_fall", "yn_rise"]))
def test_term_swing_takes_the_least_and_the_greatest_of_four_edges(tmp_path, swing):
    # y2 rises after T0 and falls 1 ns later, y2n the opposite; y2 keeps one high level and
    # y2n one low level, so each other level sets one edge's swing alone
    e = [T0 + 100e-12, T0 + 1e-9 + 100e-12]
    low, high = 1.2 - max(SWINGS), 1.2
    y2 = steps([high - swing["y_rise"], high, high - swing["y_fall"]], e)
    y2n = steps([low + swing["yn_fall"], low, low + swing["yn_rise"]], e)
    fig, out = ngspice(term_swing_deck(y2, y2n), str(tmp_path))
    assert fig["swing_min_v"][0] == pytest.approx(min(SWINGS), abs=1e-3), out
    assert fig["swing_max_v"][0] == pytest.approx(max(SWINGS), abs=1e-3), out
