import os
import subprocess
import sys
import tempfile
import unittest

LAYOUT = os.path.join(os.path.dirname(__file__), "..", "layout")
sys.path.insert(0, LAYOUT)
import check_junctions  # noqa: E402
import merge_fingers  # noqa: E402

sys.path.insert(0, os.path.dirname(__file__))
import test_diffusion  # noqa: E402

CASE = os.path.join(os.path.dirname(__file__), "cases", "bypass_p_magic.spice")
SCRIPT = os.path.join(LAYOUT, "check_junctions.py")

# The same fingers as drawn: the switch alternates INP and XP strips with INP at both ends,
# the dummy follows on the same diffusion and ends in a wider strip.
SWITCH = [[["INP", 1.7, 10.68], ["XP", 0.95, 5.38]]] + \
    [[["XP", 0.95, 5.38], ["INP", 0.95, 5.38]], [["INP", 0.95, 5.38], ["XP", 0.95, 5.38]]] * 3 + \
    [[["XP", 0.95, 5.38], ["INP", 0.95, 5.38]]]
DUMMY = [[["INP", 0.95, 5.38], ["INP", 0.95, 5.38]]] * 3 + [[["INP", 0.95, 5.38], ["INP", 1.7, 10.68]]]
DRAWN_FINGERS = [{"model": "sg13_lv_nmos", "gate": gate, "w": 5.0, "l": 0.13, "sides": sides}
                 for gate, group in (("BYP", SWITCH), ("bypb", DUMMY)) for sides in group]
DRAWN_NETS = {"INP": {"area": 16.7, "perimeter": 96.68}, "XP": {"area": 7.6, "perimeter": 43.04}}


def read_case():
    with open(CASE) as handle:
        return handle.read().splitlines()


class Totals(unittest.TestCase):
    def test_drain_and_source_go_to_their_nets(self):
        lines = ["X1 a g b vss sg13_lv_nmos ad=1p pd=3u as=2p ps=5u w=1u l=0.13u",
                 "X2 b g a vss sg13_lv_nmos ad=4p pd=7u as=8p ps=11u w=1u l=0.13u"]
        totals = check_junctions.netlist_totals(lines)
        self.assertAlmostEqual(totals["a"][0], 9.0)
        self.assertAlmostEqual(totals["a"][1], 14.0)
        self.assertAlmostEqual(totals["b"][0], 6.0)
        self.assertAlmostEqual(totals["b"][1], 12.0)

    def test_garbled_or_missing_area_fails(self):
        good = "X1 a g b vss sg13_lv_nmos ad=1p pd=3u as=2p ps=5u w=1u l=0.13u"
        for bad in (good.replace("ad=1p", "ad=1x"), good.replace(" as=2p", "")):
            with self.assertRaises(merge_fingers.NetlistError):
                check_junctions.netlist_totals([bad])
        with self.assertRaises(merge_fingers.NetlistError):
            check_junctions.netlist_totals(["* nothing", "R1 a b 1k"])


class Compare(unittest.TestCase):
    def failed(self, extracted, drawn):
        return [row[0] for row in check_junctions.compare(extracted, drawn) if not row[5]]

    def test_magic_extraction_of_a_shorted_dummy_fails(self):
        # INP takes the dummy's whole net as one finger's source: 22.215 um2 against 16.7
        totals = check_junctions.netlist_totals(read_case())
        self.assertAlmostEqual(totals["INP"][0], 22.215)
        self.assertEqual(self.failed(totals, DRAWN_NETS), ["INP"])

    def test_merge_with_the_drawing_agrees(self):
        merged = merge_fingers.merge(read_case(), drawn=DRAWN_FINGERS)
        self.assertEqual(sum(1 for line in merged if line.startswith("X")), 2)
        totals = check_junctions.netlist_totals(merged)
        self.assertEqual(self.failed(totals, DRAWN_NETS), [])

    def test_each_kind_of_difference_fails(self):
        drawn = {"a": {"area": 10.0, "perimeter": 40.0}, "b": {"area": 2.0, "perimeter": 8.0}}
        self.assertEqual(self.failed({"a": [10.004, 40.005], "b": [2.0, 8.0]}, drawn), [])
        self.assertEqual(self.failed({"a": [20.0, 40.0], "b": [2.0, 8.0]}, drawn), ["a"])
        self.assertEqual(self.failed({"a": [10.0, 40.0], "b": [2.0, 4.0]}, drawn), ["b"])
        self.assertEqual(self.failed({"a": [2.0, 8.0], "b": [10.0, 40.0]}, drawn), ["a", "b"])
        self.assertEqual(self.failed({"a": [10.0, 40.0]}, drawn), ["b"])
        self.assertEqual(self.failed({"a": [10.0, 40.0], "b": [2.0, 8.0], "c": [1.0, 4.0]}, drawn), ["c"])


class Command(unittest.TestCase):
    def run_check(self, gds, netlist):
        return subprocess.run([sys.executable, SCRIPT, gds, netlist], capture_output=True, text=True)

    def test_missing_files_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            missing = os.path.join(folder, "none")
            gds = os.path.join(folder, "cell.gds")
            test_diffusion.write_cell(gds)
            self.assertNotEqual(self.run_check(missing + ".gds", CASE).returncode, 0)
            self.assertNotEqual(self.run_check(gds, missing + ".spice").returncode, 0)

    def test_netlist_against_a_drawn_cell(self):
        lines = ["X1 a g b VSS sg13_lv_nmos ad=0.5p pd=3u as=0.3p ps=1.6u w=1u l=0.2u",
                 "X2 b g a VSS sg13_lv_nmos ad=0.3p pd=1.6u as=0.5p ps=3u w=1u l=0.2u"]
        with tempfile.TemporaryDirectory() as folder:
            gds, netlist = os.path.join(folder, "cell.gds"), os.path.join(folder, "cell.spice")
            test_diffusion.write_cell(gds)
            with open(netlist, "w") as handle:
                handle.write("\n".join(lines) + "\n")
            self.assertEqual(self.run_check(gds, netlist).returncode, 0)
            with open(netlist, "w") as handle:
                handle.write("\n".join(lines).replace("as=0.3p", "as=10.3p") + "\n")
            self.assertNotEqual(self.run_check(gds, netlist).returncode, 0)


if __name__ == "__main__":
    unittest.main()
