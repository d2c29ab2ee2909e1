# The project's own measure of two of the kit's rules, LU.b and the wide-line spacing, as the
# specification states them; where its words leave a choice, the kit's deck settles it
# (libs.tech/klayout/tech/drc/rule_decks), as noted beside each rule. Prints one count a rule and
# layout, named by the file's stem (core.gds: core_lub = 0, ...); a layout that it cannot
# measure stops it with exit status 1 before any figure is printed.
#   $PYTHON_EXE scripts/rules.py build/gds/core.gds [...]
import math
import os
import re
import sys

import klayout.db as db

# layers (GDS layer, datatype), as the kit's technology names them (sg13g2.lyp)
ACTIV = (1, 0)
PSD = (14, 0)
NSD_BLOCK = (7, 21)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
METAL1 = (8, 0)
METALN = [(10, 0), (30, 0), (50, 0), (67, 0)]   # Metal2 .. Metal5
TOPMETAL2 = (134, 0)

LU_B_UM = 20.0
CIRCLE_POINTS = 512

# wide-line spacing: figure, layers, wider than (um), run above (um), space at least (um)
WIDE = [
    ("m1_wide_space", [METAL1], 0.30, 1.0, 0.22),        # M1.e
    ("m1_wide10_space", [METAL1], 10.0, 10.0, 0.60),     # M1.f
    ("mx_wide_space", METALN, 0.39, 1.0, 0.24),          # Mn.e, Metal2 to 5 added up
    ("mx_wide10_space", METALN, 10.0, 10.0, 0.60),       # Mn.f
    ("tm2_wide_space", [TOPMETAL2], 5.0, 50.0, 5.0),     # TM2.bR
]
FIGURES = ["lub"] + [w[0] for w in WIDE]


class Unmeasurable(Exception):
    pass


def to_dbu(um, dbu):
    n = um / dbu
    if abs(n - round(n)) > 1e-6:
        raise Unmeasurable(f"{um} um is not a whole number of database units ({dbu} um)")
    return int(round(n))


def region(layout, top, layer):
    li = layout.find_layer(*layer)
    if li is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(li)).merged()


# LU.b. N+ is Activ without pSD or nSD:block; a substrate tie is Activ with pSD in the PWell,
# that is outside NWell and PWell:block (the kit's nactiv and ptap; its 1 nm cut along DigiSub
# edges is left out, which moves no distance by more than 1 nm). Only the part of an N+ area
# outside NWell is measured, as the kit's nact_fet; the specification's "outside a well" leaves
# N+ under PWell:block in, which the kit's deck leaves out. "Every part" is taken as it reads: an
# area counts once if any part of it is more than 20 um from every tie (the kit's deck marks only
# an area that reaches no tie's 20 um at all). The distance is euclidean: the ties grow by a
# 512-point circle drawn inside 20 um, vertices rounded inward, so a part exactly 20 um away
# along x or y passes and one at a slant up to 2 nm nearer than 20 um may count (the kit's deck
# grows them in 0.5 um octagon steps instead).
def lub(layout, top):
    dbu = layout.dbu
    nwell = region(layout, top, NWELL)
    activ = region(layout, top, ACTIV)
    psd = region(layout, top, PSD)
    nplus = (activ - psd - region(layout, top, NSD_BLOCK) - nwell).merged()
    ties = (activ & psd) - nwell - region(layout, top, PWELL_BLOCK)
    r = to_dbu(LU_B_UM, dbu)
    circle = db.Polygon([db.Point(int(r * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                                  int(r * math.sin(2 * math.pi * k / CIRCLE_POINTS)))
                         for k in range(CIRCLE_POINTS)])
    reach = ties.minkowski_sum(circle).merged() if not ties.is_empty() else db.Region()
    far = nplus - reach
    return list(nplus.interacting(far).each())


# Wide-line spacing, as the kit's M1.e/f, Mn.e/f and TM2.bR: a wide part is what is left of the
# metal after shrinking and growing it by half the width, so a line exactly at the width is not
# wide ("wider than"); any metal edge facing a wide part's edge closer than the space counts
# where their projections on each other overlap by more than the run (the kit's
# projection_limits(run + 1 nm, nil)); exactly the space passes. The check sees through metal in
# between: shielding, the default in the kit's deck, drops the space between two wide lines in
# this module, as each line's own wide part lies on its edge. Touching markers count once (two
# wide lines make a pair each way; a line seen through an inner line marks over the inner one).
# The kit leaves TopMetal2 under IND out of TM2.bR; the specification makes no such exception.
def wide_space(layout, top, layers, wider, run, space):
    dbu = layout.dbu
    half = to_dbu(wider / 2, dbu)
    markers = []
    for layer in layers:
        metal = region(layout, top, layer)
        wide = metal.sized(-half).sized(half)
        pairs = metal.separation_check(
            wide, to_dbu(space, dbu), False, db.Region.Euclidian, None,
            to_dbu(run, dbu) + 1, None, False, db.Region.NoOppositeFilter,
            db.Region.NoRectFilter, False, db.Region.IgnoreProperties,
            db.Region.NeverIncludeZeroDistance)
        markers += list(pairs.polygons().merged().each())
    return markers


def measure(path):
    if not os.path.isfile(path):
        raise Unmeasurable("no such file")
    with open(path, "rb") as f:
        head = f.read(4)
    if head != b"\x00\x06\x00\x02":
        raise Unmeasurable("not a GDS file (no HEADER record)")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as e:
        raise Unmeasurable(f"unreadable: {e}")
    ghosts = [c.name for c in layout.each_cell() if c.is_ghost_cell()]
    if ghosts:
        raise Unmeasurable("references cells it does not hold: " + " ".join(ghosts))
    tops = layout.top_cells()
    if len(tops) != 1:
        raise Unmeasurable(f"{len(tops)} top cells, not one: " + " ".join(c.name for c in tops))
    top = tops[0]
    if top.bbox().empty():
        raise Unmeasurable(f"top cell {top.name} holds no shape")
    markers = {"lub": lub(layout, top)}
    for name, layers, wider, run, space in WIDE:
        markers[name] = wide_space(layout, top, layers, wider, run, space)
    return layout.dbu, markers


def main(paths):
    if not paths:
        print("usage: rules.py LAYOUT.gds [LAYOUT.gds ...]", file=sys.stderr)
        return 1
    names = [os.path.basename(p)[:-4] if p.endswith(".gds") else os.path.basename(p)
             for p in paths]
    for p, n in zip(paths, names):
        if not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", n):
            print(f"rules: {p}: the file's stem {n!r} cannot name a figure", file=sys.stderr)
            return 1
    if len(set(names)) != len(names):
        print("rules: two layouts share a name: " + " ".join(paths), file=sys.stderr)
        return 1
    results = []
    for p, n in zip(paths, names):
        try:
            results.append((n, measure(p)))
        except Unmeasurable as e:
            print(f"rules: {p}: {e}", file=sys.stderr)
            return 1
    for n, (dbu, markers) in results:
        for fig in FIGURES:
            for m in markers[fig]:
                b = m.bbox()
                print(f"rules: {n}_{fig} at ({b.left * dbu:.3f}, {b.bottom * dbu:.3f}; "
                      f"{b.right * dbu:.3f}, {b.top * dbu:.3f}) um", file=sys.stderr)
    for n, (dbu, markers) in results:
        for fig in FIGURES:
            print(f"{n}_{fig} = {len(markers[fig])}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
