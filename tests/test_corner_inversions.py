"""Corner order of the built Liberty"""

import json
import os
import subprocess
import sys

import pytest

from conftest import ROOT, ngspice
from evencurrent.char import benches, config, drivers, merge

LIB = os.path.join(ROOT, "build", "views", "lib")
CELLS = ("ev_cml_inv_x1", "ev_cml_drv_x1")
SLOW = 0.6          # ns, the slowest input edge of the CML axis
HAND_REL = 0.15


@pytest.mark.xfail(strict=True, raises=AssertionError, reason=(
    "listed miss: cell_rise of ev_cml_inv_x1 and ev_cml_drv_x1 at input edges of 300 to "
    "600 ps is shorter at ss than at tt, because the stage's output reaches the middle of its "
    "swing before its input pair crosses, by an offset that is largest at ss "
    "(test_slow_edge_delays_part_by_the_dc_offset) (signoff/pending)"))
def test_built_liberty_keeps_corner_order():
    paths = {c: os.path.join(LIB, f"evencurrent_{c}.lib") for c in ("tt", "ss", "ff")}
    for p in paths.values():
        if not os.path.isfile(p):
            pytest.fail(f"{p} is missing: run `make all` before this test")
    p = subprocess.run([sys.executable, "-m", "evencurrent.check.corners",
                        *[a for c in ("tt", "ss", "ff") for a in (f"--{c}", paths[c])]],
                       capture_output=True, text=True, cwd=ROOT)
    print(p.stdout[-3000:])
    if p.returncode == 2:
        pytest.fail(f"the corner-order check could not run:\n{p.stderr}")
    assert p.returncode == 0, p.stdout.splitlines()[-1]


def dc_offset(cell, corner, folder):
    """The differential input (mV) at which the cell's Y stands at the middle of its two
    settled levels, a DC sweep over the corner's swing about the CML common level, with the
    cell's fixture and bias as it is characterised."""
    c = config.corners(ROOT)[corner]
    p, vdd = c["params"], c["vdd"]
    sw = p["swing"]
    net = os.path.join(ROOT, config.EXTRACTED, cell + ".spice")
    lines = [f"* dc offset of {cell} at {corner}",
             *benches.circuit(None, c, [net], os.environ["PDK_ROOT"]),
             *benches.fixture_lines(config.logic_cells(ROOT)[cell], c), "vd d 0 0",
             f"ba A 0 v={vdd - sw / 2:g}+v(d)/2", f"ban A_N 0 v={vdd - sw / 2:g}-v(d)/2",
             f"xdut A A_N Y Y_N VTAIL VBIAS VDD VSS {cell}", ".control",
             f"dc vd {-sw:g} {sw:g} 0.0002", "let high = v(y)[0]",
             "let low = v(y)[length(v(y)) - 1]", "let middle = (high + low) / 2",
             "meas dc d_mid when v(y)=$&middle", "let offset_mv = 1000 * d_mid",
             "print offset_mv", ".endc", ".end", ""]
    fig, out = ngspice("\n".join(lines), folder)
    if "offset_mv" not in fig:
        pytest.fail(f"no DC offset of {cell} at {corner}:\n{out[-2000:]}")
    return fig["offset_mv"][0]


def slope_at_middle(times):
    """A waveform's rate of change at its middle, in swings per 20 to 80% time."""
    f = dict(zip(drivers.LEVELS, times))
    return 0.2 / (f[0.6] - f[0.4])


@pytest.mark.parametrize("cell", CELLS)
def test_slow_edge_delays_part_by_the_dc_offset(cell, tmp_path):
    """Hand calculation: Y stands at the middle of its swing at a differential input of
    offset mV, not 0. An input edge of slew s moves the pair's differential input at
    swing (k_A + k_A_N) / s near its middle, k being each waveform's slope there in swings
    per slew, so Y's middle comes offset / rate early on a rising Y and as late on a falling
    one: half of cell_fall less cell_rise at 600 ps and 1 fF, at every corner."""
    offsets = {}
    for corner in ("tt", "ss", "ff"):
        c = config.corners(ROOT)[corner]
        offset = dc_offset(cell, corner, str(tmp_path / corner))
        edges = merge.read_piece(ROOT, merge.DRIVERS, corner)
        piece = merge.read_piece(ROOT, cell, corner)
        if edges is None or piece is None:
            pytest.fail(f"no characterisation at {corner}: run `make all` before this test")
        shapes = edges["shapes"]
        k = slope_at_middle(shapes["Y"]["fall"]["times"]) + \
            slope_at_middle(shapes["Y_N"]["rise"]["times"])
        rate = c["params"]["swing"] * 1e3 * k / (SLOW * 1e3)          # mV per ps
        hand = offset / rate
        i = piece["slews"].index(SLOW)
        arc = piece["arcs"][0]
        half = (arc["cell_fall"][i][0] - arc["cell_rise"][i][0]) / 2 * 1e3
        print(f"{cell} at {corner}: offset {offset:+.2f} mV, input rate {rate:.3f} mV/ps at "
              f"{SLOW * 1e3:g} ps, hand {hand:.1f} ps, half of cell_fall less cell_rise "
              f"{half:.1f} ps")
        assert half == pytest.approx(hand, rel=HAND_REL)
        assert not half == pytest.approx(2 * hand, rel=HAND_REL)
        offsets[corner] = offset
    assert offsets["ss"] > offsets["tt"] > offsets["ff"] > 0
