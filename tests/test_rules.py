import sys
from pathlib import Path

import klayout.db as db
import pytest

sys.path.insert(0, str(Path(__file__).parents[1] / "layout"))
import rules  # noqa: E402

DBU = 0.001


def gds(tmp_path, shapes):
    """A one-cell GDS of (layer, left, bottom, right, top) boxes in um."""
    layout = db.Layout()
    layout.dbu = DBU
    top = layout.create_cell("sample")
    for layer, *box in shapes:
        top.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    path = tmp_path / "sample.gds"
    layout.write(str(path))
    return str(path)


def names(tmp_path, shapes):
    return sorted({rule for rule, _ in rules.check(gds(tmp_path, shapes))[1]})


def tie(x, y):
    """A contacted p+ substrate tie of 1 um by 1 um with its lower left at x, y."""
    return [(rules.ACTIV, x, y, x + 1, y + 1), (rules.PSD, x - 0.1, y - 0.1, x + 1.1, y + 1.1),
            (rules.CONT, x + 0.4, y + 0.4, x + 0.56, y + 0.56)]


def nplus(x, y, width=1, height=1):
    return [(rules.ACTIV, x, y, x + width, y + height)]


# LATCH-UP TIE DISTANCE

@pytest.mark.parametrize("gap, broken", [(18.9, False), (19.1, True)])
def test_tie_reach_both_orders(tmp_path, gap, broken):
    # The far edge of the N+ box lies gap + 1 um from the tie's edge.
    right = tie(0, 0) + nplus(1 + gap, 0)
    left = nplus(0, 0) + tie(1 + gap, 0)
    assert (names(tmp_path, right) == ["LU.b"]) is broken
    assert (names(tmp_path, left) == ["LU.b"]) is broken


@pytest.mark.parametrize("offset, broken", [(13.9, False), (14.4, True)])
def test_tie_reach_is_round(tmp_path, offset, broken):
    # A corner offset of 13.9 um each way is 19.7 um away, and 14.4 um is 20.4 um away,
    # so a square reach would pass both.
    shapes = tie(0, 0) + [(rules.ACTIV, 1 + offset - 0.01, 1 + offset - 0.01, 1 + offset, 1 + offset)]
    assert (names(tmp_path, shapes) == ["LU.b"]) is broken


def test_every_part_of_a_long_n_plus_needs_a_tie(tmp_path):
    assert names(tmp_path, tie(0, 0) + nplus(1.5, 0, width=30)) == ["LU.b"]
    assert names(tmp_path, tie(0, 0) + nplus(1.5, 0, width=30) + tie(32, 0)) == []


def test_n_plus_in_a_well_needs_no_tie(tmp_path):
    shapes = tie(0, 0) + nplus(40, 0) + [(rules.NWELL, 39, -1, 42, 2)]
    assert names(tmp_path, shapes) == []


def test_tie_without_contact_does_not_count(tmp_path):
    shapes = [(rules.ACTIV, 0, 0, 1, 1), (rules.PSD, -0.1, -0.1, 1.1, 1.1)] + nplus(5, 0)
    assert names(tmp_path, shapes) == ["LU.b"]


# WIDE METAL SPACING

def pair(layer, width, space, run, other_width=None, wide_first=True):
    """Two parallel lines, the first of the given width, the second of other_width over run."""
    other = width if other_width is None else other_width
    first = (layer, 0, 0, width, run + 4)
    second = (layer, width + space, 2, width + space + other, 2 + run)
    if wide_first:
        return [first, second]
    mirrored = lambda shape: (shape[0], -shape[3], shape[2], -shape[1], shape[4])
    return [mirrored(second), mirrored(first)]


@pytest.mark.parametrize("wide_first", [True, False])
@pytest.mark.parametrize("space, broken", [(0.21, True), (0.23, False)])
def test_metal1_wide_line(tmp_path, wide_first, space, broken):
    shapes = pair(rules.METAL1, 0.4, space, 2.0, other_width=0.16, wide_first=wide_first)
    assert ("M1.e" in names(tmp_path, shapes)) is broken


def test_metal1_narrow_lines_are_not_judged(tmp_path):
    assert names(tmp_path, pair(rules.METAL1, 0.28, 0.19, 2.0)) == []


@pytest.mark.parametrize("run, broken", [(0.9, False), (1.1, True)])
def test_metal1_short_run(tmp_path, run, broken):
    assert ("M1.e" in names(tmp_path, pair(rules.METAL1, 0.4, 0.2, run))) is broken


@pytest.mark.parametrize("layer", list(rules.METALS.values()))
@pytest.mark.parametrize("space, broken", [(0.23, True), (0.25, False)])
def test_upper_metal_wide_line(tmp_path, layer, space, broken):
    number = {value: key[-1] for key, value in rules.METALS.items()}[layer]
    assert (f"M{number}.e" in names(tmp_path, pair(layer, 0.4, space, 2.0, 0.2))) is broken


def test_upper_metal_width_limit(tmp_path):
    assert names(tmp_path, pair(rules.METALS["Metal2"], 0.38, 0.23, 2.0, 0.2)) == []


@pytest.mark.parametrize("wide_first", [True, False])
@pytest.mark.parametrize("width, space, broken", [(11, 0.5, True), (11, 0.62, False), (9, 0.5, False)])
def test_very_wide_line(tmp_path, wide_first, width, space, broken):
    shapes = pair(rules.METALS["Metal3"], width, space, 12.0, other_width=1.0, wide_first=wide_first)
    assert ("M3.f" in names(tmp_path, shapes)) is broken
    assert "M3.e" not in names(tmp_path, shapes)


@pytest.mark.parametrize("width, space, run, broken",
                         [(6, 4.9, 60, True), (6, 5.1, 60, False), (6, 4.9, 40, False), (4.9, 4.9, 60, False)])
def test_top_metal2(tmp_path, width, space, run, broken):
    shapes = pair(rules.TOPMETAL2, width, space, run, other_width=2.0)
    assert ("TM2.bR" in names(tmp_path, shapes)) is broken


# INPUTS

def test_missing_gds_fails(tmp_path):
    with pytest.raises(rules.RuleError):
        rules.check(str(tmp_path / "absent.gds"))
    assert rules.main([str(tmp_path / "absent.gds")]) == 1


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02not a stream")
    with pytest.raises(rules.RuleError):
        rules.check(str(path))


def test_empty_gds_fails(tmp_path):
    layout = db.Layout()
    layout.create_cell("empty")
    path = tmp_path / "empty.gds"
    layout.write(str(path))
    with pytest.raises(rules.RuleError):
        rules.check(str(path))


def test_no_arguments_fail():
    assert rules.main([]) == 2


def test_violation_fails_the_run(tmp_path, capsys):
    path = gds(tmp_path, tie(0, 0) + nplus(30, 0))
    assert rules.main([path]) == 1
    assert "1 violations" in capsys.readouterr().out
