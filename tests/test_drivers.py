"""Driver edges"""

import math

import pytest

from conftest import ROOT
from evencurrent.char import config, drivers
from evencurrent.errors import EvError


def edge_values(tag, crossing, start=1.2, end=0.8):
    """A drivers' log's values of one edge that crosses each measured level x at
    crossing(x) seconds, from start to end volts."""
    v = {f"{tag}_from": start, f"{tag}_to": end}
    for level in drivers.MEASURED:
        v[f"{tag}_{round(level * 1000)}"] = 6.2e-9 + crossing(level)
    return v


def test_straight_edge_is_its_levels_over_its_20_to_80_time():
    """Hand figures: a straight edge L long crosses x at x L; its 20 to 80% time is 0.6 L and
    the extrapolated ends fall on its own start and end."""
    length = 100e-12
    slew, times = drivers.shape(edge_values("y_fall", lambda x: x * length), "y_fall", "x")
    assert slew * 1e12 == pytest.approx(60.0, abs=1e-9)
    for level, f in zip(drivers.LEVELS, times):
        assert f == pytest.approx(level / 0.6, abs=1e-9), level


def test_rc_edge_is_the_hand_exponential():
    """Hand figures: 1 - exp(-t / tau) crosses x at -tau ln(1 - x); its 20 to 80% time is
    tau ln 4, and it reaches half its swing 0.339 of that after 20%."""
    tau = 40e-12
    slew, times = drivers.shape(edge_values("y_n_rise", lambda x: -tau * math.log(1 - x),
                                            0.8, 1.2), "y_n_rise", "x")
    assert slew * 1e12 == pytest.approx(tau * math.log(4) * 1e12, abs=1e-9)
    f = dict(zip(drivers.LEVELS, times))
    assert f[0.8] - f[0.2] == pytest.approx(1.0, abs=1e-9)
    assert f[0.5] - f[0.2] == pytest.approx(math.log(1.6) / math.log(4), abs=1e-9)
    assert f[0.5] - f[0.2] == pytest.approx(0.339, abs=1e-3)
    assert f[0.0] == 0 and f[1.0] > f[0.99]


@pytest.mark.parametrize("slow,fast", [("y_rise", "y_n_rise"), ("y_n_rise", "y_rise")])
def test_each_edge_keeps_its_own_shape_in_either_order(slow, fast):
    """Two edges of unequal time constants read from one log, in both orders."""
    values = {**edge_values(slow, lambda x: -50e-12 * math.log(1 - x), 0.8, 1.2),
              **edge_values(fast, lambda x: -30e-12 * math.log(1 - x), 0.8, 1.2)}
    slew_slow, _ = drivers.shape(values, slow, "x")
    slew_fast, _ = drivers.shape(values, fast, "x")
    assert (slew_slow * 1e12, slew_fast * 1e12) == (
        pytest.approx(50 * math.log(4), abs=1e-9), pytest.approx(30 * math.log(4), abs=1e-9))


def test_edge_with_a_missing_level_fails():
    values = edge_values("x_rise", lambda x: x * 1e-10, 0.0, 1.2)
    del values["x_rise_500"]
    with pytest.raises(EvError, match="no x_rise_500"):
        drivers.shape(values, "x_rise", "x")


def test_edge_out_of_order_fails():
    values = edge_values("x_rise", lambda x: x * 1e-10, 0.0, 1.2)
    values["x_rise_600"], values["x_rise_700"] = values["x_rise_700"], values["x_rise_600"]
    with pytest.raises(EvError, match="does not cross its levels in order"):
        drivers.shape(values, "x_rise", "x")


@pytest.mark.parametrize("swing,passes", [(0.049, False), (0.051, True)])
def test_edge_that_does_not_switch_fails(swing, passes):
    values = edge_values("y_fall", lambda x: x * 1e-10, 1.2, 1.2 - swing)
    if passes:
        drivers.shape(values, "y_fall", "x")
    else:
        with pytest.raises(EvError, match="did not switch"):
            drivers.shape(values, "y_fall", "x")


def test_log_cut_short_or_with_a_failed_measure_fails():
    with pytest.raises(EvError, match="no @done"):
        drivers.parse("@drivers\ny_fall_from = 1.2\n", "x")
    with pytest.raises(EvError, match="measure y_fall_500 failed"):
        drivers.parse("@drivers\n meas tran y_fall_500 when v(y3)=1.0 fall=1 from=6.1e-09 "
                      "failed!\n@done\n", "x")


def test_deck_measures_every_level_of_every_edge():
    corner = config.corners(ROOT)["ss"]
    text = drivers.deck(corner, ["a.spice"], "/opt/pdk")
    for name, (node, edges) in drivers.EDGES.items():
        for edge in edges:
            for level in drivers.MEASURED:
                assert f"meas tran {name.lower()}_{edge}_{round(level * 1000)} when v({node})=" \
                       f"$&th {edge}=1" in text
    assert "vtail VTAIL 0 0.735\n" in text and "vbias VBIAS 0 0.24\n" in text


def test_built_driver_edges_at_every_corner():
    """The pieces that make wrote: every edge at every corner, each normalised so that its 20
    to 80% time is one unit, its slew in the range an x1 stage or the kit's buffer gives."""
    from evencurrent.char import merge
    for corner in config.corners(ROOT):
        p = merge.read_piece(ROOT, merge.DRIVERS, corner)
        if p is None:
            pytest.fail(f"no driver edges at {corner}: run `make all` before this test")
        for output, edges in p["shapes"].items():
            for edge, shape in edges.items():
                f = dict(zip(p["levels"], shape["times"]))
                assert f[0.8] - f[0.2] == pytest.approx(1.0, abs=1e-9)
                low, high = (5, 60) if output == "X" else (60, 200)
                assert low < shape["slew_s"] * 1e12 < high, (corner, output, edge)
                print(f"{corner} {output} {edge}: 20 to 80% in {shape['slew_s'] * 1e12:.1f} ps,"
                      f" half swing at {f[0.5]:.3f}, 99% at {f[0.99]:.3f} of it")


def test_edges_are_kept_only_for_the_same_netlists_and_deck(tmp_path, monkeypatch):
    """The key under which measured edges are taken again: the same for a copy of the
    netlists elsewhere, different when a netlist or the deck changes."""
    from evencurrent.char import __main__ as char
    corner = config.corners(ROOT)["tt"]
    paths = []
    for k, root in enumerate((tmp_path / "one", tmp_path / "two")):
        folder = root / "build"
        folder.mkdir(parents=True)
        copies = []
        for name in ("ev_cml_inv_x1.spice", "sg13g2_buf_1.spice"):
            (folder / name).write_text(f"* {name}\n")
            copies.append(str(folder / name))
        paths.append(copies)
    def key(copies):
        return char.drivers_key(drivers.deck(corner, copies, "/opt/pdk"), copies)
    first = key(paths[0])
    assert first == key(paths[1])
    (tmp_path / "two" / "build" / "sg13g2_buf_1.spice").write_text("* changed\n")
    assert first != key(paths[1])
    monkeypatch.setattr(drivers, "SOURCE_EDGE", 40e-12)
    assert first != key(paths[0])
