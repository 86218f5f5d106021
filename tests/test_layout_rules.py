# ------------------------------------------------------------------------
# test_layout_rules.py   known-answer tests of the layout rule counts
# ------------------------------------------------------------------------

import os
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "layout_rules.py"
sys.path.insert(0, str(ROOT / "scripts"))

import layout_rules  # noqa: E402

# The GDS numbers are typed here apart from the script, so that a wrong
# number there shows up as a missed count.
GDS = {
    "Activ":     (1, 0),
    "Cont":      (6, 0),
    "nSDblock":  (7, 21),
    "Metal1":    (8, 0),
    "Metal2":    (10, 0),
    "pSD":       (14, 0),
    "IND":       (27, 0),
    "Metal3":    (30, 0),
    "NWell":     (31, 0),
    "nBuLay":    (32, 0),
    "PWblock":   (46, 21),
    "Metal4":    (50, 0),
    "Metal5":    (67, 0),
    "TopMetal2": (134, 0),
    "Other":     (99, 0),
}


# ---------------------------------------------------------------- drawing
class Sketch:
    """A small layout written with klayout.db, in um."""

    def __init__(self, top="forvel_core"):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(top)

    def box(self, layer, left, bottom, right, top, cell=None):
        index = self.layout.layer(*GDS[layer])
        (cell or self.top).shapes(index).insert(db.DBox(left, bottom, right, top))

    def nplus(self, left, bottom, right, top, cell=None):
        self.box("Activ", left, bottom, right, top, cell)

    def tap(self, left, bottom, contact=True, cell=None):
        """A 1 um p-tap with its lower left corner at (left, bottom)."""
        self.box("Activ", left, bottom, left + 1, bottom + 1, cell)
        self.box("pSD", left - 0.1, bottom - 0.1, left + 1.1, bottom + 1.1, cell)
        if contact:
            self.box("Cont", left + 0.42, bottom + 0.42, left + 0.58, bottom + 0.58, cell)
            self.box("Metal1", left + 0.3, bottom + 0.3, left + 0.7, bottom + 0.7, cell)

    def lines(self, layer, width, gap, run, offset=0.0):
        """Two horizontal lines, the upper one shifted along x by offset."""
        self.box(layer, 0, 0, run, width)
        self.box(layer, offset, width + gap, offset + run, 2 * width + gap)

    def save(self, folder, name="core.gds"):
        path = Path(folder) / name
        self.layout.write(str(path))
        return path


class Counting(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)

    def count(self, sketch):
        """Both counts of the sketch, read back from its GDS file."""
        path = sketch.save(self.folder.name)
        drawing = layout_rules.Drawing(path, "forvel_core")
        areas, _ = layout_rules.lub_violations(drawing)
        gaps = layout_rules.wide_spacing_violations(drawing)
        return len(areas), sum(len(polygons) for polygons in gaps.values())

    def lub(self, sketch):
        return self.count(sketch)[0]

    def spacing(self, sketch):
        return self.count(sketch)[1]


# ---------------------------------------------------------------- LU.b
class TieDistance(Counting):

    def area_with_tie(self, gap_x, gap_y=None):
        """A 2 um N+ square and a tie whose near corner is gap_x, gap_y away."""
        sketch = Sketch()
        sketch.nplus(0, 0, 2, 2)
        sketch.tap(2 + gap_x, 0 if gap_y is None else 2 + gap_y)
        return sketch

    def test_tie_25um_away_is_one_violation(self):
        self.assertEqual(self.lub(self.area_with_tie(25)), 1)

    def test_tie_10um_away_is_clean(self):
        self.assertEqual(self.lub(self.area_with_tie(10)), 0)

    def far_corner(self, x, y):
        """A 1 um N+ square at the origin and a tie whose near corner is x, y from its far corner."""
        sketch = Sketch()
        sketch.nplus(0, 0, 1, 1)
        sketch.tap(x, y)
        return sketch

    def test_limit_on_both_sides(self):
        self.assertEqual(self.lub(self.far_corner(19.9, 0)), 0)
        self.assertEqual(self.lub(self.far_corner(20.1, 0)), 1)

    def test_reach_is_round(self):
        self.assertEqual(self.lub(self.far_corner(14.0, 14.0)), 0)
        self.assertEqual(self.lub(self.far_corner(14.3, 14.3)), 1)

    def test_every_part_of_a_long_area(self):
        sketch = Sketch()
        sketch.nplus(0, 0, 36, 1)
        sketch.tap(-2, 0)
        self.assertEqual(self.lub(sketch), 1)
        sketch.tap(37, 0)
        self.assertEqual(self.lub(sketch), 0)

    def test_area_with_two_far_ends_counts_once(self):
        sketch = Sketch()
        sketch.nplus(0, 0, 60, 1)
        sketch.tap(29.5, 2)
        self.assertEqual(self.lub(sketch), 1)

    def test_each_area_counts(self):
        sketch = Sketch()
        sketch.nplus(0, 0, 2, 2)
        sketch.nplus(0, 60, 2, 62)
        sketch.tap(30, 30)
        self.assertEqual(self.lub(sketch), 2)

    def test_area_with_no_tie_anywhere(self):
        sketch = Sketch()
        sketch.nplus(0, 0, 2, 2)
        self.assertEqual(self.lub(sketch), 1)

    def test_nwell_tap_is_not_counted(self):
        sketch = self.area_with_tie(25)
        sketch.box("NWell", -1, -1, 3, 3)
        self.assertEqual(self.lub(sketch), 0)

    def test_blocked_implant_or_well_is_not_counted(self):
        for layer in ("nSDblock", "PWblock"):
            with self.subTest(layer=layer):
                sketch = self.area_with_tie(25)
                sketch.box(layer, -1, -1, 3, 3)
                self.assertEqual(self.lub(sketch), 0)

    def test_tap_without_contact_is_no_tie(self):
        sketch = Sketch()
        sketch.nplus(0, 0, 2, 2)
        sketch.tap(12, 0, contact=False)
        self.assertEqual(self.lub(sketch), 1)

    def test_p_diffusion_in_nwell_is_no_tie(self):
        sketch = self.area_with_tie(10)
        sketch.box("NWell", 11, -1, 14, 2)
        self.assertEqual(self.lub(sketch), 1)

    def test_tie_in_a_subcell(self):
        sketch = Sketch()
        sketch.nplus(0, 0, 2, 2)
        tie = sketch.layout.create_cell("tie")
        sketch.tap(0, 0, cell=tie)
        sketch.top.insert(db.DCellInstArray(tie.cell_index(), db.DTrans(db.DVector(12, 0))))
        self.assertEqual(self.lub(sketch), 0)


class IsolatedWell(Counting):

    def well(self):
        """An NWell ring over nBuLay, with its p-well hole from 2 to 28 um."""
        sketch = Sketch()
        sketch.box("nBuLay", 0, 0, 30, 30)
        for box in ((0, 0, 30, 2), (0, 28, 30, 30), (0, 0, 2, 30), (28, 0, 30, 30)):
            sketch.box("NWell", *box)
        return sketch

    def test_substrate_tie_does_not_serve_the_well(self):
        sketch = self.well()
        sketch.nplus(20, 10, 22, 12)
        sketch.tap(32, 10)
        self.assertEqual(self.lub(sketch), 1)

    def test_tie_inside_the_well(self):
        sketch = self.well()
        sketch.nplus(20, 10, 22, 12)
        sketch.tap(32, 10)
        sketch.tap(10, 10)
        self.assertEqual(self.lub(sketch), 0)

    def test_well_tie_does_not_serve_the_substrate(self):
        sketch = self.well()
        sketch.nplus(-12, 10, -10, 12)
        sketch.tap(3, 10)
        self.assertEqual(self.lub(sketch), 1)

    def test_well_without_buried_layer_is_substrate(self):
        sketch = self.well()
        sketch.layout.clear_layer(sketch.layout.find_layer(*GDS["nBuLay"]))
        sketch.nplus(20, 10, 22, 12)
        sketch.tap(32, 10)
        self.assertEqual(self.lub(sketch), 0)


# ---------------------------------------------------------------- wide-line spacing
class WideSpacing(Counting):

    def pair(self, layer, width, gap, run, offset=0.0):
        sketch = Sketch()
        sketch.lines(layer, width, gap, run, offset)
        return self.spacing(sketch)

    def test_specification_pair_at_0_3um(self):
        self.assertEqual(self.pair("Metal2", 12, 0.3, 20), 1)
        self.assertEqual(self.pair("Metal2", 12, 0.6, 20), 0)

    def test_metal2_space(self):
        self.assertEqual(self.pair("Metal2", 1, 0.2, 5), 1)
        self.assertEqual(self.pair("Metal2", 1, 0.3, 5), 0)
        self.assertEqual(self.pair("Metal2", 1, 0.23, 5), 1)
        self.assertEqual(self.pair("Metal2", 1, 0.25, 5), 0)

    def test_metal1_space(self):
        self.assertEqual(self.pair("Metal1", 1, 0.2, 5), 1)
        self.assertEqual(self.pair("Metal1", 1, 0.25, 5), 0)
        self.assertEqual(self.pair("Metal1", 1, 0.21, 5), 1)
        self.assertEqual(self.pair("Metal1", 1, 0.23, 5), 0)

    def test_upper_metals(self):
        for layer in ("Metal3", "Metal4", "Metal5"):
            with self.subTest(layer=layer):
                self.assertEqual(self.pair(layer, 1, 0.2, 5), 1)
                self.assertEqual(self.pair(layer, 1, 0.25, 5), 0)

    def test_metal1_width_limit(self):
        self.assertEqual(self.pair("Metal1", 0.30, 0.2, 5), 0)
        self.assertEqual(self.pair("Metal1", 0.32, 0.2, 5), 1)

    def test_metal2_width_limit(self):
        self.assertEqual(self.pair("Metal2", 0.38, 0.22, 5), 0)
        self.assertEqual(self.pair("Metal2", 0.40, 0.22, 5), 1)

    def test_one_wide_line_is_enough(self):
        sketch = Sketch()
        sketch.box("Metal2", 0, 0, 5, 1)
        sketch.box("Metal2", 0, 1.2, 5, 1.4)
        self.assertEqual(self.spacing(sketch), 1)

    def test_run_limit(self):
        self.assertEqual(self.pair("Metal2", 1, 0.2, 5, offset=4.2), 0)
        self.assertEqual(self.pair("Metal2", 1, 0.2, 5, offset=4.0), 0)
        self.assertEqual(self.pair("Metal2", 1, 0.2, 5, offset=3.8), 1)
        self.assertEqual(self.pair("Metal1", 1, 0.2, 5, offset=4.2), 0)
        self.assertEqual(self.pair("Metal1", 1, 0.2, 5, offset=3.8), 1)

    def test_wide_rule_width_and_run(self):
        self.assertEqual(self.pair("Metal2", 9, 0.3, 20), 0)
        self.assertEqual(self.pair("Metal2", 12, 0.3, 20, offset=11), 0)
        self.assertEqual(self.pair("Metal2", 12, 0.3, 20, offset=9), 1)
        self.assertEqual(self.pair("Metal1", 12, 0.3, 20), 1)

    def test_gap_under_both_rules_counts_once(self):
        self.assertEqual(self.pair("Metal2", 12, 0.2, 20), 1)

    def test_each_gap_counts(self):
        sketch = Sketch()
        sketch.box("Metal2", 0, 0, 5, 1)
        sketch.box("Metal2", 0, 1.2, 5, 2.2)
        sketch.box("Metal2", 0, 2.4, 5, 3.4)
        self.assertEqual(self.spacing(sketch), 2)

    def test_notch_in_one_wide_line(self):
        sketch = Sketch()
        sketch.box("Metal2", 0, 0, 1, 5)
        sketch.box("Metal2", 1.2, 0, 2.2, 5)
        sketch.box("Metal2", 0, 0, 2.2, 1)
        self.assertEqual(self.spacing(sketch), 1)

    def test_narrow_lines_at_minimum_space(self):
        self.assertEqual(self.pair("Metal1", 0.16, 0.18, 10), 0)
        self.assertEqual(self.pair("Metal2", 0.20, 0.21, 10), 0)
        self.assertEqual(self.pair("TopMetal2", 2, 2, 60), 0)

    def test_top_metal2(self):
        self.assertEqual(self.pair("TopMetal2", 6, 4, 60), 1)
        self.assertEqual(self.pair("TopMetal2", 6, 6, 60), 0)
        self.assertEqual(self.pair("TopMetal2", 6, 4, 40), 0)
        self.assertEqual(self.pair("TopMetal2", 4.9, 4, 60), 0)

    def test_top_metal2_inductor_is_left_out(self):
        sketch = Sketch()
        sketch.lines("TopMetal2", 6, 4, 60)
        sketch.box("IND", -5, -5, 65, 21)
        self.assertEqual(self.spacing(sketch), 0)


# ---------------------------------------------------------------- command line
class CommandLine(Counting):

    def run_script(self, *arguments):
        environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_NETLIST"}
        return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)],
                              capture_output=True, text=True, timeout=120, env=environment)

    def netlist(self, text):
        path = Path(self.folder.name) / "cells.spice"
        path.write_text(text)
        return path

    def figures(self, stdout):
        return [line for line in stdout.splitlines() if " = " in line]

    def nmos(self):
        """Two NMOS-like cells with a tie each and wide rails at a legal space."""
        sketch = Sketch()
        device = sketch.layout.create_cell("nmos")
        sketch.nplus(0, 0, 4, 2, cell=device)
        sketch.box("Metal1", 0.5, 0.5, 3.5, 1.5, cell=device)
        sketch.tap(6, 0.5, cell=device)
        for x in (0, 30):
            sketch.top.insert(db.DCellInstArray(device.cell_index(), db.DTrans(db.DVector(x, 0))))
        sketch.box("Metal2", 0, 5, 40, 7)
        sketch.box("Metal2", 0, 7.3, 40, 9.3)
        return sketch

    def test_clean_layout(self):
        result = self.run_script(self.nmos().save(self.folder.name), "forvel_core")
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(self.figures(result.stdout), ["lub_violations = 0", "wide_spacing_violations = 0"])

    def test_violations_are_printed(self):
        sketch = self.nmos()
        sketch.nplus(0, 40, 2, 42)
        sketch.box("Metal2", 0, 9.5, 40, 10.5)
        sketch.box("Metal1", 0, 20, 5, 21)
        sketch.box("Metal1", 0, 21.2, 5, 22.2)
        result = self.run_script(sketch.save(self.folder.name))
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(self.figures(result.stdout), ["lub_violations = 1", "wide_spacing_violations = 2"])

    def test_default_top_cell(self):
        result = self.run_script(self.nmos().save(self.folder.name))
        self.assertEqual(result.returncode, 0, result.stderr)

    def test_netlist_of_the_cell(self):
        netlist = self.netlist("* cells\n.SUBCKT forvel_core in out vdd vss\nR1 in out 1k\n.ends\n")
        result = self.run_script(self.nmos().save(self.folder.name), "--netlist", netlist)
        self.assertEqual(result.returncode, 0, result.stderr)

    def test_netlist_of_another_cell_fails(self):
        netlist = self.netlist("* cells\n.subckt forvel_amp in out\nR1 in out 1k\n.ends\n")
        self.assertFails(self.run_script(self.nmos().save(self.folder.name), "--netlist", netlist))

    def test_missing_netlist_fails(self):
        netlist = Path(self.folder.name) / "absent.spice"
        self.assertFails(self.run_script(self.nmos().save(self.folder.name), "--netlist", netlist))

    def assertFails(self, result):
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(self.figures(result.stdout), [])
        self.assertIn("layout_rules.py", result.stderr)

    def test_missing_file_fails(self):
        self.assertFails(self.run_script(Path(self.folder.name) / "absent.gds"))

    def test_garbled_file_fails(self):
        path = Path(self.folder.name) / "garbled.gds"
        path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + bytes(range(256)) * 4)
        self.assertFails(self.run_script(path))

    def test_missing_top_cell_fails(self):
        sketch = Sketch(top="other_core")
        sketch.nplus(0, 0, 2, 2)
        self.assertFails(self.run_script(sketch.save(self.folder.name), "forvel_core"))

    def test_empty_cell_fails(self):
        self.assertFails(self.run_script(Sketch().save(self.folder.name)))

    def test_layout_without_kit_layers_fails(self):
        sketch = Sketch()
        sketch.box("Other", 0, 0, 5, 5)
        self.assertFails(self.run_script(sketch.save(self.folder.name)))


if __name__ == "__main__":
    unittest.main()
