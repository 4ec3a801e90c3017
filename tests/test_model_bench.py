import math
import os
import sys
import tempfile
import unittest

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches", "model"))
sys.path.insert(0, os.path.dirname(__file__))
import model_bench as mb  # noqa: E402
import test_rx_post as synthetic  # noqa: E402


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
        values = {name: float(i + 1) for i, name in enumerate(mb.NAMES)}
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "p.txt")
            mb.write_parameters(path, values, "tt")
            with open(path) as handle:
                lines = [line.split() for line in handle if not line.startswith("#")]
            self.assertEqual(mb.read_parameters(path), values)
        self.assertEqual([line[0] for line in lines], mb.NAMES)
        self.assertEqual([float(line[1]) for line in lines], [values[n] for n in mb.NAMES])
        with self.assertRaises(KeyError):
            mb.write_parameters(os.devnull, {"vcm": 1.0}, "tt")

    def test_read_refuses_bad_files(self):
        with self.assertRaises(mb.BenchError):
            mb.read_parameters("/nonexistent/tt.txt")
        with tempfile.TemporaryDirectory() as folder:
            for text in ("vcm 0.4 0.5\n", "vcm x\n", "vcm nan\n", "vcm 0.4\nvcm 0.4\n"):
                path = write(folder, "p.txt", text)
                with self.assertRaises(mb.BenchError, msg=text):
                    mb.read_parameters(path)
            path = write(folder, "p.txt", "# note\n\nvcm 0.4  # V\n")
            self.assertEqual(mb.read_parameters(path), {"vcm": 0.4})


class Difference(unittest.TestCase):
    def setUp(self):
        self.committed = {"vcm": 0.4, "vpd": 1e-6, "conv_i": 0.2, "k_re": -7000.0, "k_im": 1000.0,
                          "ipd": 4e-8, "iact": 2.7e-3}

    def test_same_is_zero(self):
        self.assertEqual(mb.params_difference(self.committed, dict(self.committed))[0], 0.0)

    def test_largest_in_either_order(self):
        fresh = dict(self.committed, conv_i=0.204, vcm=0.401)
        self.assertAlmostEqual(mb.params_difference(self.committed, fresh)[0], 100 * 0.004 / 0.204)
        self.assertEqual(mb.params_difference(self.committed, fresh)[1], "conv_i")
        self.assertEqual(mb.params_difference(fresh, self.committed)[1], "conv_i")
        fresh = dict(self.committed, conv_i=0.2002, vcm=0.41)
        self.assertEqual(mb.params_difference(self.committed, fresh)[1], "vcm")

    def test_values_near_zero_against_their_group(self):
        # vpd doubling is 1 uV against a 0.4 V common mode; k_im against |k|
        fresh = dict(self.committed, vpd=2e-6)
        self.assertAlmostEqual(mb.params_difference(self.committed, fresh)[0], 100 * 1e-6 / 0.4)
        fresh = dict(self.committed, k_im=1100.0)
        expected = 100 * 100 / math.hypot(7000, 1100)
        self.assertAlmostEqual(mb.params_difference(self.committed, fresh)[0], expected)

    def test_a_name_on_one_side_only(self):
        fresh = dict(self.committed)
        del fresh["conv_i"]
        self.assertEqual(mb.params_difference(self.committed, fresh), (100.0, "conv_i"))
        self.assertEqual(mb.params_difference(fresh, self.committed), (100.0, "conv_i"))


class Swing(unittest.TestCase):
    """Compression made by the model's own output limit, then fitted back."""

    def setUp(self):
        self.vcm, self.gain = 0.42, 1700.0
        self.truth = (0.9, 0.07, 4.0)
        self.levels = np.array(mb.SWING_LEVELS)
        self.zt, self.high, self.low = mb.stage(self.levels, self.gain, self.vcm, *self.truth)
        self.zt = self.zt + 20 * math.log10(self.gain) - self.zt[0]

    def test_stage_is_linear_when_small(self):
        zt, high, low = mb.stage(np.array([1e-6]), self.gain, self.vcm, *self.truth)
        self.assertAlmostEqual(zt[0], 20 * math.log10(self.gain), places=4)
        self.assertAlmostEqual(high[0] - self.vcm, self.gain * 1e-6 / 2, places=6)

    def test_stage_flattens_at_the_limits(self):
        zt, high, low = mb.stage(np.array([1.0]), self.gain, self.vcm, *self.truth)
        self.assertLess(high[0], 0.9)
        self.assertGreater(high[0], 0.89)
        self.assertGreater(low[0], 0.07)
        self.assertLess(low[0], 0.08)

    def test_fit_recovers_the_limits(self):
        swing_hi, swing_lo, knee = mb.fit_swing(self.levels, self.zt, self.high, self.low, self.vcm, 1.2)
        self.assertAlmostEqual(swing_hi, 0.9, delta=0.01)
        self.assertAlmostEqual(swing_lo, 0.07, delta=0.01)
        self.assertAlmostEqual(knee, 4.0, delta=0.3)

    def test_fit_refuses_outputs_that_miss_vcm(self):
        with self.assertRaises(mb.BenchError):
            mb.fit_swing(self.levels, self.zt, self.high, self.high, self.vcm, 1.2)

    def test_levels_of_a_run(self):
        t = np.arange(0, len(mb.SWING_LEVELS) * mb.SWING_HOLD, 0.1e-9)
        index = np.minimum((t / mb.SWING_HOLD).astype(int), len(mb.SWING_LEVELS) - 1)
        level = self.levels[index]
        amplitude = 1000.0 * level * np.where(index >= 4, 0.5, 1.0)
        tone = amplitude * np.cos(2 * np.pi * 10e6 * t)
        data = np.column_stack([t, 0.4 + tone / 2, 0.4 - tone / 2, 0.4 + tone / 2, 0.4 - tone / 2, level])
        levels, zt, high, low = mb.swing_levels(data)
        self.assertAlmostEqual(zt[0], 60.0, places=2)
        self.assertAlmostEqual(zt[5], 60.0 - 20 * math.log10(2), places=2)
        self.assertAlmostEqual(high[1], 0.4 + 0.05, places=3)
        self.assertAlmostEqual(low[1], 0.4 - 0.05, places=3)
        data[:, 5] *= 1.01
        with self.assertRaises(mb.BenchError):
            mb.swing_levels(data)


class Release(unittest.TestCase):
    """A release run as the receive bench's tests make one, PD falling at 20 ns."""

    def release(self, **changes):
        scenario = synthetic.Scenario(release=20e-9, stop=500e-9, settle_ns=200.0, **changes)
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "wake.dat")
            synthetic.write_dat(path, scenario.waves())
            return mb.release_run(path)

    def test_settled_reference(self):
        release = self.release(amp_i=0.05, amp_q=0.045)
        figures = mb.settled_figures(release)
        self.assertAlmostEqual(figures["zt_i_db"], 20 * math.log10(0.05 / 10e-6), delta=0.02)
        self.assertAlmostEqual(figures["zt_q_db"], 20 * math.log10(0.045 / 10e-6), delta=0.02)
        self.assertAlmostEqual(figures["q_lead_deg"], 90.0, delta=0.1)
        figures = mb.settled_figures(self.release(q_lead=False))
        self.assertAlmostEqual(figures["q_lead_deg"], -90.0, delta=0.1)

    def test_wake_takes_the_later_channel(self):
        figures = mb.wake_figures(self.release(tone_tau=40e-9, tone_tau_q=15e-9))
        self.assertAlmostEqual(figures["wake_tone_ns"], -40 * math.log(1 - 10 ** (-1 / 20)), delta=2.5)
        figures = mb.wake_figures(self.release(tone_tau=15e-9, tone_tau_q=40e-9))
        self.assertAlmostEqual(figures["wake_tone_ns"], -40 * math.log(1 - 10 ** (-1 / 20)), delta=2.5)

    def test_run_that_never_settles_fails(self):
        with self.assertRaises(mb.BenchError):
            mb.wake_figures(self.release(cm_tau_i=1e-6))

    def test_bypass_release_time(self):
        t = np.linspace(0, 400e-9, 4001)
        byp = np.where(t < 177e-9, 1.2, 0.0)
        self.assertAlmostEqual(mb.bypass_release(t, byp, 1.2, 20e-9) * 1e9, 157.0, delta=0.1)
        with self.assertRaises(mb.BenchError):
            mb.bypass_release(t, np.full_like(t, 1.2), 1.2, 20e-9)


if __name__ == "__main__":
    unittest.main()
