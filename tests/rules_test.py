# Cases for scripts/rules.py: small layouts drawn on the kit's 5 nm grid just inside and just
# outside each rule's numbers, and labels of each kind the stray-label count tells apart, each
# with its exact count and the reason for it; and inputs that must stop the script with no figure.
#
#   $PYTHON_EXE tests/rules_test.py
import os
import subprocess
import sys
import tempfile
import unittest

import klayout.db as db

SCRIPT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "scripts", "rules.py")
FIGURES = ["lub", "m1_wide_space", "m1_wide10_space", "mx_wide_space", "mx_wide10_space",
           "tm2_wide_space", "stray_labels"]

ACTIV, PSD, NSD_BLOCK, NWELL, PWELL_BLOCK = (1, 0), (14, 0), (7, 21), (31, 0), (46, 21)
M1, M2, M3, M4, M5, TM1, TM2 = (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0), (134, 0)
METALS = [M1, M2, M3, M4, M5, TM1, TM2]
M1_TEXT, M3_TEXT, ACTIV_TEXT = (8, 25), (30, 25), (1, 25)

# the ports of every drawn case's schematic netlist
PORTS = ["vdd", "vss", "en", "pb"]


def nm(um):
    n = round(um * 1000)
    assert n % 5 == 0 and abs(um * 1000 - n) < 1e-6, f"{um} um is off the 5 nm grid"
    return n


def box(layer, x1, y1, x2, y2):
    return (layer, (x1, y1, x2, y2))


def label(layer, x, y, text):
    return (layer, (text, x, y))


def write(path, shapes, child=None, dbu=0.001):
    """shapes (boxes and labels) go into the top cell; child = (shapes, [(dx, dy, quarter
    turns), ...]) places a cell in it."""
    ly = db.Layout()
    ly.dbu = dbu
    top = ly.create_cell("top")

    def draw(cell, shapes):
        for layer, geometry in shapes:
            if isinstance(geometry[0], str):
                text, x, y = geometry
                cell.shapes(ly.layer(*layer)).insert(db.DText(text, nm(x) / 1000, nm(y) / 1000))
                continue
            x1, y1, x2, y2 = geometry
            cell.shapes(ly.layer(*layer)).insert(
                db.DBox(nm(x1) / 1000, nm(y1) / 1000, nm(x2) / 1000, nm(y2) / 1000))
    draw(top, shapes)
    if child:
        kid = ly.create_cell("kid")
        draw(kid, child[0])
        for dx, dy, rot in child[1]:
            top.insert(db.DCellInstArray(kid.cell_index(),
                                         db.DTrans(rot, False, nm(dx) / 1000, nm(dy) / 1000)))
    ly.write(path)


def netlist(folder, cell, line=None):
    """The schematic netlist of cell as xschem writes it, its subckt line commented out."""
    if line is None:
        line = f"**.subckt {cell} " + " ".join(PORTS)
    with open(os.path.join(folder, cell + ".spice"), "w") as f:
        f.write(f"** sch_path: {cell}.sch\n{line}\n*.iopin vdd\n"
                "XM1 pb en vss vss sg13_lv_nmos w=1u l=1u ng=1 m=1\n**.ends\n.end\n")


# the tie: Activ under pSD, (0, 0)-(1, 1); N+ is Activ alone
TIE = [box(ACTIV, 0, 0, 1, 1), box(PSD, -0.3, -0.3, 1.3, 1.3)]


def nplus(x1, y1, x2, y2):
    return box(ACTIV, x1, y1, x2, y2)


def pair(layer, w, s, run=20.0, length=20.0, x0=0.0, nw=0.2, below=False):
    """A line w wide and length long, and a line nw wide at space s beside it over x0..x0+run."""
    line = box(layer, 0, 0, length, w)
    if below:
        return [line, box(layer, x0, -s - nw, x0 + run, -s)]
    return [line, box(layer, x0, w + s, x0 + run, w + s + nw)]


def vertical(shapes):
    return [(l, (-y2, x1, -y1, x2)) for l, (x1, y1, x2, y2) in shapes]


# name: (shapes, {figure: count}, why); a figure not named counts 0
CASES = {
    # LU.b: every part of an N+ area outside a well within 20 um of a substrate tie
    "lub_in": (TIE + [nplus(20.4, 0, 20.9, 1)], {}, "far edge 19.9 um from the tie"),
    "lub_exact": (TIE + [nplus(20.5, 0, 21.0, 1)], {}, "far edge 20.0 um from the tie: within"),
    "lub_out": (TIE + [nplus(20.6, 0, 21.1, 1)], {"lub": 1}, "far edge 20.1 um from the tie"),
    "lub_out_left": (TIE + [nplus(-20.1, 0, -19.6, 1)], {"lub": 1}, "20.1 um, on the tie's left"),
    "lub_in_up": (TIE + [nplus(0, 20.4, 1, 20.9)], {}, "19.9 um above the tie"),
    "lub_out_up": (TIE + [nplus(0, 20.6, 1, 21.1)], {"lub": 1}, "20.1 um above the tie"),
    "lub_strip_in": (TIE + [nplus(7, 0, 20.9, 1)], {}, "a strip from 6 to 19.9 um"),
    "lub_strip_out": (TIE + [nplus(7, 0, 21.1, 1)], {"lub": 1},
                      "a strip from 6 to 20.1 um: its far part is out, though its near part is in"),
    "lub_slant_in": (TIE + [nplus(14.64, 14.64, 15.14, 15.14)], {},
                     "far corner 14.14 um right and up of the tie's corner: 19.997 um"),
    "lub_slant_out": (TIE + [nplus(14.65, 14.65, 15.15, 15.15)], {"lub": 1},
                      "far corner 14.15 um right and up: 20.011 um"),
    "lub_shallow_in": (TIE + [nplus(19.4, 6.9, 19.9, 7.4)], {},
                       "far corner 18.9 and 6.4 um off the tie's corner: 19.954 um"),
    "lub_shallow_out": (TIE + [nplus(19.5, 7.0, 20.0, 7.5)], {"lub": 1},
                        "far corner 19.0 and 6.5 um off: 20.081 um"),
    "lub_nearest_tie_first": (TIE + [box(ACTIV, 60, 0, 61, 1), box(PSD, 59.7, -0.3, 61.3, 1.3),
                                     nplus(20.4, 0, 20.9, 1)], {},
                              "ties 19.9 um to the left and 39.6 um to the right"),
    "lub_nearest_tie_last": ([box(ACTIV, 60, 0, 61, 1), box(PSD, 59.7, -0.3, 61.3, 1.3)] + TIE +
                             [nplus(40.1, 0, 40.6, 1)], {},
                             "ties 39.6 um to the left and 19.9 um to the right"),
    "lub_two_areas": ([nplus(0, 0, 1, 1), nplus(5, 0, 6, 1)], {"lub": 2},
                      "two N+ areas and no tie: each area counts"),
    "lub_well_part_in": (TIE + [nplus(10, 0, 30, 1), box(NWELL, 20.9, -1, 31, 2)], {},
                         "N+ runs into NWell at 19.9 um: only the part outside is measured"),
    "lub_well_part_out": (TIE + [nplus(10, 0, 30, 1), box(NWELL, 21.1, -1, 31, 2)], {"lub": 1},
                          "N+ runs into NWell at 20.1 um"),
    "lub_well_tie": (TIE + [nplus(25, 0, 25.5, 1), box(ACTIV, 22, 0, 23, 1),
                            box(PSD, 21.7, -0.3, 23.3, 1.3), box(NWELL, 21, -2, 24, 3)],
                     {"lub": 1},
                     "pSD Activ in NWell 2 um away is no substrate tie; the tie is 24.5 um away"),
    "lub_blocked_tie": ([box(ACTIV, 0, 0, 1, 1), box(PSD, -0.3, -0.3, 1.3, 1.3),
                         box(PWELL_BLOCK, -1, -1, 2, 2), nplus(10, 0, 11, 1)], {"lub": 1},
                        "pSD Activ under PWell:block is no substrate tie"),
    "lub_nsd_block": ([box(ACTIV, 0, 0, 1, 1), box(NSD_BLOCK, -0.3, -0.3, 1.3, 1.3)], {},
                      "Activ under nSD:block is not N+"),

    # Metal1: 0.22 um beside a line wider than 0.3 um over a run above 1 um (M1.e)
    "m1_in": (pair(M1, 0.31, 0.23), {}, "0.23 um beside a 0.31 um line"),
    "m1_out": (pair(M1, 0.31, 0.21), {"m1_wide_space": 1}, "0.21 um beside a 0.31 um line"),
    "m1_out_below": (pair(M1, 0.31, 0.21, below=True), {"m1_wide_space": 1}, "the same, below"),
    "m1_out_vertical": (vertical(pair(M1, 0.31, 0.21)), {"m1_wide_space": 1}, "the same, upright"),
    "m1_space_exact": (pair(M1, 0.31, 0.22), {}, "exactly 0.22 um"),
    "m1_narrow_in": (pair(M1, 0.29, 0.23), {}, "0.23 um beside a 0.29 um line"),
    "m1_narrow_out": (pair(M1, 0.29, 0.21), {}, "0.21 um beside a 0.29 um line: not wide"),
    "m1_width_exact": (pair(M1, 0.30, 0.21), {}, "a line of exactly 0.3 um is not wider than 0.3"),
    "m1_run_0p9": (pair(M1, 0.31, 0.21, run=0.9, x0=5), {}, "run of 0.9 um"),
    "m1_run_exact": (pair(M1, 0.31, 0.21, run=1.0, x0=5), {}, "run of exactly 1.0 um"),
    "m1_run_1p1": (pair(M1, 0.31, 0.21, run=1.1, x0=5), {"m1_wide_space": 1}, "run of 1.1 um"),
    "m1_overlap_0p9": (pair(M1, 0.31, 0.21, run=10.9, x0=19.1), {},
                       "a 10.9 um line that overlaps the wide one by 0.9 um"),
    "m1_overlap_1p1": (pair(M1, 0.31, 0.21, run=11.1, x0=18.9), {"m1_wide_space": 1},
                       "an 11.1 um line that overlaps the wide one by 1.1 um"),
    "m1_two_wide": (pair(M1, 0.31, 0.21, nw=0.31), {"m1_wide_space": 1},
                    "two 0.31 um lines 0.21 um apart: one place"),
    "m1_both_sides": (pair(M1, 0.31, 0.21) + pair(M1, 0.31, 0.21, below=True)[1:],
                      {"m1_wide_space": 2}, "0.21 um neighbours on both sides"),
    "m1_hierarchy": ([box(M1, 0, -50, 1, -49)], (pair(M1, 0.31, 0.21), [(0, 0, 0), (0, 10, 1)]),
                     {"m1_wide_space": 2},
                     "the 0.21 um case placed twice in a child cell, once turned"),
    "m1_notch": ([box(M1, 0, 0, 20, 0.31), box(M1, 0, 0.52, 20, 0.72),
                  box(M1, 19.8, 0.31, 20, 0.52)], {"m1_wide_space": 1},
                 "a 0.21 um notch between a wide line and a narrow one it joins"),
    # Metal1: 0.6 um where width and run pass 10 um (M1.f)
    "m1_10_in": (pair(M1, 10.05, 0.61, run=10.1, x0=5), {}, "0.61 um, width 10.05, run 10.1"),
    "m1_10_out": (pair(M1, 10.05, 0.59, run=10.1, x0=5), {"m1_wide10_space": 1},
                  "0.59 um, width 10.05, run 10.1"),
    "m1_10_narrow": (pair(M1, 9.95, 0.59, run=10.1, x0=5), {}, "0.59 um, width 9.95 only"),
    "m1_10_short": (pair(M1, 10.05, 0.59, run=9.9, x0=5), {}, "0.59 um, run 9.9 only"),
    "m1_10_both": (pair(M1, 10.05, 0.21, run=10.1, x0=5),
                   {"m1_wide_space": 1, "m1_wide10_space": 1}, "0.21 um breaks both rules"),
    "m1_through": ([box(M1, 0, 0, 20, 10.05), box(M1, 4, 10.23, 16, 10.39),
                    box(M1, 4, 10.57, 16, 10.77)],
                   {"m1_wide_space": 1, "m1_wide10_space": 1},
                   "a 0.16 um line 0.18 um beside a 10.05 um one, another 0.18 um beyond it: one "
                   "place for each rule"),
    # Metal2 to 5: 0.24 um beside a line wider than 0.39 um over a run above 1 um (Mn.e)
    "m2_in": (pair(M2, 0.40, 0.25), {}, "0.25 um beside a 0.40 um line"),
    "m2_out": (pair(M2, 0.40, 0.23), {"mx_wide_space": 1}, "0.23 um beside a 0.40 um line"),
    "m2_out_below": (pair(M2, 0.40, 0.23, below=True), {"mx_wide_space": 1}, "the same, below"),
    "m2_narrow_in": (pair(M2, 0.38, 0.25), {}, "0.25 um beside a 0.38 um line"),
    "m2_narrow_out": (pair(M2, 0.38, 0.23), {}, "0.23 um beside a 0.38 um line: not wide"),
    "m2_space_exact": (pair(M2, 0.40, 0.24), {}, "exactly 0.24 um"),
    "m2_run_0p9": (pair(M2, 0.40, 0.23, run=0.9, x0=5), {}, "run of 0.9 um"),
    "m2_run_1p1": (pair(M2, 0.40, 0.23, run=1.1, x0=5), {"mx_wide_space": 1}, "run of 1.1 um"),
    "m2_run_exact": (pair(M2, 0.40, 0.23, run=1.0, x0=5), {}, "run of exactly 1.0 um"),
    "m2_width_exact": (pair(M2, 0.39, 0.23), {}, "a line of exactly 0.39 um is not wider than 0.39"),
    "m2_two_wide": (pair(M2, 0.40, 0.23, nw=0.40), {"mx_wide_space": 1},
                    "two 0.40 um lines 0.23 um apart: one place"),
    "m3_out": (pair(M3, 0.40, 0.23), {"mx_wide_space": 1}, "on Metal3"),
    "m4_out": (pair(M4, 0.40, 0.23), {"mx_wide_space": 1}, "on Metal4"),
    "m5_out": (pair(M5, 0.40, 0.23), {"mx_wide_space": 1}, "on Metal5"),
    "m2_to_m5_out": ([s for m in (M2, M3, M4, M5) for s in pair(m, 0.40, 0.23)],
                     {"mx_wide_space": 4},
                     "the same on each of Metal2 to 5, stacked: one each"),
    "m1_with_mn_numbers": (pair(M1, 0.40, 0.23), {},
                           "0.23 um beside 0.40 um on Metal1 passes M1.e"),
    "m2_with_m1_numbers": (pair(M2, 0.31, 0.21), {},
                           "0.21 um beside 0.31 um on Metal2: not wide there"),
    # Metal2 to 5: 0.6 um where width and run pass 10 um (Mn.f)
    "m2_10_in": (pair(M2, 10.05, 0.61, run=10.1, x0=5), {}, "0.61 um, width 10.05, run 10.1"),
    "m2_10_out": (pair(M2, 10.05, 0.59, run=10.1, x0=5), {"mx_wide10_space": 1},
                  "0.59 um, width 10.05, run 10.1"),
    "m2_10_narrow": (pair(M2, 9.95, 0.59, run=10.1, x0=5), {}, "0.59 um, width 9.95 only"),
    "m2_10_short": (pair(M2, 10.05, 0.59, run=9.9, x0=5), {}, "0.59 um, run 9.9 only"),
    "m5_10_out": (pair(M5, 10.05, 0.59, run=10.1, x0=5), {"mx_wide10_space": 1}, "on Metal5"),

    # TopMetal2: 5 um beside a line wider than 5 um over a run above 50 um (TM2.bR)
    "tm2_in": (pair(TM2, 5.1, 5.1, run=51, length=60, x0=4, nw=2), {}, "5.1 um, width 5.1, run 51"),
    "tm2_out": (pair(TM2, 5.1, 4.9, run=51, length=60, x0=4, nw=2), {"tm2_wide_space": 1},
                "4.9 um, width 5.1, run 51"),
    "tm2_out_below": (pair(TM2, 5.1, 4.9, run=51, length=60, x0=4, nw=2, below=True),
                      {"tm2_wide_space": 1}, "the same, below"),
    "tm2_short": (pair(TM2, 5.1, 4.9, run=49, length=60, x0=4, nw=2), {}, "run of 49 um"),
    "tm2_run_exact": (pair(TM2, 5.1, 4.9, run=50, length=60, x0=4, nw=2), {},
                      "run of exactly 50 um"),
    "tm2_narrow": (pair(TM2, 4.9, 4.9, run=51, length=60, x0=4, nw=2), {}, "a 4.9 um line"),
    "tm2_width_exact": (pair(TM2, 5.0, 4.9, run=51, length=60, x0=4, nw=2), {}, "a 5.0 um line"),
    "tm2_space_exact": (pair(TM2, 5.1, 5.0, run=51, length=60, x0=4, nw=2), {}, "exactly 5 um"),
    "tm1_not_tm2": (pair(TM1, 5.1, 4.9, run=51, length=60, x0=4, nw=2), {}, "drawn on TopMetal1"),

    # stray labels: text in a cell below the top, off a metal text or pin layer, or naming no port
    "labels_ports": ([box(M1, 0, 0, 2, 1), box(M3, 0, 3, 2, 4), label(M1_TEXT, 1, 0.5, "vdd"),
                      label(M3_TEXT, 1, 3.5, "vss"), label(M3_TEXT, 1.5, 3.5, "vss")], {},
                     "ports on Metal1 and Metal3 text in the top cell, one of them twice"),
    "labels_every_metal": ([box(m, 0, 0, 2, 1) for m in METALS] +
                           [label((m[0], d), 1, 0.5, PORTS[k % len(PORTS)])
                            for k, m in enumerate(METALS) for d in (25, 2)], {},
                           "ports on the text and pin datatypes of Metal1 to TopMetal2"),
    "labels_in_child": ([box(M1, 0, 0, 2, 1), label(M1_TEXT, 1, 0.5, "vdd")],
                        ([box(M1, 0, 0, 1, 1), label(M1_TEXT, 0.5, 0.5, "vss")],
                         [(5, 0, 0), (10, 0, 0)]),
                        {"stray_labels": 1},
                        "a port's name in a cell placed twice below the top: one label"),
    "labels_activ": ([box(M1, 0, 0, 2, 1), label(M1_TEXT, 1, 0.5, "vdd"),
                      label(ACTIV_TEXT, 1, 0.5, "vss")], {"stray_labels": 1},
                     "a port's name on Activ text"),
    "labels_m1_label": ([box(M1, 0, 0, 2, 1), label((8, 1), 1, 0.5, "vdd")], {"stray_labels": 1},
                        "a port's name on Metal1 drawing's label datatype 8/1, not text or pin"),
    "labels_no_port": ([box(M1, 0, 0, 2, 1), label(M1_TEXT, 1, 0.5, "vdd"),
                        label(M1_TEXT, 1.5, 0.5, "net7")], {"stray_labels": 1},
                       "Metal1 text naming a net that is no port"),
    "labels_case": ([box(M1, 0, 0, 2, 1), label(M1_TEXT, 1, 0.5, "VDD")], {"stray_labels": 1},
                    "VDD is not the port vdd: names compare exactly"),
    "labels_two_kinds": ([box(M1, 0, 0, 2, 1), label(M1_TEXT, 1, 0.5, "vdd"),
                          label(ACTIV_TEXT, 1, 0.5, "vss")],
                         ([box(M1, 0, 0, 1, 1), label(M1_TEXT, 0.5, 0.5, "R1_0")], [(5, 0, 0)]),
                         {"stray_labels": 2}, "one label below the top, one on Activ text"),
    "labels_three_kinds": ([box(M1, 0, 0, 2, 1), label(M3_TEXT, 1, 0.5, "vdd"),
                            label(ACTIV_TEXT, 1, 0.5, "vss"), label(M1_TEXT, 1, 0.5, "net7")],
                           ([box(M1, 0, 0, 1, 1), label(M1_TEXT, 0.5, 0.5, "R1_0"),
                             label(M1_TEXT, 0.5, 0.5, "R2_0")], [(5, 0, 0)]),
                           {"stray_labels": 4},
                           "two labels below the top, one on Activ text, one naming no port"),
}


def run(*args):
    p = subprocess.run([sys.executable, SCRIPT, *args], capture_output=True, text=True)
    return p.returncode, p.stdout, p.stderr


class Counts(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.tmp = tempfile.TemporaryDirectory()
        paths = []
        for name, case in CASES.items():
            path = os.path.join(cls.tmp.name, name + ".gds")
            shapes, child = case[0], case[1] if len(case) == 4 else None
            write(path, shapes, child)
            netlist(cls.tmp.name, name)
            paths.append(path)
        cls.rc, out, cls.err = run("--ports", cls.tmp.name, *paths)
        cls.lines = out.splitlines()

    @classmethod
    def tearDownClass(cls):
        cls.tmp.cleanup()

    def test_exit(self):
        self.assertEqual(self.rc, 0, self.err)

    def test_names(self):
        names = [line.split(" = ")[0] for line in self.lines]
        self.assertEqual(names, [f"{c}_{f}" for c in CASES for f in FIGURES])

    def test_counts(self):
        got = dict(line.split(" = ") for line in self.lines)
        for name, case in CASES.items():
            want, why = case[-2], case[-1]
            for f in FIGURES:
                with self.subTest(case=name, figure=f):
                    self.assertEqual(got.get(f"{name}_{f}"), str(want.get(f, 0)), why)

    def test_stray_markers(self):
        # each stray label on stderr with its name, layer and cell
        for marker in ["labels_in_child_stray_labels vss on 8/25 in cell kid ",
                       "labels_activ_stray_labels vss on 1/25 in cell top ",
                       "labels_m1_label_stray_labels vdd on 8/1 in cell top ",
                       "labels_no_port_stray_labels net7 on 8/25 in cell top ",
                       "labels_three_kinds_stray_labels R2_0 on 8/25 in cell kid "]:
            self.assertIn("rules: " + marker, self.err)
        self.assertNotIn("labels_ports_stray_labels", self.err)
        self.assertNotIn("labels_every_metal_stray_labels", self.err)


class Refusals(unittest.TestCase):
    def setUp(self):
        self.tmp = tempfile.TemporaryDirectory()
        self.good = self.path("good")
        write(self.good, pair(M1, 0.31, 0.21) + [label(M1_TEXT, 1, 0.1, "net7")])
        netlist(self.tmp.name, "good")

    def tearDown(self):
        self.tmp.cleanup()

    def path(self, name):
        return os.path.join(self.tmp.name, name + ".gds")

    def refused(self, why, *paths):
        self.refused_args(why, "--ports", self.tmp.name, *paths)

    def refused_args(self, why, *args):
        rc, out, err = run(*args)
        self.assertEqual(rc, 1)
        self.assertEqual(out, "")
        self.assertIn(why, err)

    def test_good_passes(self):
        rc, out, err = run("--ports", self.tmp.name, self.good)
        self.assertEqual(rc, 0, err)
        self.assertIn("good_m1_wide_space = 1\n", out)
        self.assertIn("good_stray_labels = 1\n", out)

    def test_ports_joined(self):
        rc, out, err = run(f"--ports={self.tmp.name}", self.good)
        self.assertEqual(rc, 0, err)
        self.assertIn("good_stray_labels = 1\n", out)

    def test_no_argument(self):
        self.refused_args("usage")

    def test_no_ports_option(self):
        self.refused_args("--ports", self.good)

    def test_ports_without_folder(self):
        self.refused_args("--ports names no folder", self.good, "--ports")

    def test_unknown_option(self):
        self.refused_args("unknown option --port", "--port", self.tmp.name, self.good)

    def test_missing_netlist(self):
        p = self.path("nolist")
        write(p, pair(M1, 0.31, 0.21))
        self.refused("no schematic netlist", self.good, p)

    def test_missing_ports_folder(self):
        self.refused_args("no schematic netlist", "--ports",
                          os.path.join(self.tmp.name, "nofolder"), self.good)

    def test_netlist_without_subckt(self):
        p = self.path("nosubckt")
        write(p, pair(M1, 0.31, 0.21))
        netlist(self.tmp.name, "nosubckt", line="* no subckt line here")
        self.refused("holds no subckt line of nosubckt", self.good, p)

    def test_netlist_of_another_cell(self):
        p = self.path("othercell")
        write(p, pair(M1, 0.31, 0.21))
        netlist(self.tmp.name, "othercell", line="**.subckt othercell_rw vdd vss")
        self.refused("holds no subckt line of othercell", p)

    def test_netlist_single_comment(self):
        p = self.path("onestar")
        write(p, pair(M1, 0.31, 0.21))
        netlist(self.tmp.name, "onestar", line="*.subckt onestar vdd vss")
        self.refused("holds no subckt line of onestar", p)

    def test_subckt_lines_differ(self):
        p = self.path("twolines")
        write(p, pair(M1, 0.31, 0.21))
        netlist(self.tmp.name, "twolines",
                line="**.subckt twolines vdd vss\n.subckt twolines vdd vss en")
        self.refused("with different ports", p)

    def test_plain_subckt_with_continuation(self):
        # a plain .subckt line, continued on a + line, parameters after the ports
        p = self.path("plain")
        write(p, [box(M1, 0, 0, 2, 1), label(M1_TEXT, 1, 0.5, "vdd"), label(M1_TEXT, 1, 0.5, "pb"),
                  label(M1_TEXT, 1, 0.5, "w=1u")])
        netlist(self.tmp.name, "plain", line=".SUBCKT plain vdd vss\n+ en pb w=1u")
        rc, out, err = run("--ports", self.tmp.name, p)
        self.assertEqual(rc, 0, err)
        self.assertIn("plain_stray_labels = 1\n", out)
        self.assertIn("rules: plain_stray_labels w=1u on 8/25 in cell top ", err)

    def test_missing(self):
        self.refused("no such file", self.path("missing"))

    def test_missing_beside_good(self):
        self.refused("no such file", self.good, self.path("missing"))

    def test_text(self):
        p = self.path("text")
        with open(p, "w") as f:
            f.write("this is not a layout\n")
        self.refused("not a GDS file", p)

    def test_truncated(self):
        p = self.path("truncated")
        with open(self.good, "rb") as f:
            data = f.read()
        with open(p, "wb") as f:
            f.write(data[:len(data) // 2])
        self.refused("unreadable", self.good, p)

    def test_two_top_cells(self):
        p = self.path("twotops")
        ly = db.Layout()
        for name in ("top", "other"):
            ly.create_cell(name).shapes(ly.layer(*M1)).insert(db.Box(0, 0, 1000, 1000))
        ly.write(p)
        netlist(self.tmp.name, "twotops")
        self.refused("2 top cells", p)

    def test_no_cell(self):
        p = self.path("nocell")
        db.Layout().write(p)
        self.refused("0 top cells", p)

    def test_empty_top(self):
        p = self.path("emptytop")
        ly = db.Layout()
        ly.create_cell("top")
        ly.write(p)
        self.refused("holds no shape", p)

    def test_undefined_cell(self):
        # two references to kidA; the second is renamed to kidB, which the file does not define
        p = self.path("undefined")
        ly = db.Layout()
        top, kid = ly.create_cell("top"), ly.create_cell("kidA")
        kid.shapes(ly.layer(*M1)).insert(db.Box(0, 0, 1000, 1000))
        top.insert(db.CellInstArray(kid.cell_index(), db.Trans(0, 0)))
        top.insert(db.CellInstArray(kid.cell_index(), db.Trans(5000, 0)))
        ly.write(p)
        with open(p, "rb") as f:
            data = f.read()
        at = data.rindex(b"\x12\x06kidA")
        with open(p, "wb") as f:
            f.write(data[:at] + b"\x12\x06kidB" + data[at + 6:])
        self.refused("does not hold: kidB", p)

    def test_coarse_dbu(self):
        p = self.path("coarse")
        write(p, pair(M1, 0.30, 0.21), dbu=0.003)
        netlist(self.tmp.name, "coarse")
        self.refused("not a whole number of database units", p)

    def test_stem_not_a_name(self):
        p = self.path("two-words")
        write(p, pair(M1, 0.31, 0.21))
        self.refused("cannot name a figure", p)

    def test_same_stem(self):
        os.mkdir(os.path.join(self.tmp.name, "b"))
        other = os.path.join(self.tmp.name, "b", "good.gds")
        write(other, pair(M1, 0.31, 0.21))
        self.refused("share a name", self.good, other)

    def test_label_marker(self):
        rc, _, err = run("--ports", self.tmp.name, self.good)
        self.assertEqual(rc, 0, err)
        self.assertIn("rules: good_stray_labels net7 on 8/25 in cell top at (1.000, 0.100) um: "
                      "no port of the cell\n", err)


if __name__ == "__main__":
    unittest.main(verbosity=1)
