"""The template check: cases just past each limit, missing and garbled input, a wrong kit."""

import os

import klayout.db as db
import pytest

from conftest import CASES, ROOT, run_module
from evencurrent import template as T
from evencurrent.check import template as check
from evencurrent.errors import EvError

CASE = os.path.join(CASES, "template", "ev_case_x1.lef")
SITE = os.path.join(CASES, "template", "ev_site.lef")


def case(tmp_path, old=None, new=None, name="case.lef"):
    with open(CASE) as f:
        text = f.read()
    if old is not None:
        assert text.count(old) == 1, old
        text = text.replace(old, new)
    path = tmp_path / name
    path.write_text(text)
    return str(path)


def problems(path):
    cells, bad = check.run([path], [])
    assert len(cells) == 1
    return bad


def test_good_case_and_site_pass():
    cells, bad = check.run([CASE, SITE], [])
    assert bad == []


@pytest.mark.parametrize("old,new,word", [
    # VTAIL 5 nm above its height, and 5 nm below
    ("RECT 0 0.74 1.92 0.94", "RECT 0 0.745 1.92 0.945", "VTAIL on Metal3"),
    ("RECT 0 0.74 1.92 0.94", "RECT 0 0.735 1.92 0.935", "VTAIL on Metal3"),
    # VTAIL 5 nm too wide (0.205 high)
    ("RECT 0 0.74 1.92 0.94", "RECT 0 0.7375 1.92 0.9425", "VTAIL on Metal3"),
    # VBIAS 5 nm off
    ("RECT 0 6.62 1.92 6.82", "RECT 0 6.625 1.92 6.825", "VBIAS on Metal3"),
    # VTAIL short of the right side by 5 nm
    ("RECT 0 0.74 1.92 0.94", "RECT 0 0.74 1.915 0.94", "VTAIL on Metal3"),
    # rails: VDD 5 nm low; VSS 5 nm narrower
    ("RECT 0 7.34 1.92 7.78", "RECT 0 7.335 1.92 7.775", "VDD on Metal1"),
    ("RECT 0 -0.22 1.92 0.22", "RECT 0 -0.2175 1.92 0.2175", "VSS on Metal1"),
    # height 5 nm over
    ("SIZE 1.92 BY 7.56", "SIZE 1.92 BY 7.565", "height 7.565"),
    # Y_N two tracks from Y; Y_N left of Y
    ("RECT 1.58 4 1.78 5", "RECT 2.06 4 2.26 5", "must be on track 3"),
    ("RECT 1.58 4 1.78 5", "RECT 0.62 4 0.82 5", "must be on track 3"),
    # a pin 5 nm off the track grid
    ("RECT 0.14 2 0.34 3", "RECT 0.145 2 0.345 3", "off the track grid"),
    # another site
    ("SITE ev_site ;", "SITE CoreSite ;", "site CoreSite"),
])
def test_just_past_each_limit_fails(tmp_path, old, new, word):
    bad = problems(case(tmp_path, old, new))
    assert any(word in b for b in bad), bad


def test_width_of_one_and_a_half_sites_fails(tmp_path):
    text = open(CASE).read().replace("1.92", "1.44")
    p = tmp_path / "w.lef"
    p.write_text(text)
    bad = problems(str(p))
    assert any("width 1.44 is not a whole number" in b for b in bad), bad


def test_width_of_one_site_has_no_width_problem(tmp_path):
    # the limit's other side: 0.96 is a whole number of sites (the check judges no pin's
    # place inside the width, so only the width's own finding matters here)
    text = open(CASE).read().replace("1.92", "0.96")
    p = tmp_path / "w.lef"
    p.write_text(text)
    bad = problems(str(p))
    assert not any("width" in b for b in bad), bad


def test_pin_without_partner_fails(tmp_path):
    text = open(CASE).read()
    a = text.index("  PIN Y_N")
    b = text.index("  END Y_N") + len("  END Y_N\n")
    p = tmp_path / "nopartner.lef"
    p.write_text(text[:a] + text[b:])
    bad = problems(str(p))
    assert any("has no partner Y_N" in b for b in bad), bad


def test_site_statement_off_the_template_fails(tmp_path):
    p = tmp_path / "site.lef"
    p.write_text(open(SITE).read().replace("SIZE 0.96 BY 7.56", "SIZE 0.48 BY 7.56"))
    cells, bad = check.run([str(p)], [])
    assert any("width 0.48" in b for b in bad), bad


def test_missing_lef_fails():
    code, out = run_module(["evencurrent.check.template", "--lef", "/nonexistent/x.lef"])
    assert code == 2 and "no such LEF file" in out


def test_garbled_lef_fails():
    code, out = run_module(["evencurrent.check.template", "--lef",
                            os.path.join(CASES, "template", "garbled.lef")])
    assert code == 2 and "can't read" in out


def test_empty_lef_fails(tmp_path):
    p = tmp_path / "empty.lef"
    p.write_text("")
    with pytest.raises(EvError, match="no MACRO"):
        check.run([str(p)], [])


def test_cut_off_lef_fails(tmp_path):
    text = open(CASE).read()
    p = tmp_path / "cut.lef"
    p.write_text(text[:text.index("  PIN VDD")])
    with pytest.raises(EvError, match="ends inside"):
        check.run([str(p)], [])


def test_nothing_to_check_fails():
    with pytest.raises(EvError, match="nothing to check"):
        check.run([], [])


def test_wrong_kit_fails():
    code, out = run_module(["evencurrent.check.template", "--kit", "nokit", "--lef", CASE])
    assert code == 2 and "nokit" in out


def test_command_line_fails_on_a_problem(tmp_path):
    p = case(tmp_path, "RECT 0 0.74 1.92 0.94", "RECT 0 1.16 1.92 1.36")
    code, out = run_module(["evencurrent.check.template", "--lef", p])
    assert code == 1 and "FAIL" in out and "VTAIL on Metal3" in out


# ---- GDS

def write_cell(lib, tmp_path, extra=None):
    c = lib.cell("ev_cml_inv_x1")
    if extra:
        extra(c.cell)
    c.write(str(tmp_path))
    return str(tmp_path / (c.name + ".gds"))


def test_drawn_cell_passes(lib, tmp_path):
    cells, bad = check.run([], [write_cell(lib, tmp_path)])
    assert bad == []
    cells, bad = check.run([str(tmp_path / "ev_cml_inv_x1.lef")], [])
    assert bad == []


def test_activ_in_the_rail_band_fails(lib, tmp_path):
    def activ(cell):
        ly = cell.layout()
        li = ly.layer(1, 0)
        # 5 nm inside the band at the top edge
        y = T.to_dbu(T.CELL_HEIGHT - T.RAIL_BAND) + 5
        cell.shapes(li).insert(db.Box(3000, y, 3300, y + 300))
    cells, bad = check.run([], [write_cell(lib, tmp_path, activ)])
    assert any("Activ" in b and "rail band" in b for b in bad), bad


def test_activ_at_the_band_edge_passes(lib, tmp_path):
    def activ(cell):
        li = cell.layout().layer(1, 0)
        y = T.to_dbu(T.RAIL_BAND)
        cell.shapes(li).insert(db.Box(2500, y, 2800, y + 300))
    cells, bad = check.run([], [write_cell(lib, tmp_path, activ)])
    assert not any("rail band" in b for b in bad), bad


def test_garbled_gds_fails(tmp_path):
    p = tmp_path / "bad.gds"
    p.write_bytes(b"\x00\x06\x00\x02\x00\x07garbage")
    with pytest.raises(EvError):
        check.run([], [str(p)])


# ---- the specification's template table

def test_spec_table_agrees():
    assert check.check_spec(os.path.join(ROOT, "doc", "spec.md")) == []


def test_spec_table_row_off_fails(tmp_path):
    text = open(os.path.join(ROOT, "doc", "spec.md")).read()
    p = tmp_path / "spec.md"
    p.write_text(text.replace("| VTAIL height | 0.84 um |", "| VTAIL height | 0.845 um |"))
    bad = check.check_spec(str(p))
    assert any("VTAIL height" in b for b in bad), bad


def test_spec_table_row_missing_fails(tmp_path):
    text = open(os.path.join(ROOT, "doc", "spec.md")).read()
    p = tmp_path / "spec.md"
    p.write_text("\n".join(l for l in text.splitlines() if not l.startswith("| rail band")))
    bad = check.check_spec(str(p))
    assert any("no row 'rail band'" in b for b in bad), bad


def test_spec_file_missing_fails():
    with pytest.raises(EvError):
        check.check_spec("/nonexistent/spec.md")
