import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import rules  # noqa: E402

METAL1 = rules.METALS["Metal1"]
METAL3 = rules.METALS["Metal3"]
METAL4 = rules.METALS["Metal4"]
METAL5 = rules.METALS["Metal5"]
TOPMETAL2 = rules.METALS["TopMetal2"]


# HELPERS

def write_layout(path, shapes, cell="TOP", other_tops=()):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    for layer, boxes in shapes.items():
        index = layout.layer(*layer)
        for box in boxes:
            top.shapes(index).insert(db.DBox(*box))
    for name in other_tops:
        layout.create_cell(name)
    layout.write(str(path))
    return path


def tie(left, bottom, right, top):
    return {rules.ACTIV: [(left, bottom, right, top)], rules.PSD: [(left, bottom, right, top)]}


def join(*groups):
    shapes = {}
    for group in groups:
        for layer, boxes in group.items():
            shapes.setdefault(layer, []).extend(boxes)
    return shapes


def lu_b(tmp_path, shapes):
    latchup, _ = rules.check(write_layout(tmp_path / "lu.gds", shapes))
    return latchup


def wide_space(tmp_path, shapes):
    _, spacing = rules.check(write_layout(tmp_path / "space.gds", shapes))
    return spacing


def beside(layer, width, run, space, neighbour_width):
    """A wide line and a narrower neighbour that faces it over the run."""
    length = run + 4 * width + 2
    bottom = (length - run) / 2
    left = width + space
    return {layer: [(0, 0, width, length), (left, bottom, left + neighbour_width, bottom + run)]}


# LU.b

@pytest.mark.parametrize("far_edge, expected", [(21.9, 0), (22.1, 1)])
def test_lu_b_reach(tmp_path, far_edge, expected):
    # the tie ends at x = 2, so the far edge of the N+ area lies far_edge - 2 from it
    found = lu_b(tmp_path, join(tie(0, 0, 2, 2), {rules.ACTIV: [(4, 0, far_edge, 2)]}))
    assert len(found) == expected
    if expected:
        assert "20.100 um" in str(found[0])
        assert found[0].x == pytest.approx(22.1)


def test_lu_b_nwell_not_counted(tmp_path):
    shapes = join(tie(0, 0, 2, 2), {rules.ACTIV: [(40, 0, 42, 2)], rules.NWELL: [(39, -1, 43, 3)]})
    assert lu_b(tmp_path, shapes) == []


def test_lu_b_far_corner(tmp_path):
    # only the corner at (18, 18) of a 15 um square is out of reach, 16 * sqrt(2) from the tie corner
    found = lu_b(tmp_path, join(tie(0, 0, 2, 2), {rules.ACTIV: [(3, 3, 18, 18)]}))
    assert len(found) == 1
    assert (found[0].x, found[0].y) == (pytest.approx(18), pytest.approx(18))
    assert "22.627 um" in str(found[0])


@pytest.mark.parametrize("diagonal, expected", [(19.95, 0), (20.05, 1)])
def test_lu_b_distance_is_euclidean(tmp_path, diagonal, expected):
    corner = 2 + round(diagonal / 2 ** 0.5, 3)
    found = lu_b(tmp_path, join(tie(0, 0, 2, 2), {rules.ACTIV: [(3, 3, corner, corner)]}))
    assert len(found) == expected


def test_lu_b_pplus_in_nwell_is_no_tie(tmp_path):
    shapes = join(tie(0, 0, 2, 2), {rules.NWELL: [(-1, -1, 3, 3)], rules.ACTIV: [(10, 0, 12, 2)]})
    found = lu_b(tmp_path, shapes)
    assert len(found) == 1
    assert "no substrate tie" in str(found[0])


def test_lu_b_pwell_block_not_counted(tmp_path):
    shapes = join(tie(0, 0, 2, 2), {rules.ACTIV: [(40, 0, 42, 2)], rules.PWELL_BLOCK: [(39, -1, 43, 3)]})
    assert lu_b(tmp_path, shapes) == []


# WIDE-LINE SPACING

SPACING_CASES = [
    # layer, width, run, space, neighbour width, expected
    pytest.param(METAL1, 0.31, 2.0, 0.21, 0.2, 1, id="m1-breaks"),
    pytest.param(METAL1, 0.31, 2.0, 0.22, 0.2, 0, id="m1-at-limit"),
    pytest.param(METAL1, 0.31, 2.0, 0.23, 0.2, 0, id="m1-meets"),
    pytest.param(METAL1, 0.31, 0.99, 0.19, 0.2, 0, id="m1-short-run"),
    pytest.param(METAL1, 0.31, 1.01, 0.19, 0.2, 1, id="m1-run-just-over"),
    pytest.param(METAL1, 0.30, 2.0, 0.19, 0.2, 0, id="m1-not-wide"),
    pytest.param(METAL3, 0.40, 2.0, 0.23, 0.2, 1, id="m3-breaks"),
    pytest.param(METAL3, 0.40, 2.0, 0.25, 0.2, 0, id="m3-meets"),
    pytest.param(METAL3, 0.40, 0.99, 0.22, 0.2, 0, id="m3-short-run"),
    pytest.param(METAL3, 0.39, 2.0, 0.22, 0.2, 0, id="m3-not-wide"),
    pytest.param(METAL5, 0.40, 2.0, 0.23, 0.2, 1, id="m5-breaks"),
    pytest.param(METAL5, 0.40, 2.0, 0.25, 0.2, 0, id="m5-meets"),
    pytest.param(METAL1, 10.5, 12.0, 0.59, 0.2, 1, id="m1-10um-breaks"),
    pytest.param(METAL1, 10.5, 12.0, 0.61, 0.2, 0, id="m1-10um-meets"),
    pytest.param(METAL1, 10.5, 9.99, 0.59, 0.2, 0, id="m1-10um-short-run"),
    pytest.param(METAL1, 9.99, 12.0, 0.59, 0.2, 0, id="m1-10um-not-wide"),
    pytest.param(METAL4, 10.5, 12.0, 0.59, 0.2, 1, id="m4-10um-breaks"),
    pytest.param(METAL4, 10.5, 12.0, 0.61, 0.2, 0, id="m4-10um-meets"),
    pytest.param(TOPMETAL2, 5.5, 55.0, 4.99, 2.0, 1, id="tm2-breaks"),
    pytest.param(TOPMETAL2, 5.5, 55.0, 5.01, 2.0, 0, id="tm2-meets"),
    pytest.param(TOPMETAL2, 5.5, 49.9, 4.0, 2.0, 0, id="tm2-short-run"),
    pytest.param(TOPMETAL2, 4.99, 55.0, 4.0, 2.0, 0, id="tm2-not-wide"),
]


@pytest.mark.parametrize("layer, width, run, space, neighbour_width, expected", SPACING_CASES)
def test_wide_space(tmp_path, layer, width, run, space, neighbour_width, expected):
    found = wide_space(tmp_path, beside(layer, width, run, space, neighbour_width))
    assert len(found) == expected
    if expected:
        assert f"space {space:.3f} um" in str(found[0])


def test_wide_space_inductor_exempt(tmp_path):
    shapes = beside(TOPMETAL2, 5.5, 55.0, 4.99, 2.0)
    shapes[rules.IND] = [(-10, -10, 30, 100)]
    assert wide_space(tmp_path, shapes) == []


def test_wide_space_jogged_neighbour(tmp_path):
    # two 0.6 um pieces at 0.21 and 0.215 um make one run of 1.2 um
    shapes = {METAL1: [(0, 0, 0.5, 5), (0.71, 1, 0.91, 1.6), (0.715, 1.6, 0.91, 2.2)]}
    found = wide_space(tmp_path, shapes)
    assert len(found) == 1
    assert "space 0.210 um over a run of 1.200 um" in str(found[0])


def test_wide_space_counted_once_between_wide_lines(tmp_path):
    assert len(wide_space(tmp_path, {METAL1: [(0, 0, 0.5, 5), (0.71, 0, 1.21, 5)]})) == 1


def test_wide_space_notch(tmp_path):
    # a U of two wide arms joined at the bottom
    shapes = {METAL1: [(0, 0, 0.5, 5), (0.71, 0, 1.21, 5), (0, 0, 1.21, 0.5)]}
    assert len(wide_space(tmp_path, shapes)) == 1


# COMMAND LINE

def test_report_lines(tmp_path, capsys):
    shapes = join(tie(0, 0, 2, 2), {rules.ACTIV: [(4, 0, 22.1, 2)]}, beside(METAL1, 0.31, 2.0, 0.21, 0.2))
    assert rules.main([str(write_layout(tmp_path / "bad.gds", shapes))]) == 1
    lines = capsys.readouterr().out.splitlines()
    assert lines[:2] == ["lu_b_violations = 1", "wide_space_violations = 1"]
    assert lines[2].startswith("LU.b N+Activ at (22.100, ")
    assert lines[3].startswith("M1.e Metal1 at (")
    assert len(lines) == 4


def test_clean_layout_exits_zero(tmp_path):
    shapes = join(tie(0, 0, 2, 2), {rules.ACTIV: [(4, 0, 10, 2)]}, beside(METAL1, 0.31, 2.0, 0.23, 0.2))
    path = write_layout(tmp_path / "clean.gds", shapes)
    result = subprocess.run([sys.executable, str(ROOT / "layout" / "rules.py"), str(path)],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["lu_b_violations = 0", "wide_space_violations = 0"]


def cannot_run(capsys, argv):
    status = rules.main(argv)
    captured = capsys.readouterr()
    assert status == 2
    assert "violations" not in captured.out
    assert captured.err
    return captured.err


def test_missing_file(tmp_path, capsys):
    assert "no such file" in cannot_run(capsys, [str(tmp_path / "missing.gds")])


def test_garbled_file(tmp_path, capsys):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + bytes(range(256)) * 4)
    cannot_run(capsys, [str(path)])


def test_truncated_file(tmp_path, capsys):
    whole = write_layout(tmp_path / "whole.gds", beside(METAL1, 0.31, 2.0, 0.21, 0.2)).read_bytes()
    path = tmp_path / "truncated.gds"
    path.write_bytes(whole[: len(whole) // 2])
    cannot_run(capsys, [str(path)])


def test_wrong_cell(tmp_path, capsys):
    path = write_layout(tmp_path / "cell.gds", beside(METAL1, 0.31, 2.0, 0.21, 0.2))
    assert "no cell" in cannot_run(capsys, [str(path), "--cell", "PUMP"])


def test_named_cell(tmp_path, capsys):
    path = write_layout(tmp_path / "named.gds", beside(METAL1, 0.31, 2.0, 0.21, 0.2), cell="PUMP", other_tops=["SPARE"])
    assert rules.main([str(path), "--cell", "PUMP"]) == 1
    assert "wide_space_violations = 1" in capsys.readouterr().out


def test_two_top_cells(tmp_path, capsys):
    path = write_layout(tmp_path / "tops.gds", beside(METAL1, 0.31, 2.0, 0.21, 0.2), other_tops=["SPARE"])
    assert "more than one top cell" in cannot_run(capsys, [str(path)])


def test_empty_layout(tmp_path, capsys):
    # a cell with shapes on a layer that neither rule reads
    path = write_layout(tmp_path / "empty.gds", {(63, 0): [(0, 0, 10, 10)]})
    assert "nothing to check" in cannot_run(capsys, [str(path)])
