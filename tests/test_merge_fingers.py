import os
import subprocess
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "layout"))
import merge_fingers  # noqa: E402

SCRIPT = os.path.join(os.path.dirname(__file__), "..", "layout", "merge_fingers.py")

FINGER_A = "X1 out in vss vss sg13_lv_nmos ad=1p pd=3u as=2p ps=5u w=1u l=0.5u pre_layout=0"
FINGER_B = "X2 vss in out vss sg13_lv_nmos ad=4p pd=7u as=8p ps=11u w=3u l=0.5u pre_layout=0"
SHORTED_A = "X26 INP bypb INP VSS sg13_lv_nmos ad=0.95p pd=5.38u as=10.065p ps=0.1268m w=5u l=0.13u pre_layout=0"
SHORTED_B = "X38 INP bypb INP VSS sg13_lv_nmos ad=0.95p pd=5.38u as=0 ps=0 w=5u l=0.13u pre_layout=0"


def drawn(area_d, perimeter_d, area_s, perimeter_s):
    return {"model": "sg13_lv_nmos", "gate": "bypb", "w": 5.0, "l": 0.13,
            "sides": [["INP", area_d, perimeter_d], ["INP", area_s, perimeter_s]]}


def words(line):
    parts = line.split()
    return parts[:6], dict(part.split("=") for part in parts[6:])


class Merge(unittest.TestCase):
    def test_two_fingers_sum_with_the_second_turned_round(self):
        merged = merge_fingers.merge([FINGER_A, FINGER_B])
        self.assertEqual(len(merged), 1)
        nodes, values = words(merged[0])
        self.assertEqual(nodes, ["X1", "out", "in", "vss", "vss", "sg13_lv_nmos"])
        self.assertAlmostEqual(float(values["w"]), 4e-6)
        # X2's source is X1's drain, so its as joins ad and its ad joins as
        self.assertAlmostEqual(float(values["ad"]), 9e-12)
        self.assertAlmostEqual(float(values["as"]), 6e-12)
        self.assertAlmostEqual(float(values["pd"]), 14e-6)
        self.assertAlmostEqual(float(values["ps"]), 12e-6)
        self.assertEqual(values["ng"], "2")
        self.assertEqual(values["l"], "0.5u")

    def test_order_of_fingers_keeps_the_totals(self):
        nodes, values = words(merge_fingers.merge([FINGER_B, FINGER_A])[0])
        self.assertEqual(nodes[1], "vss")
        self.assertAlmostEqual(float(values["w"]), 4e-6)
        self.assertAlmostEqual(float(values["ad"]), 6e-12)
        self.assertAlmostEqual(float(values["as"]), 9e-12)

    def test_other_gate_length_or_model_stays_apart(self):
        other_gate = FINGER_B.replace(" in ", " en ")
        other_length = FINGER_B.replace("l=0.5u", "l=1u")
        other_model = FINGER_B.replace("sg13_lv_nmos", "sg13_lv_pmos")
        for other in (other_gate, other_length, other_model):
            self.assertEqual(len(merge_fingers.merge([FINGER_A, other])), 2)

    def test_other_lines_pass_unchanged_and_in_place(self):
        lines = [".subckt tia a b", "C1 a b 1f", FINGER_A, "X9 a b vss rppd w=1u l=19u", FINGER_B, ".ends tia"]
        merged = merge_fingers.merge(lines)
        self.assertEqual(merged[:2], lines[:2])
        self.assertTrue(merged[2].startswith("X1 "))
        self.assertEqual(merged[3:], [lines[3], lines[5]])

    def test_shorted_finger_needs_the_drawing(self):
        with self.assertRaises(merge_fingers.NetlistError):
            merge_fingers.merge([SHORTED_A])

    def test_shorted_finger_takes_its_own_strips(self):
        # Magic gave X26 the whole of INP (as=10.065p); the drawing gives its two strips
        nodes, values = words(merge_fingers.merge([SHORTED_A], drawn=[drawn(0.95, 5.38, 1.7, 10.68)])[0])
        self.assertEqual(nodes[1:4], ["INP", "bypb", "INP"])
        self.assertAlmostEqual(float(values["ad"]), 0.95e-12)
        self.assertAlmostEqual(float(values["as"]), 1.7e-12)
        self.assertAlmostEqual(float(values["pd"]), 5.38e-6)
        self.assertAlmostEqual(float(values["ps"]), 10.68e-6)

    def test_shorted_fingers_sum_their_own_strips(self):
        fingers = [drawn(0.95, 5.38, 0.95, 5.38), drawn(0.95, 5.38, 1.7, 10.68)]
        nodes, values = words(merge_fingers.merge([SHORTED_A, SHORTED_B], drawn=fingers)[0])
        self.assertAlmostEqual(float(values["ad"]) + float(values["as"]), 4.55e-12)
        self.assertAlmostEqual(float(values["pd"]) + float(values["ps"]), 26.82e-6)
        self.assertEqual(values["ng"], "2")

    def test_shorted_finger_drawn_otherwise_fails(self):
        other_gate = dict(drawn(0.95, 5.38, 1.7, 10.68), gate="BYP")
        other_width = dict(drawn(0.95, 5.38, 1.7, 10.68), w=2.5)
        other_net = dict(drawn(0.95, 5.38, 1.7, 10.68), sides=[["XP", 0.95, 5.38], ["XP", 1.7, 10.68]])
        for finger in (other_gate, other_width, other_net):
            with self.assertRaises(merge_fingers.NetlistError):
                merge_fingers.merge([SHORTED_A], drawn=[finger])

    def test_drawn_shorted_finger_missing_from_the_netlist_fails(self):
        with self.assertRaises(merge_fingers.NetlistError):
            merge_fingers.merge([SHORTED_A], drawn=[drawn(0.95, 5.38, 1.7, 10.68)] * 2)

    def test_drawing_leaves_other_fingers_alone(self):
        fingers = [drawn(0.95, 5.38, 1.7, 10.68)]
        merged = merge_fingers.merge([FINGER_A, SHORTED_A], drawn=fingers)
        self.assertEqual(merged[0], merge_fingers.merge([FINGER_A])[0])

    def test_units_are_read(self):
        self.assertAlmostEqual(merge_fingers.parse_value("0.195m", "t"), 1.95e-4)
        self.assertAlmostEqual(merge_fingers.parse_value("2Meg", "t"), 2e6)
        self.assertAlmostEqual(merge_fingers.parse_value("1.5e-6", "t"), 1.5e-6)

    def test_garbled_value_fails(self):
        with self.assertRaises(merge_fingers.NetlistError):
            merge_fingers.merge([FINGER_A.replace("w=1u", "w=1x")])
        with self.assertRaises(merge_fingers.NetlistError):
            merge_fingers.merge([FINGER_A.replace("w=1u", "w")])
        with self.assertRaises(merge_fingers.NetlistError):
            merge_fingers.merge([FINGER_A.replace(" w=1u", "")])

    def test_missing_or_empty_input_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            missing = os.path.join(folder, "none.spice")
            out = os.path.join(folder, "out.spice")
            result = subprocess.run([sys.executable, SCRIPT, missing, out], capture_output=True, text=True)
            self.assertNotEqual(result.returncode, 0)
            empty = os.path.join(folder, "empty.spice")
            with open(empty, "w") as handle:
                handle.write("* nothing\n")
            result = subprocess.run([sys.executable, SCRIPT, empty, out], capture_output=True, text=True)
            self.assertNotEqual(result.returncode, 0)
            self.assertFalse(os.path.exists(out))


if __name__ == "__main__":
    unittest.main()
