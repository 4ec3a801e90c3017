import math
import os
import sys
import tempfile
import unittest

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches", "model"))
import model_bench as mb  # noqa: E402


def write(folder, name, text):
    path = os.path.join(folder, name)
    with open(path, "w") as handle:
        handle.write(text)
    return path


class Files(unittest.TestCase):
    def test_missing_file_fails(self):
        with self.assertRaises(mb.BenchError):
            mb.read_table("/nonexistent/op.dat", 6)

    def test_garbled_line_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = write(folder, "a.dat", "t v\n1 2\n3 x\n")
            with self.assertRaises(mb.BenchError):
                mb.read_table(path, 2)

    def test_short_row_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = write(folder, "a.dat", "t v w\n1 2 3\n3 4\n")
            with self.assertRaises(mb.BenchError):
                mb.read_table(path, 3)

    def test_header_only_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = write(folder, "a.dat", "t v\n")
            with self.assertRaises(mb.BenchError):
                mb.read_table(path, 2)

    def test_figures_missing_or_twice_fail(self):
        with self.assertRaises(mb.BenchError):
            mb.read_figures("zt_i_db = 60\n", ["zt_i_db", "zt_q_db"])
        with self.assertRaises(mb.BenchError):
            mb.read_figures("zt_i_db = 60\nzt_i_db = 61\n", ["zt_i_db"])
        with self.assertRaises(mb.BenchError):
            mb.read_figures("zt_i_db = nanx\n", ["zt_i_db"])
        # a NaN would slip through max() in zt_error
        with self.assertRaises(mb.BenchError):
            mb.read_figures("zt_i_db = nan\n", ["zt_i_db"])
        with self.assertRaises(mb.BenchError):
            mb.read_figures("zt_i_db = inf\n", ["zt_i_db"])
        self.assertEqual(mb.read_figures("x\n zt_i_db = 60.5\n", ["zt_i_db"]), {"zt_i_db": 60.5})


class Signals(unittest.TestCase):
    def test_phasor_amplitude_and_phase(self):
        t = np.linspace(0, 200e-9, 20001)
        v = 2.0 * np.cos(2 * np.pi * 10e6 * t + 0.3) + 0.5 * np.cos(2 * np.pi * 30e6 * t)
        c = mb.phasor(t, v, 10e6, (50e-9, 150e-9))
        self.assertAlmostEqual(abs(c), 2.0, places=3)
        self.assertAlmostEqual(np.angle(c), 0.3, places=3)

    def test_phasor_needs_the_window(self):
        t = np.linspace(60e-9, 200e-9, 101)
        with self.assertRaises(mb.BenchError):
            mb.phasor(t, np.zeros_like(t), 10e6, (50e-9, 150e-9))

    def test_lead(self):
        self.assertAlmostEqual(mb.lead_deg(1, 1j), 90)
        self.assertAlmostEqual(mb.lead_deg(1j, 1), -90)
        self.assertEqual(mb.lead_deg(1, -1), 180)

    def test_sideband_ok_both_orders(self):
        self.assertEqual(mb.sideband_ok(90, -90), 1)
        self.assertEqual(mb.sideband_ok(-90, 90), 0)
        self.assertEqual(mb.sideband_ok(90, 90), 0)
        self.assertEqual(mb.sideband_ok(10, -90), 0)

    def test_zt_error_takes_the_worst_in_either_order(self):
        model = {"usb": {"zt_i_db": 64.0, "zt_q_db": 64.1}, "lsb": {"zt_i_db": 63.0, "zt_q_db": 63.0}}
        reference = {"usb": {"zt_i_db": 64.2, "zt_q_db": 64.1}, "lsb": {"zt_i_db": 63.0, "zt_q_db": 63.7}}
        self.assertAlmostEqual(mb.zt_error(model, reference), 0.7)
        self.assertAlmostEqual(mb.zt_error(reference, model), 0.7)

    def test_crossings(self):
        t = np.linspace(0, 10, 101)
        self.assertAlmostEqual(mb.first_crossing(t, t, 3.05, 1), 3.05)
        self.assertAlmostEqual(mb.first_crossing(t, -t, -3.05, 1, rising=False), 3.05)
        with self.assertRaises(mb.BenchError):
            mb.first_crossing(t, t, 20, 1)
        v = np.where(t < 4, 1.0, 0.0)
        self.assertAlmostEqual(mb.last_outside(t, v, 0.0, 0.1, 0.5), 3.9)


class Fit(unittest.TestCase):
    """A known complex filter and its two sidebands, as the AC bench would print them."""

    def setUp(self):
        self.k = -7200 + 1100j
        self.p1 = 2 * np.pi * 22e6 * (-0.54 + 0.85j)
        self.p2 = 2 * np.pi * 22e6 * (-0.57 - 0.82j)
        self.fp = 80e6
        self.freq = np.logspace(5, np.log10(2e8), 134)
        s = 2j * np.pi * self.freq
        self.usb = mb.response(self.k, self.p1, self.p2, self.fp, s)
        self.lsb = np.conj(mb.response(self.k, self.p1, self.p2, self.fp, -s))

    def test_recovers_gain_and_poles(self):
        k, poles = mb.fit_complex_response(self.freq, self.usb, self.lsb)
        self.assertAlmostEqual(abs(k / self.k), 1, places=4)
        found = sorted(poles[:2], key=lambda p: p.imag)
        self.assertAlmostEqual(abs(found[0] / self.p2), 1, places=4)
        self.assertAlmostEqual(abs(found[1] / self.p1), 1, places=4)
        self.assertAlmostEqual(-poles[2].real / (2 * np.pi) / self.fp, 1, places=4)

    def test_swapped_sidebands_mirror_the_poles(self):
        k, poles = mb.fit_complex_response(self.freq, self.lsb, self.usb)
        self.assertAlmostEqual(abs(k / np.conj(self.k)), 1, places=4)
        self.assertTrue(any(abs(p / np.conj(self.p1) - 1) < 1e-4 for p in poles))

    def test_natural_frequency_of_a_real_biquad(self):
        fn, q = 20e6, 0.9
        w0 = 2 * np.pi * fn
        s = 2j * np.pi * self.freq
        h = -w0 ** 2 / (s * s + s * w0 / q + w0 ** 2)
        found_fn, found_q = mb.natural_frequency(self.freq, h)
        self.assertAlmostEqual(found_fn / fn, 1, places=2)
        self.assertAlmostEqual(found_q / q, 1, places=2)


class Parameters(unittest.TestCase):
    def test_written_file_has_every_name_once(self):
        names = ["vcm", "vpd", "conv", "k_re", "k_im", "p1_re", "p1_im", "p2_re", "p2_im", "fp",
                 "wake_hold", "wake_tau", "ipd", "iact", "itest", "it", "zt_test_i", "zt_test_q",
                 "test_tau", "edge_lo", "edge_hi", "cmp_delay"]
        values = {name: float(i + 1) for i, name in enumerate(names)}
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "p.txt")
            mb.write_parameters(path, values, "tt")
            with open(path) as handle:
                lines = [line.split() for line in handle if not line.startswith("#")]
        self.assertEqual([line[0] for line in lines], names)
        self.assertEqual([float(line[1]) for line in lines], [values[n] for n in names])
        with self.assertRaises(KeyError):
            mb.write_parameters(os.devnull, {"vcm": 1.0}, "tt")


if __name__ == "__main__":
    unittest.main()
