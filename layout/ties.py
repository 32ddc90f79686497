# ----------------------------------------------------------------------
# ties.py               Reach of the substrate ties in a drawn cell
# ----------------------------------------------------------------------
#
# The kit's latch-up rule LU.b: every part of N+Activ outside NWell lies
# within 20 um of a pSD substrate tie. The kit's KLayout deck flags only a
# shape of N+Activ that lies wholly beyond that reach, so a long channel
# with a tie at one end passes it. This measures each part:
#
#     python3 -m layout.ties build/gds/delay_line.gds
#
# prints the largest distance from any part of N+Activ outside NWell to the
# nearest tie, and exits 1 when it is over 20 um.

import sys

import gdstk

from layout.delay_line import ACTIV, NWELL, PSD

NSD_BLOCK = (7, 21)
PWELL_BLOCK = (46, 21)

REACH_UM = 20.0           # LU.b
RESOLUTION_UM = 0.01      # of the distance found
TOLERANCE_UM = 0.001      # of the round offset's arcs


def layers(path):
    """Flattened polygons of the top cell of a GDS, by (layer, datatype)."""
    library = gdstk.read_gds(path)
    tops = library.top_level()
    if len(tops) != 1:
        raise ValueError(f"{path}: expected one top cell, found {len(tops)}")
    found = {}
    for polygon in tops[0].get_polygons():
        found.setdefault((polygon.layer, polygon.datatype), []).append(polygon)
    return found


def n_activ_and_ties(shapes):
    """N+Activ outside NWell, and pSD ties outside NWell, as the kit's deck derives them."""
    activ = shapes.get(ACTIV, [])
    outside = gdstk.boolean(shapes.get(NWELL, []), shapes.get(PWELL_BLOCK, []), "or")
    n_activ = gdstk.boolean(activ, gdstk.boolean(shapes.get(PSD, []), shapes.get(NSD_BLOCK, []), "or"), "not")
    n_activ = gdstk.boolean(n_activ, outside, "not")
    ties = gdstk.boolean(gdstk.boolean(activ, shapes.get(PSD, []), "and"), outside, "not")
    return n_activ, ties


def beyond(n_activ, ties, reach):
    """Parts of n_activ farther than reach from every tie."""
    if not ties:
        return list(n_activ)
    grown = gdstk.offset(ties, reach, join="round", tolerance=TOLERANCE_UM)
    return [part for part in gdstk.boolean(n_activ, grown, "not") if part.area() > TOLERANCE_UM ** 2]


def farthest(n_activ, ties):
    """Largest distance from a part of n_activ to its nearest tie, to RESOLUTION_UM."""
    if not n_activ:
        return 0.0
    if not ties:
        return float("inf")
    near, far = 0.0, RESOLUTION_UM
    while beyond(n_activ, ties, far):
        near, far = far, 2 * far
    while far - near > RESOLUTION_UM:
        middle = (near + far) / 2
        near, far = (middle, far) if beyond(n_activ, ties, middle) else (near, middle)
    return far


def main(path):
    n_activ, ties = n_activ_and_ties(layers(path))
    distance = farthest(n_activ, ties)
    print(f"{path}: {len(n_activ)} shapes of N+Activ outside NWell, {len(ties)} substrate ties, "
          f"farthest part {distance:.2f} um from a tie (LU.b: at most {REACH_UM:g} um)")
    return 0 if distance <= REACH_UM else 1


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit("usage: python3 -m layout.ties CELL.gds")
    sys.exit(main(sys.argv[1]))
