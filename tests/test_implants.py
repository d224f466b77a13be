# ============================================================================
# test_implants.py   Implant enclosure check (nsd.5a, psd.5a) of the drawn cells
# ============================================================================

import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
sys.path.insert(0, str(ROOT / "tests"))

import implants                         # noqa: E402
from drawing import TAP_END, Drawing    # noqa: E402
from layout_cases import patched_layout  # noqa: E402

CELL = "implant_case"


def draw(path, shapes, cell=CELL):
    """One cell of rectangles, each (layer, x0, y0, x1, y1) in nm."""
    library = gdstk.Library("library", unit=1e-6, precision=1e-9)
    drawing = Drawing(library, cell)
    for shape in shapes:
        drawing.box(*shape)
    library.write_gds(path)
    return path


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------
# A diffusion of 1.0 um x 0.5 um whose nsdm reaches 125 nm beyond its left
# edge, 130 nm beyond one of its horizontal edges, and 100 nm and 60 nm
# beyond the other two.  The mirrored case swaps the short sides, so that
# the least enclosure is found in either order.

def diffusion(right, bottom, top, left=125):
    return [("diff", 0, 0, 1000, 500), ("nsdm", -left, -bottom, 1000 + right, 500 + top)]


def test_short_enclosures_are_found_with_their_figures(tmp_path):
    found, count = implants.check(draw(tmp_path / "case.gds", diffusion(100, 60, 130)), CELL)
    assert count == 1
    assert found == [("nsd.5a", 0.5, 0.0, 0.06), ("nsd.5a", 1.0, 0.25, 0.1)]


def test_mirrored_short_enclosures_are_found(tmp_path):
    found, _ = implants.check(draw(tmp_path / "case.gds", diffusion(125, 130, 60, left=100)), CELL)
    assert found == [("nsd.5a", 0.0, 0.25, 0.1), ("nsd.5a", 0.5, 0.5, 0.06)]


@pytest.mark.parametrize("right, bottom, top", [(100, 60, 130), (60, 130, 100)])
def test_command_prints_the_least_enclosure(tmp_path, capsys, right, bottom, top):
    path = draw(tmp_path / "case.gds", diffusion(right, bottom, top))
    assert implants.main(["--gds", str(path), "--cell", CELL]) == 1
    out = capsys.readouterr().out
    assert "2 implant enclosure violations" in out
    assert "the least enclosure is 0.06 um" in out


def test_enough_enclosure_passes(tmp_path, capsys):
    path = draw(tmp_path / "case.gds", diffusion(125, 125, 130))
    assert implants.check(path, CELL) == ([], 1)
    assert implants.main(["--gds", str(path), "--cell", CELL]) == 0
    assert "0 implant enclosure violations" in capsys.readouterr().out


def test_tap_flush_with_its_implant_encloses_by_zero(tmp_path):
    shapes = [("tap", 0, -200, 4000, 200), ("psdm", 0, -330, 4000, 330)]
    found, _ = implants.check(draw(tmp_path / "case.gds", shapes), CELL)
    assert found == [("psd.5a", 0.0, 0.0, 0.0), ("psd.5a", 4.0, 0.0, 0.0)]


def test_diffusion_running_out_of_its_implant_encloses_by_zero(tmp_path):
    shapes = [("diff", 0, 0, 1000, 500), ("nsdm", -130, -130, 500, 630)]
    found, _ = implants.check(draw(tmp_path / "case.gds", shapes), CELL)
    assert found == [("nsd.5a", 0.5, 0.25, 0.0)]


def test_butted_junction_is_no_violation(tmp_path):
    shapes = [("diff", 0, 0, 1000, 500), ("psdm", -130, -130, 1000, 630),
              ("tap", 1000, 0, 1400, 500), ("nsdm", 1000, -130, 1530, 630)]
    assert implants.check(draw(tmp_path / "case.gds", shapes), CELL) == ([], 2)


def test_violation_in_a_placed_cell_is_found_where_it_is_placed(tmp_path):
    library = gdstk.Library("library", unit=1e-6, precision=1e-9)
    leaf = Drawing(library, "leaf")
    leaf.box("tap", 0, -200, 4000, 200)
    leaf.box("psdm", 0, -330, 4000, 330)
    top = Drawing(library, CELL)
    top.place(leaf, 10000, 5000)
    library.write_gds(tmp_path / "placed.gds")
    found, _ = implants.check(tmp_path / "placed.gds", CELL)
    assert found == [("psd.5a", 10.0, 5.0, 0.0), ("psd.5a", 14.0, 5.0, 0.0)]


# ----------------------------------------------------------------------------
# The tap row primitive
# ----------------------------------------------------------------------------

def test_abutted_tap_rows_pass_and_keep_their_taps_apart(tmp_path):
    library = gdstk.Library("library", unit=1e-6, precision=1e-9)
    drawing = Drawing(library, CELL)
    drawing.tap_row("p", 0, 4000, 0, rail=True)
    drawing.tap_row("p", 4000, 8000, 0, rail=True)
    library.write_gds(tmp_path / "rows.gds")
    assert implants.check(tmp_path / "rows.gds", CELL) == ([], 2)
    taps = sorted(polygon.bounding_box()[0][0] for polygon in drawing.cell.polygons
                  if (polygon.layer, polygon.datatype) == (65, 44))
    assert taps == pytest.approx([TAP_END / 1000, 4 + TAP_END / 1000])
    assert 2 * TAP_END >= 270


def test_planted_flush_tap_rows_are_refused(tmp_path):
    folder = patched_layout(tmp_path, "output_buffer.py", "implant_tap_flush.patch")
    subprocess.run([sys.executable, str(folder / "output_buffer.py"), "--out", str(tmp_path / "buffer.gds")],
                   check=True, capture_output=True, text=True)
    found, _ = implants.check(tmp_path / "buffer.gds", "output_buffer")
    assert found == [("psd.5a", 0.0, 0.4, 0.0), ("psd.5a", 36.2, 0.4, 0.0)]


# ----------------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------------

def test_missing_gds_fails(tmp_path):
    with pytest.raises(implants.ImplantError, match="missing"):
        implants.check(tmp_path / "absent.gds", CELL)


def test_garbled_gds_fails(tmp_path):
    path = draw(tmp_path / "case.gds", diffusion(125, 125, 125))
    (tmp_path / "garbled.gds").write_bytes(path.read_bytes()[:100])
    with pytest.raises(implants.ImplantError, match="readable"):
        implants.check(tmp_path / "garbled.gds", CELL)


def test_cell_not_in_the_gds_fails(tmp_path):
    with pytest.raises(implants.ImplantError, match="no cell"):
        implants.check(draw(tmp_path / "case.gds", diffusion(125, 125, 125)), "nokit_cell")


def test_cell_without_diffusion_or_tap_fails(tmp_path, capsys):
    path = draw(tmp_path / "bare.gds", [("nsdm", 0, 0, 1000, 1000), ("met1", 0, 0, 1000, 1000)])
    with pytest.raises(implants.ImplantError, match="no diffusion or tap"):
        implants.check(path, CELL)
    assert implants.main(["--gds", str(path), "--cell", CELL]) == 1
    assert "Error: implants" in capsys.readouterr().err
