import os
import sys
import tempfile
import unittest

import klayout.db as db

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "layout"))
import diffusion  # noqa: E402

STACK = ("Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3")


def write_cell(path, labels=("a", "b", "g")):
    """Two nmos fingers on one Activ: strips a | b | a, the outer two joined on Metal3, and
    both gates on one poly bar."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("tia")

    def box(layer, x1, y1, x2, y2):
        cell.shapes(layout.layer(*diffusion.LAYERS[layer])).insert(db.DBox(x1, y1, x2, y2))

    def stack(x, y):
        for layer in STACK:
            box(layer, x - 0.1, y - 0.1, x + 0.1, y + 0.1)

    box("Activ", 0, 0, 2, 1)
    box("GatPoly", 0.5, -0.2, 0.7, 1.2)
    box("GatPoly", 1.3, -0.2, 1.5, 1.2)
    box("GatPoly", 0.5, 1.2, 1.5, 1.6)
    for x in (0.25, 1.0, 1.75):
        stack(x, 0.5)
    stack(1.0, 1.4)
    box("Metal3", 0.15, -1.0, 0.35, 0.6)
    box("Metal3", 0.15, -1.0, 1.85, -0.8)
    box("Metal3", 1.65, -1.0, 1.85, 0.6)
    texts = layout.layer(*diffusion.LAYERS["Metal3.label"])
    for text, x, y in zip(labels, (0.25, 1.0, 1.0), (-0.9, 0.5, 1.4)):
        if text:
            cell.shapes(texts).insert(db.DText(text, x, y))
    layout.write(path)


class Read(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = os.path.join(self.folder.name, "cell.gds")

    def tearDown(self):
        self.folder.cleanup()

    def test_areas_and_perimeters_by_net(self):
        write_cell(self.path)
        nets = diffusion.read(self.path, "tia")["nets"]
        self.assertEqual(sorted(nets), ["a", "b"])
        self.assertAlmostEqual(nets["a"]["area"], 1.0)
        self.assertAlmostEqual(nets["a"]["perimeter"], 6.0)
        self.assertAlmostEqual(nets["b"]["area"], 0.6)
        self.assertAlmostEqual(nets["b"]["perimeter"], 3.2)

    def test_a_shared_strip_is_split_between_its_gates(self):
        write_cell(self.path)
        fingers = sorted(diffusion.read(self.path, "tia")["fingers"], key=lambda finger: finger["sides"][0][0])
        self.assertEqual(len(fingers), 2)
        first, second = fingers
        self.assertEqual((first["model"], first["gate"]), ("sg13_lv_nmos", "g"))
        self.assertAlmostEqual(first["w"], 1.0)
        self.assertAlmostEqual(first["l"], 0.2)
        (net_left, area_left, perimeter_left), (net_right, area_right, perimeter_right) = first["sides"]
        self.assertEqual((net_left, net_right), ("a", "b"))
        self.assertAlmostEqual(area_left, 0.5)
        self.assertAlmostEqual(perimeter_left, 3.0)
        self.assertAlmostEqual(area_right, 0.3)
        self.assertAlmostEqual(perimeter_right, 1.6)
        self.assertEqual([side[0] for side in second["sides"]], ["b", "a"])

    def test_unlabelled_diffusion_fails(self):
        write_cell(self.path, labels=("a", None, "g"))
        with self.assertRaises(diffusion.LayoutError):
            diffusion.read(self.path, "tia")

    def test_missing_file_or_cell_fails(self):
        with self.assertRaises(diffusion.LayoutError):
            diffusion.read(self.path, "tia")
        write_cell(self.path)
        with self.assertRaises(diffusion.LayoutError):
            diffusion.read(self.path, "other")


if __name__ == "__main__":
    unittest.main()
