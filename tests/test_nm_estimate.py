"""Noise margin estimate of tests/cases/nm_estimate"""

import importlib.util
import math
import os

import pytest

from conftest import ROOT

SPEC = importlib.util.spec_from_file_location(
    "margin", os.path.join(ROOT, "tests", "cases", "nm_estimate", "margin.py"))
margin = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(margin)

V = 0.39            # V, the sweep's half range
GAIN = 3.0          # the VTC's amplitude over its scale


def vtc(shift=0.0, amplitude=0.39, step=0.5e-3):
    """An inverting tanh VTC, y = -a tanh((x - shift) / s), sampled from -V to +V."""
    s = amplitude / GAIN
    n = round(2 * V / step)
    return [(-V + k * step, -amplitude * math.tanh((-V + k * step - shift) / s))
            for k in range(n + 1)]


def hand(shift=0.0, amplitude=0.39):
    """(NM_H, NM_L) by hand: the slope a/s sech^2 is 1 at x = shift +- s acosh(sqrt(a/s))."""
    s = amplitude / GAIN
    x = s * math.acosh(math.sqrt(amplitude / s))
    voh = amplitude * math.tanh((V + shift) / s)
    vol = -amplitude * math.tanh((V - shift) / s)
    return voh - (shift + x), (shift - x) - vol


def test_margins_are_the_hand_ones():
    nm_h, nm_l = margin.margins(vtc())
    want_h, want_l = hand()
    assert 1000 * nm_h == pytest.approx(1000 * want_h, abs=0.5)
    assert 1000 * nm_l == pytest.approx(1000 * want_l, abs=0.5)


@pytest.mark.parametrize("shift", [0.03, -0.03])
def test_shifted_vtc_parts_the_margins_in_its_own_sense(shift):
    nm_h, nm_l = margin.margins(vtc(shift))
    want_h, want_l = hand(shift)
    assert 1000 * nm_h == pytest.approx(1000 * want_h, abs=0.5)
    assert 1000 * nm_l == pytest.approx(1000 * want_l, abs=0.5)
    # a VTC shifted right leaves less room above its switching point
    assert (nm_h < nm_l) == (shift > 0)


def test_sweep_order_does_not_matter(tmp_path):
    rows = vtc(0.02)
    for name, ordered in (("down", rows[::-1]), ("up", rows)):
        path = tmp_path / f"{name}.txt"
        path.write_text(" v-sweep v(Y)-v(Y_N)\n" + "".join(f" {x:.8e} {y:.8e}\n"
                                                         for x, y in ordered))
        got = [1000 * v for v in margin.margins(margin.read_sweep(str(path)))]
        assert got == pytest.approx([1000 * v for v in margin.margins(rows)], abs=0.001)


def test_gain_under_one_fails():
    rows = [(x, -0.5 * x) for x, _ in vtc()]
    with pytest.raises(ValueError):
        margin.margins(rows)


def test_slope_that_stays_under_minus_one_at_an_end_fails():
    # the sweep stops before the slope comes back over -1 on its high side
    rows = [r for r in vtc() if r[0] < 0.05]
    with pytest.raises(ValueError):
        margin.margins(rows)


@pytest.mark.parametrize("text", ["", " v-sweep v(Y)-v(Y_N)\n", " v-sweep\n 0.1\n" * 20,
                                  " v-sweep v(Y)-v(Y_N)\n" + " 0.1 nan?\n" * 20])
def test_garbled_sweep_fails(tmp_path, text):
    path = tmp_path / "down.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        margin.read_sweep(str(path))


def test_missing_sweep_fails(tmp_path):
    with pytest.raises(OSError):
        margin.read_sweep(str(tmp_path / "none.txt"))


def test_mismatch_header_takes_both_mismatch_sections():
    corner = {"process": "tt", "temp": 25, "vdd": 1.2}
    lines = margin.header(corner, 7)
    assert [ln.split()[-1] for ln in lines if "cornerMOSlv" in ln or "cornerRES" in ln] == [
        "mos_tt_mismatch", "res_typ_mismatch"]
    assert ".option seed=7" in lines and ".param mm_ok=1" in lines
    assert not any("mismatch" in ln for ln in margin.header(corner, None))


def test_header_without_the_sections_fails(monkeypatch):
    monkeypatch.setattr(margin.benches, "header", lambda corner, root: ".temp 25\n")
    with pytest.raises(ValueError):
        margin.header({"process": "tt"}, 1)
