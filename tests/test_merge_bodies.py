# ------------------------------------------------------------------------
# test_merge_bodies.py   known-answer tests of the rppd body merge
# ------------------------------------------------------------------------

import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "merge_bodies.py"
sys.path.insert(0, str(ROOT / "layout"))

import merge_bodies  # noqa: E402

FF = 1e-15

# ---------------------------------------------------------------- inputs
# Two bars in series, a to m and m to b, with bodies ba and bb, and a
# transistor that keeps x wired. The shares differ on every capacitor, so
# that a factor of 2 or a body sent to one end only shows up.

EXT_HEAD = """timestamp 1
version 8.3
tech ihp-sg13g2
style ngspice()
scale 1000 1 0.5
"""

BAR_A = 'device rsubckt rppd 0 0 1 1 w=200 l=1900 "vss" "ba#" 0 0 "a" 200 17200,572 "m#" 200 17200,572\n'
BAR_B = 'device rsubckt rppd 9 0 10 1 w=200 l=1900 "vss" "bb#" 0 0 "m#" 200 17200,572 "b" 200 17200,572\n'

SPICE_DEVICES = """* NGSPICE file created from pair.ext - technology: ihp-sg13g2

.subckt pair
X0 a m# vss rppd l=9.5u w=1u
X1 m# b vss rppd l=9.5u w=1u
X2 x a vss vss sg13_lv_nmos ad=0.2p pd=1.8u as=0.2p ps=1.8u w=0.5u
+ l=0.13u
"""

SPICE_CAPACITORS = """C0 ba# vss 1.0f
C1 ba# x 0.4f
C2 ba# bb# 0.2f
C3 vss bb# 2.0f $ **FLOATING
C4 ba# a 0.6f
C5 a vss 0.3f
"""

SCHEMATIC = """* pair of bars
.subckt pair a b x vss
.ends pair
"""

# Expected capacitance by node pair, in fF, between a node and itself, and
# from the bodies to their substrate terminal (vss), which the kit's rppd
# model holds and the merge drops
EXPECTED = {
    ("a", "vss"):  0.3,
    ("a", "x"):    0.2,
    ("m#", "x"):   0.2,
    ("a", "m#"):   0.05 + 0.3,
    ("a", "b"):    0.05,
    ("b", "m#"):   0.05,
}
SHORTED = 0.05 + 0.3
MODELLED = 1.0 + 2.0
TOTAL = 4.5


def spice(capacitors=SPICE_CAPACITORS, devices=SPICE_DEVICES):
    return devices + capacitors + ".ends\n"


def run(ext, netlist, schematic=SCHEMATIC):
    resistors, aliases = merge_bodies.read_ext(ext)
    devices, capacitors = merge_bodies.read_spice(netlist)
    ports = merge_bodies.port_nodes(merge_bodies.schematic_ports(schematic, "pair"), devices, capacitors, aliases)
    return merge_bodies.merge(devices, capacitors, resistors, ports)


def command(ext, netlist, schematic=SCHEMATIC):
    """The script run on files; returns its exit code, its messages and its output."""
    with tempfile.TemporaryDirectory() as folder:
        paths = []
        for name, text in (("pair.ext", ext), ("pair.spice", netlist), ("schematic.spice", schematic)):
            path = Path(folder) / name
            if text is not None:
                path.write_text(text)
            paths.append(str(path))
        output = Path(folder) / "merged.spice"
        done = subprocess.run([sys.executable, str(SCRIPT), *paths, str(output), "--cell", "pair"],
                              capture_output=True, text=True)
        written = output.read_text() if output.exists() else None
    return done.returncode, done.stdout + done.stderr, written


# ---------------------------------------------------------------- known answers
class KnownAnswer(unittest.TestCase):

    def test_values_in_spice_units(self):
        self.assertAlmostEqual(merge_bodies.value("1.5f") / FF, 1.5)
        self.assertAlmostEqual(merge_bodies.value("2.5e-16") / FF, 0.25)
        self.assertAlmostEqual(merge_bodies.value("0.3p") / FF, 300)
        self.assertAlmostEqual(merge_bodies.value("40a") / FF, 0.04)
        self.assertAlmostEqual(merge_bodies.value("2meg"), 2e6)

    def test_bodies_found_from_the_ext(self):
        _, ends, _, _ = run(EXT_HEAD + BAR_A + BAR_B, spice())
        self.assertEqual(ends, {"ba#": ("a", "m#"), "bb#": ("m#", "b")})

    def test_half_to_each_end(self):
        pairs, _, shorted, modelled = run(EXT_HEAD + BAR_A + BAR_B, spice())
        self.assertEqual(set(pairs), set(EXPECTED))
        self.assertAlmostEqual(modelled / FF, MODELLED, places=9)
        for pair, capacitance in EXPECTED.items():
            self.assertAlmostEqual(pairs[pair] / FF, capacitance, places=9, msg=str(pair))
        self.assertAlmostEqual(shorted / FF, SHORTED, places=9)

    def test_total_kept(self):
        pairs, _, shorted, modelled = run(EXT_HEAD + BAR_A + BAR_B, spice())
        self.assertAlmostEqual((sum(pairs.values()) + shorted + modelled) / FF, TOTAL, places=9)

    def test_order_of_bars_in_the_ext(self):
        pairs, _, _, _ = run(EXT_HEAD + BAR_B + BAR_A, spice())
        for pair, capacitance in EXPECTED.items():
            self.assertAlmostEqual(pairs[pair] / FF, capacitance, places=9)

    def test_nothing_to_merge(self):
        pairs, ends, shorted, modelled = run(EXT_HEAD, spice("C0 a vss 0.3f\nC1 b x 0.7f\n"))
        self.assertEqual(ends, {})
        self.assertEqual(shorted, 0)
        self.assertEqual(modelled, 0)
        self.assertAlmostEqual(pairs[("a", "vss")] / FF, 0.3)
        self.assertAlmostEqual(pairs[("b", "x")] / FF, 0.7)

    def test_written_netlist(self):
        code, messages, written = command(EXT_HEAD + BAR_A + BAR_B, spice())
        self.assertEqual(code, 0, messages)
        self.assertIn("2 rppd bodies merged", messages)
        self.assertIn(".subckt pair a b x vss", written)
        self.assertIn("X0 a m vss rppd l=9.5u w=1u", written)
        self.assertIn("l=0.13u pre_layout=0", written)
        self.assertNotIn("#", written)
        devices, capacitors = merge_bodies.read_spice(written)
        self.assertEqual(merge_bodies.floating(devices, capacitors, ["a", "b", "x", "vss"]), [])
        found = {tuple(sorted((first, second))): capacitance for first, second, capacitance in capacitors}
        for (first, second), capacitance in EXPECTED.items():
            pair = tuple(sorted((first.rstrip("#"), second.rstrip("#"))))
            self.assertAlmostEqual(found[pair] / FF, capacitance, places=5)

    def test_port_shorted_in_the_layout(self):
        ext = EXT_HEAD + 'equiv "vss" "x"\n' + BAR_A + BAR_B
        netlist = spice(SPICE_CAPACITORS.replace(" x ", " vss "), SPICE_DEVICES.replace("X2 x", "X2 vss"))
        code, messages, written = command(ext, netlist)
        self.assertEqual(code, 0, messages)
        self.assertIn("port x is shorted to vss", messages)
        self.assertIn(".subckt pair a b vss vss", written)


# ---------------------------------------------------------------- failures
class Failures(unittest.TestCase):

    def assertFails(self, ext, netlist, words, schematic=SCHEMATIC):
        code, messages, written = command(ext, netlist, schematic)
        self.assertNotEqual(code, 0)
        self.assertIsNone(written)
        self.assertIn(words, messages)

    def test_body_of_no_resistor(self):
        self.assertFails(EXT_HEAD + BAR_A, spice(),
                         "node bb# is reached only by capacitors and is the body of 0 resistors")

    def test_floating_piece_beside_the_bars(self):
        self.assertFails(EXT_HEAD + BAR_A + BAR_B, spice(SPICE_CAPACITORS + "C6 p# vss 0.1f\n"),
                         "node p# is reached only by capacitors and is the body of 0 resistors")

    def test_body_of_two_resistors(self):
        twice = BAR_B.replace('"bb#"', '"ba#"')
        self.assertFails(EXT_HEAD + BAR_A + twice, spice(SPICE_CAPACITORS.replace("bb#", "ba#")),
                         "node ba# is reached only by capacitors and is the body of 2 resistors")

    def test_ext_from_another_extraction(self):
        third = BAR_B.replace('"bb#"', '"bc#"')
        self.assertFails(EXT_HEAD + BAR_A + BAR_B + third, spice(),
                         "the .ext holds 3 rppd resistors and the netlist 2")

    def test_end_that_nothing_reaches(self):
        self.assertFails(EXT_HEAD + BAR_A + BAR_B.replace('"b" 200', '"q#" 200'), spice(),
                         "has an end q# that no device or port reaches")

    def test_missing_ext(self):
        self.assertFails(None, spice(), "No such file")

    def test_missing_netlist(self):
        self.assertFails(EXT_HEAD + BAR_A + BAR_B, None, "No such file")

    def test_ext_that_is_not_magics(self):
        self.assertFails(BAR_A + BAR_B, spice(), "not a .ext file from Magic")

    def test_cut_device_line(self):
        cut = BAR_B.split(' "m#"')[0] + "\n"
        self.assertFails(EXT_HEAD + BAR_A + cut, spice(), "has 4 fields after its parameters")

    def test_cut_inside_a_name(self):
        self.assertFails(EXT_HEAD + BAR_A + BAR_B[:60] + "\n", spice(), "No closing quotation")

    def test_garbled_capacitance(self):
        self.assertFails(EXT_HEAD + BAR_A + BAR_B, spice(SPICE_CAPACITORS.replace("0.4f", "0.4ff")),
                         "not a number")

    def test_netlist_without_its_end(self):
        self.assertFails(EXT_HEAD + BAR_A + BAR_B, SPICE_DEVICES + SPICE_CAPACITORS, "no complete .subckt")

    def test_empty_netlist(self):
        self.assertFails(EXT_HEAD + BAR_A + BAR_B, "", "no complete .subckt")

    def test_port_missing(self):
        self.assertFails(EXT_HEAD + BAR_A + BAR_B, spice(), "port y is missing",
                         schematic=SCHEMATIC.replace("x vss", "x y vss"))

    def test_schematic_without_the_cell(self):
        self.assertFails(EXT_HEAD + BAR_A + BAR_B, spice(), "has no .subckt pair",
                         schematic=SCHEMATIC.replace("pair", "other"))


if __name__ == "__main__":
    unittest.main()
