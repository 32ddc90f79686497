# ----------------------------------------------------------------------
# test_layout_ties.py   Substrate ties within reach in the drawn line
# ----------------------------------------------------------------------

from pathlib import Path

import gdstk
import pytest

from layout import ties

ROOT = Path(__file__).resolve().parents[1]
LINE_GDS = str(ROOT / "build" / "gds" / "delay_line.gds")


def write_cell(path, n_activ, tie_boxes, nwell_boxes=()):
    """A made-up cell: N+Activ rectangles, pSD ties and NWell, in um."""
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell("made_up")
    for (x0, y0), (x1, y1) in n_activ:
        cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=ties.ACTIV[0], datatype=ties.ACTIV[1]))
    for (x0, y0), (x1, y1) in tie_boxes:
        cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=ties.ACTIV[0], datatype=ties.ACTIV[1]))
        cell.add(gdstk.rectangle((x0 - 0.03, y0 - 0.03), (x1 + 0.03, y1 + 0.03),
                                 layer=ties.PSD[0], datatype=ties.PSD[1]))
    for (x0, y0), (x1, y1) in nwell_boxes:
        cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=ties.NWELL[0], datatype=ties.NWELL[1]))
    library.write_gds(str(path))
    return str(path)


def farthest(path):
    return ties.farthest(*ties.n_activ_and_ties(ties.layers(path)))


def test_channel_tied_at_one_end_is_found(tmp_path):
    # 7.2 um by 20 um of N+Activ, tie 1.2 um below its near end: its far end
    # lies 20.9 um away, the shape of the drawn line's p-side tails before
    # their far-end tie. The kit's deck passes it, since part of the shape
    # lies within reach.
    path = write_cell(tmp_path / "one_end.gds", [((0.6, 27.0), (7.8, 47.0))], [((0.4, 25.5), (8.0, 26.1))])
    assert farthest(path) == pytest.approx(20.9, abs=ties.RESOLUTION_UM)
    assert ties.main(path) == 1


def test_channel_tied_at_both_ends_passes(tmp_path):
    path = write_cell(tmp_path / "both_ends.gds", [((0.6, 27.0), (7.8, 47.0))],
                      [((0.4, 25.5), (8.0, 26.1)), ((0.4, 48.3), (8.0, 48.9))])
    assert farthest(path) == pytest.approx(11.1, abs=ties.RESOLUTION_UM)
    assert ties.main(path) == 0


def test_corner_distance_is_euclidean(tmp_path):
    # a 1 um square whose far corner lies 15 um right and 20 um up of the
    # tie's corner: 25 um away
    path = write_cell(tmp_path / "corner.gds", [((14.0, 19.0), (15.0, 20.0))], [((-1.0, -1.0), (0.0, 0.0))])
    assert farthest(path) == pytest.approx(25.0, abs=ties.RESOLUTION_UM)


def test_n_activ_inside_nwell_and_ties_inside_nwell_do_not_count(tmp_path):
    # N+Activ in NWell is a well tie, not a FET in the substrate; pSD in
    # NWell is no substrate tie
    inside = write_cell(tmp_path / "inside.gds", [((0.0, 0.0), (1.0, 1.0))], [], [((-1.0, -1.0), (2.0, 2.0))])
    assert farthest(inside) == 0.0
    no_tie = write_cell(tmp_path / "no_tie.gds", [((0.0, 0.0), (1.0, 1.0))], [((5.0, 0.0), (6.0, 1.0))],
                        [((4.0, -1.0), (7.0, 2.0))])
    assert farthest(no_tie) == float("inf")


def test_drawn_line_has_every_n_activ_within_reach():
    # make all (or make pytest) draws the line first; a missing GDS fails here
    distance = farthest(LINE_GDS)
    assert distance <= ties.REACH_UM, f"farthest N+Activ lies {distance:.2f} um from a substrate tie"
