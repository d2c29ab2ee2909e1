# The project's own measure of two of the kit's rules, LU.b and the wide-line spacing, as the
# specification states them; where its words leave a choice, the kit's deck settles it
# (libs.tech/klayout/tech/drc/rule_decks), as noted beside each rule. Beside them, the stray
# labels: text that an LVS taking labels for pins would read as a pin the schematic does not
# have. Prints one count a rule and layout, named by the file's stem (core.gds: core_lub = 0,
# ...), and each marker on stderr; a layout that it cannot measure, or whose schematic netlist
# (PORTS/CELL.spice) is missing or holds no subckt line of its name, stops it with exit status 1
# before any figure is printed.
#   $PYTHON_EXE scripts/rules.py --ports build/xschem build/gds/core.gds [...]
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
# the metal layers' text and pin datatypes, Metal1 .. TopMetal2 (sg13g2.lyp: 8/25, 8/2, ...)
METAL_LAYERS = [8, 10, 30, 50, 67, 126, 134]
TEXT_DATATYPE, PIN_DATATYPE = 25, 2
PORT_LABEL_LAYERS = {(m, d) for m in METAL_LAYERS for d in (TEXT_DATATYPE, PIN_DATATYPE)}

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
FIGURES = ["lub"] + [w[0] for w in WIDE] + ["stray_labels"]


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


# The ports of CELL: the names on its subckt line in the schematic netlist, as xschem writes it
# commented out (**.subckt CELL port ...) or as a plain .subckt line, with its + continuation
# lines; a parameter (name=value, or what follows params:) ends them. Two subckt lines of the name
# must list the same ports.
def ports(folder, cell):
    path = os.path.join(folder, cell + ".spice")
    try:
        with open(path) as f:
            lines = f.read().splitlines()
    except OSError as e:
        raise Unmeasurable(f"no schematic netlist {path}: {e.strerror}")
    except UnicodeDecodeError:
        raise Unmeasurable(f"schematic netlist {path} is not text")
    found = []
    for i, line in enumerate(lines):
        m = re.match(r"(\*\*)?\.subckt\s+(\S+)(.*)$", line, re.IGNORECASE)
        if not m or m.group(2) != cell:
            continue
        lead = m.group(1) or ""
        words = m.group(3).split()
        for more in lines[i + 1:]:
            if not more.startswith(lead + "+"):
                break
            words += more[len(lead) + 1:].split()
        names = []
        for w in words:
            if "=" in w or w.lower() == "params:":
                break
            names.append(w)
        found.append(names)
    if not found:
        raise Unmeasurable(f"schematic netlist {path} holds no subckt line of {cell}")
    if any(f != found[0] for f in found):
        raise Unmeasurable(f"schematic netlist {path} holds subckt lines of {cell} "
                           "with different ports")
    return set(found[0])


# Stray labels: every text in a cell below the top cell (counted once a cell, however often it is
# placed), and every text in the top cell that is not on a metal layer's text or pin datatype or
# that names no port of the cell. Names compare exactly as the GDS and the netlist spell them.
def stray_labels(layout, top, cell_ports):
    strays = []
    for li in layout.layer_indexes():
        info = layout.get_info(li)
        layer = (info.layer, info.datatype)
        for cell in layout.each_cell():
            for shape in cell.shapes(li).each(db.Shapes.STexts):
                name = shape.text_string
                if cell.cell_index() != top.cell_index():
                    why = "below the top cell"
                elif layer not in PORT_LABEL_LAYERS:
                    why = "not on a metal text or pin layer"
                elif name not in cell_ports:
                    why = "no port of the cell"
                else:
                    continue
                t = shape.text_pos
                strays.append(f"{name} on {layer[0]}/{layer[1]} in cell {cell.name} at "
                              f"({t.x * layout.dbu:.3f}, {t.y * layout.dbu:.3f}) um: {why}")
    return sorted(strays)


def where(dbu, polygon):
    b = polygon.bbox()
    return (f"at ({b.left * dbu:.3f}, {b.bottom * dbu:.3f}; "
            f"{b.right * dbu:.3f}, {b.top * dbu:.3f}) um")


def measure(path, cell, ports_folder):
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
    cell_ports = ports(ports_folder, cell)
    dbu = layout.dbu
    markers = {"lub": [where(dbu, p) for p in lub(layout, top)]}
    for name, layers, wider, run, space in WIDE:
        markers[name] = [where(dbu, p) for p in wide_space(layout, top, layers, wider, run, space)]
    markers["stray_labels"] = stray_labels(layout, top, cell_ports)
    return markers


USAGE = "usage: rules.py --ports NETLIST_FOLDER LAYOUT.gds [LAYOUT.gds ...]"


def main(args):
    ports_folder, paths = None, []
    i = 0
    while i < len(args):
        a = args[i]
        if a == "--ports":
            if i + 1 == len(args):
                print(f"rules: --ports names no folder\n{USAGE}", file=sys.stderr)
                return 1
            ports_folder = args[i + 1]
            i += 2
            continue
        if a.startswith("--ports="):
            ports_folder = a[len("--ports="):]
        elif a.startswith("-"):
            print(f"rules: unknown option {a}\n{USAGE}", file=sys.stderr)
            return 1
        else:
            paths.append(a)
        i += 1
    if not paths:
        print(USAGE, file=sys.stderr)
        return 1
    if not ports_folder:
        print(f"rules: the stray labels need the schematic netlists' folder (--ports)\n{USAGE}",
              file=sys.stderr)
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
            results.append((n, measure(p, n, ports_folder)))
        except Unmeasurable as e:
            print(f"rules: {p}: {e}", file=sys.stderr)
            return 1
    for n, markers in results:
        for fig in FIGURES:
            for m in markers[fig]:
                print(f"rules: {n}_{fig} {m}", file=sys.stderr)
    for n, markers in results:
        for fig in FIGURES:
            print(f"{n}_{fig} = {len(markers[fig])}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
