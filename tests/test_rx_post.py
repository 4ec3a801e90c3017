import math
import os
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "rx_post.py"
CASES = Path(__file__).resolve().parent / "cases"

RELEASE = 50e-9
STOP = 1e-6
TONE = 10e6
LO = 2e9
IRF_UA = 10.0
CM_START = 0.02
BAND_DB = 10 ** (1 / 20)


def irr_formula(gain, phase_deg):
    cosine = math.cos(math.radians(phase_deg))
    return 10 * math.log10((1 + 2 * gain * cosine + gain ** 2) / (1 - 2 * gain * cosine + gain ** 2))


def ragged_times(stop=STOP, low=5e-12, high=40e-12, seed=7):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(low, high, int(stop / low) + 1)
    times = np.concatenate(([0.0], np.cumsum(steps)))
    times = times[times < stop - low]

    # Fine steps around the release, as ngspice takes at a breakpoint
    cluster = RELEASE + np.array([-2e-13, 0.0, 1e-13, 3e-13, 1e-12])
    return np.unique(np.concatenate((times, cluster, [stop])))


class Scenario:
    """Synthetic receive bench: exponential CM and tone start-up after the release."""

    def __init__(self, **changes):
        self.stop = STOP
        self.release = RELEASE
        self.settle_ns = 300.0
        self.amp_i = 0.05
        self.amp_q = 0.05
        self.q_lead = True
        self.phase_error = 0.0      # deg
        self.offset_i = 2e-3
        self.offset_q = -1e-3
        self.cm_i = 0.45
        self.cm_q = 0.45
        self.cm_tau_i = 40e-9
        self.cm_tau_q = 40e-9
        self.tone_tau = 30e-9
        self.tone_tau_q = None      # Q's own, when it differs from I's
        self.tone_overshoot = 0.0   # envelope starts at 1 + overshoot when nonzero
        self.low_channel = None     # "i" or "q", held low_factor until low_until after release
        self.low_factor = 1.0
        self.low_until = 0.0
        self.ripple = 10e-3         # LO ripple on every output
        self.vdd = 1.2
        self.current = 4e-3
        self.steps = ()             # (from, tone factor, CM shift in V, supply factor)
        self.times = None
        for key, value in changes.items():
            if not hasattr(self, key):
                raise AttributeError(key)
            setattr(self, key, value)

    def waves(self):
        t = ragged_times(self.stop) if self.times is None else self.times
        after = t >= self.release
        since = np.where(after, t - self.release, 0.0)

        def rise(tau):
            if self.tone_overshoot:
                shape = 1 + self.tone_overshoot * np.exp(-since / tau)
            else:
                shape = 1 - np.exp(-since / tau)
            return np.where(after, shape, 0.0)

        envelope_i = rise(self.tone_tau)
        envelope_q = rise(self.tone_tau if self.tone_tau_q is None else self.tone_tau_q)
        if self.low_channel:
            low = np.where(after & (since < self.low_until), self.low_factor, 1.0)
            if self.low_channel == "i":
                envelope_i = envelope_i * low
            else:
                envelope_q = envelope_q * low

        # Later changes of level, each holding from its own time on
        tone_factor = np.ones_like(t)
        cm_shift = np.zeros_like(t)
        supply_factor = np.ones_like(t)
        for start, tone, shift, supply in self.steps:
            later = t >= start
            tone_factor[later] = tone
            cm_shift[later] = shift
            supply_factor[later] = supply
        envelope_i = envelope_i * tone_factor
        envelope_q = envelope_q * tone_factor

        omega = 2 * math.pi * TONE
        q_phase = math.radians((90.0 if self.q_lead else -90.0) + self.phase_error)
        i_diff = self.offset_i + self.amp_i * envelope_i * np.cos(omega * t)
        q_diff = self.offset_q + self.amp_q * envelope_q * np.cos(omega * t + q_phase)

        def common_mode(final, tau):
            level = final - (final - CM_START) * np.exp(-since / tau)
            return np.where(after, level, CM_START)

        cm_i = common_mode(self.cm_i, self.cm_tau_i) + cm_shift
        cm_q = common_mode(self.cm_q, self.cm_tau_q) + cm_shift
        lo = 2 * math.pi * LO * t
        ripple = [self.ripple * np.sin(lo + shift) for shift in (0.0, 0.4, 1.1, 2.0)]

        # Supply current starts high and relaxes to its active value, with a tone-rate ripple
        active = self.current * (1 + np.exp(-since / 50e-9) + 0.3 * np.sin(omega * t))
        supply = np.where(after, active, 20e-6) * supply_factor

        return {
            "time": t,
            "v(outip)": cm_i + i_diff / 2 + ripple[0],
            "v(outin)": cm_i - i_diff / 2 + ripple[1],
            "v(outqp)": cm_q + q_diff / 2 + ripple[2],
            "v(outqn)": cm_q - q_diff / 2 + ripple[3],
            "v(vdd)": np.full_like(t, self.vdd),
            "i(vdd)": -supply,
            "v(pd)": np.where(after, 0.0, self.vdd),
        }

    def par(self):
        return {"release_ns": self.release * 1e9, "irf_ua": IRF_UA, "tone_hz": TONE,
                "lo_hz": LO, "settle_ns": self.settle_ns}


# Columns in an unusual order, plus one the script must ignore
WRITE_ORDER = ("time", "v(vdd)", "v(outqn)", "v(pd)", "v(outip)", "i(vdd)", "v(outqp)", "v(outin)")


def write_dat(path, waves, order=WRITE_ORDER):
    table = np.column_stack([waves[name] for name in order])
    header = "".join(f" {name:<15}" for name in order)
    row = " % .8e" * len(order) + " \n"
    with open(path, "w") as handle:
        handle.write(header + "\n")
        handle.write((row * len(table)) % tuple(table.ravel()))


def write_par(path, values):
    with open(path, "w") as handle:
        for key, value in values.items():
            handle.write(f"{key} {value:g}\n")


class PostTest(unittest.TestCase):
    def setUp(self):
        self._folder = tempfile.TemporaryDirectory(prefix="rx_post_")
        self.folder = Path(self._folder.name)

    def tearDown(self):
        self._folder.cleanup()

    def write(self, scenario):
        write_dat(self.folder / "rx.dat", scenario.waves())
        write_par(self.folder / "rx.par", scenario.par())

    def post(self, *options):
        env = dict(os.environ, SIGNOFF_DIR=str(self.folder))
        result = subprocess.run([sys.executable, str(SCRIPT), *options], cwd=ROOT, env=env,
                                capture_output=True, text=True, timeout=120)
        figures = {}
        for line in result.stdout.splitlines():
            name, equals, value = line.partition("=")
            self.assertTrue(equals, f"stray output line {line!r}")
            figures[name.strip()] = float(value)
        return result.returncode, figures, result.stderr

    def measure(self, scenario, *options):
        self.write(scenario)
        code, figures, stderr = self.post(*options)
        self.assertEqual(code, 0, stderr)
        return figures

    def expect_failure(self, text=None, options=()):
        code, figures, stderr = self.post(*options)
        self.assertNotEqual(code, 0)
        self.assertEqual(figures, {})
        self.assertTrue(stderr.strip())
        if text:
            self.assertIn(text, stderr)
        return stderr


# KNOWN ANSWERS

class KnownAnswers(PostTest):
    def test_conversion_gain(self):
        figures = self.measure(Scenario(amp_i=0.05, amp_q=0.05))
        self.assertAlmostEqual(figures["zconv_db"], 20 * math.log10(0.05 / 10e-6), delta=0.05)
        self.assertAlmostEqual(figures["amp_i_mv"], 50.0, delta=0.05)
        self.assertAlmostEqual(figures["amp_q_mv"], 50.0, delta=0.05)
        self.assertAlmostEqual(figures["phase_err_deg"], 0.0, delta=0.05)

    def test_zconv_takes_smaller_i(self):
        figures = self.measure(Scenario(amp_i=0.045, amp_q=0.05))
        self.assertAlmostEqual(figures["zconv_db"], 20 * math.log10(0.045 / 10e-6), delta=0.05)
        self.assertAlmostEqual(figures["amp_i_mv"], 45.0, delta=0.05)
        self.assertAlmostEqual(figures["amp_q_mv"], 50.0, delta=0.05)

    def test_zconv_takes_smaller_q(self):
        figures = self.measure(Scenario(amp_i=0.05, amp_q=0.045))
        self.assertAlmostEqual(figures["zconv_db"], 20 * math.log10(0.045 / 10e-6), delta=0.05)
        self.assertAlmostEqual(figures["amp_i_mv"], 50.0, delta=0.05)
        self.assertAlmostEqual(figures["amp_q_mv"], 45.0, delta=0.05)

    def test_image_rejection_gain_and_phase(self):
        figures = self.measure(Scenario(amp_i=0.05, amp_q=0.045, phase_error=3.0))
        self.assertAlmostEqual(figures["phase_err_deg"], 3.0, delta=0.02)
        self.assertAlmostEqual(figures["irr_db"], irr_formula(0.9, 3.0), delta=0.05)

    def test_image_rejection_negative_phase(self):
        figures = self.measure(Scenario(amp_i=0.05, amp_q=0.055, phase_error=-5.0))
        self.assertAlmostEqual(figures["phase_err_deg"], -5.0, delta=0.02)
        self.assertAlmostEqual(figures["irr_db"], irr_formula(1.1, -5.0), delta=0.05)

    def test_image_rejection_phase_only(self):
        # Equal gains and 1 degree: IRR = 20 log10(cot(0.5 deg))
        figures = self.measure(Scenario(phase_error=1.0))
        self.assertAlmostEqual(figures["irr_db"], 41.16, delta=0.05)

    def test_q_lagging_gives_other_sideband(self):
        figures = self.measure(Scenario(amp_q=0.0475, q_lead=False, phase_error=2.0))
        self.assertAlmostEqual(figures["phase_err_deg"], -178.0, delta=0.02)
        self.assertAlmostEqual(figures["irr_db"], irr_formula(0.95, -178.0), delta=0.1)
        self.assertLess(figures["irr_db"], -25.0)

    def test_common_mode_wake(self):
        # Starts 430 mV away, so the 10 mV band is entered at tau ln(43)
        figures = self.measure(Scenario(cm_tau_i=40e-9, cm_tau_q=40e-9))
        self.assertAlmostEqual(figures["wake_cm_ns"], 40 * math.log(43), delta=0.5)
        self.assertAlmostEqual(figures["cm_i_mv"], 450.0, delta=0.1)
        self.assertAlmostEqual(figures["cm_q_mv"], 450.0, delta=0.1)

    def test_wake_cm_takes_slower_i(self):
        figures = self.measure(Scenario(cm_tau_i=50e-9, cm_tau_q=20e-9, cm_q=0.44))
        self.assertAlmostEqual(figures["wake_cm_ns"], 50 * math.log(43), delta=0.5)
        self.assertAlmostEqual(figures["cm_q_mv"], 440.0, delta=0.1)

    def test_wake_cm_takes_slower_q(self):
        figures = self.measure(Scenario(cm_tau_i=20e-9, cm_tau_q=50e-9, cm_q=0.44))
        self.assertAlmostEqual(figures["wake_cm_ns"], 50 * math.log(42), delta=0.5)
        self.assertAlmostEqual(figures["cm_i_mv"], 450.0, delta=0.1)

    # The per-channel envelope reads up to about 2 ns late on these rises.
    def test_tone_wake_rising(self):
        figures = self.measure(Scenario(tone_tau=30e-9))
        expected = -30 * math.log(1 - 1 / BAND_DB)
        self.assertAlmostEqual(figures["wake_tone_ns"], expected, delta=2.5)
        self.assertAlmostEqual(figures["wake_tone_i_ns"], expected, delta=2.5)
        self.assertAlmostEqual(figures["wake_tone_q_ns"], expected, delta=2.5)

    def test_tone_wake_overshoot(self):
        figures = self.measure(Scenario(tone_tau=30e-9, tone_overshoot=0.5))
        expected = 30 * math.log(0.5 / (BAND_DB - 1))
        self.assertAlmostEqual(figures["wake_tone_ns"], expected, delta=2.5)

    def test_tone_wake_takes_slower_i(self):
        figures = self.measure(Scenario(tone_tau=50e-9, tone_tau_q=20e-9, amp_q=0.04))
        self.assertAlmostEqual(figures["wake_tone_i_ns"], -50 * math.log(1 - 1 / BAND_DB), delta=2.5)
        self.assertAlmostEqual(figures["wake_tone_q_ns"], -20 * math.log(1 - 1 / BAND_DB), delta=2.5)
        self.assertEqual(figures["wake_tone_ns"], figures["wake_tone_i_ns"])

    def test_tone_wake_takes_slower_q(self):
        figures = self.measure(Scenario(tone_tau=20e-9, tone_tau_q=50e-9, amp_i=0.04))
        self.assertAlmostEqual(figures["wake_tone_i_ns"], -20 * math.log(1 - 1 / BAND_DB), delta=2.5)
        self.assertAlmostEqual(figures["wake_tone_q_ns"], -50 * math.log(1 - 1 / BAND_DB), delta=2.5)
        self.assertEqual(figures["wake_tone_ns"], figures["wake_tone_q_ns"])

    # One channel 1.9 dB low with the other settled: hypot(I, Q) would read it -0.86 dB,
    # inside the band, while each channel against its own amplitude is outside until the step.
    def test_one_channel_low_i(self):
        figures = self.measure(Scenario(tone_tau=5e-9, low_channel="i", low_factor=10 ** (-1.9 / 20),
                                        low_until=200e-9))
        self.assertAlmostEqual(figures["wake_tone_ns"], 200.0, delta=10.0)
        self.assertAlmostEqual(figures["wake_tone_i_ns"], 200.0, delta=10.0)
        self.assertLess(figures["wake_tone_q_ns"], 30.0)

    def test_one_channel_low_q(self):
        figures = self.measure(Scenario(tone_tau=5e-9, low_channel="q", low_factor=10 ** (-1.9 / 20),
                                        low_until=200e-9))
        self.assertAlmostEqual(figures["wake_tone_ns"], 200.0, delta=10.0)
        self.assertAlmostEqual(figures["wake_tone_q_ns"], 200.0, delta=10.0)
        self.assertLess(figures["wake_tone_i_ns"], 30.0)

    def test_power(self):
        figures = self.measure(Scenario(vdd=1.2, current=4e-3))
        self.assertAlmostEqual(figures["power_mw"], 4.8, delta=0.005)

    def test_late_release(self):
        scenario = Scenario(release=200e-9, cm_tau_i=30e-9, cm_tau_q=30e-9, tone_tau=20e-9)
        figures = self.measure(scenario)
        self.assertAlmostEqual(figures["wake_cm_ns"], 30 * math.log(43), delta=0.5)
        self.assertAlmostEqual(figures["wake_tone_ns"], -20 * math.log(1 - 1 / BAND_DB), delta=2.5)

    def test_uniform_and_ragged_steps_agree(self):
        ragged = self.measure(Scenario(phase_error=2.0))
        uniform = self.measure(Scenario(phase_error=2.0, times=np.linspace(0, STOP, 50001)))
        for name, tolerance in (("zconv_db", 0.01), ("irr_db", 0.5), ("wake_cm_ns", 0.5),
                                ("wake_tone_ns", 0.5), ("power_mw", 0.005)):
            self.assertAlmostEqual(ragged[name], uniform[name], delta=tolerance, msg=name)


# SHORTER WINDOW AND PREFIX
# The 3 us run is measured a second time as if it had stopped at 900 ns.

# Tone 60, 50 and 40 mV and CM +0, +0, +20 mV, supply 1, 1 and 1.25 times, changing at
# 600 and 900 ns, so only the window from 600 to 900 ns reads 50 mV, 450 mV and 4.8 mW.
WINDOW_STEPS = ((0.0, 1.2, 0.0, 1.0), (600e-9, 1.0, 0.0, 1.0), (900e-9, 0.8, 0.02, 1.25))


class StopAndPrefix(PostTest):
    def test_stop_sets_the_window(self):
        figures = self.measure(Scenario(stop=1.5e-6, steps=WINDOW_STEPS), "--stop-ns", "900")
        self.assertAlmostEqual(figures["amp_i_mv"], 50.0, delta=0.05)
        self.assertAlmostEqual(figures["amp_q_mv"], 50.0, delta=0.05)
        self.assertAlmostEqual(figures["cm_i_mv"], 450.0, delta=0.1)
        self.assertAlmostEqual(figures["cm_q_mv"], 450.0, delta=0.1)
        self.assertAlmostEqual(figures["power_mw"], 4.8, delta=0.005)

    def test_without_stop_the_window_ends_with_the_data(self):
        figures = self.measure(Scenario(stop=1.5e-6, steps=WINDOW_STEPS))
        self.assertAlmostEqual(figures["amp_i_mv"], 40.0, delta=0.05)
        self.assertAlmostEqual(figures["cm_i_mv"], 470.0, delta=0.1)
        self.assertAlmostEqual(figures["power_mw"], 6.0, delta=0.005)

    def test_stop_on_the_last_sample_changes_nothing(self):
        scenario = Scenario(phase_error=2.0)
        plain = self.measure(scenario)
        stopped = self.measure(scenario, "--stop-ns", f"{STOP * 1e9:g}")
        self.assertEqual(plain, stopped)

    def test_prefix(self):
        scenario = Scenario(amp_i=0.045)
        plain = self.measure(scenario)
        prefixed = self.measure(scenario, "--prefix", "short_")
        self.assertEqual(prefixed, {f"short_{name}": value for name, value in plain.items()})
        self.assertAlmostEqual(prefixed["short_amp_i_mv"], 45.0, delta=0.05)

    def test_prefix_with_stop(self):
        figures = self.measure(Scenario(stop=1.5e-6, steps=WINDOW_STEPS),
                               "--stop-ns", "900", "--prefix", "short_")
        self.assertTrue(all(name.startswith("short_") for name in figures))
        self.assertAlmostEqual(figures["short_amp_i_mv"], 50.0, delta=0.05)
        self.assertAlmostEqual(figures["short_cm_q_mv"], 450.0, delta=0.1)

    def test_stop_beyond_the_data(self):
        self.write(Scenario(stop=1e-6))
        self.expect_failure("before the stop", ("--stop-ns", "1200"))

    def test_stop_too_early_for_the_window(self):
        self.write(Scenario(stop=1e-6))
        self.expect_failure("shorter than release", ("--stop-ns", "320"))

    def test_stop_not_positive(self):
        self.write(Scenario())
        self.expect_failure("--stop-ns", ("--stop-ns", "-900"))


# BAD INPUT

class BadInput(PostTest):
    def test_missing_dat(self):
        write_par(self.folder / "rx.par", Scenario().par())
        self.expect_failure("rx.dat is missing")

    def test_missing_par(self):
        write_dat(self.folder / "rx.dat", Scenario(times=np.linspace(0, STOP, 2001)).waves())
        self.expect_failure("rx.par is missing")

    def test_missing_column(self):
        scenario = Scenario()
        order = tuple(name for name in WRITE_ORDER if name != "v(outqn)")
        write_dat(self.folder / "rx.dat", scenario.waves(), order)
        write_par(self.folder / "rx.par", scenario.par())
        self.expect_failure("v(outqn)")

    def test_missing_key(self):
        scenario = Scenario()
        write_dat(self.folder / "rx.dat", scenario.waves())
        values = scenario.par()
        del values["irf_ua"]
        write_par(self.folder / "rx.par", values)
        self.expect_failure("irf_ua")

    def test_garbled_line(self):
        (self.folder / "rx.dat").write_text((CASES / "rx_garbled.dat").read_text())
        write_par(self.folder / "rx.par", Scenario().par())
        self.expect_failure("rx.dat:5")

    def test_non_numeric_parameter(self):
        scenario = Scenario()
        write_dat(self.folder / "rx.dat", scenario.waves())
        (self.folder / "rx.par").write_text(
            "release_ns 50\nirf_ua ten\ntone_hz 10e6\nlo_hz 2e9\nsettle_ns 300\n")
        self.expect_failure("irf_ua")

    def test_not_finite_value(self):
        waves = Scenario().waves()
        waves["v(outip)"][1000] = np.nan
        write_dat(self.folder / "rx.dat", waves)
        write_par(self.folder / "rx.par", Scenario().par())
        self.expect_failure("not finite")

    def test_no_header(self):
        scenario = Scenario()
        write_dat(self.folder / "rx.dat", scenario.waves())
        lines = (self.folder / "rx.dat").read_text().splitlines(keepends=True)
        (self.folder / "rx.dat").write_text("".join(lines[1:]))
        write_par(self.folder / "rx.par", scenario.par())
        self.expect_failure("wr_vecnames")

    def test_run_too_short(self):
        self.write(Scenario(stop=320e-9))
        self.expect_failure("shorter than release")

    def test_window_under_two_tone_periods(self):
        self.write(Scenario(settle_ns=150.0))
        self.expect_failure("two periods")

    def test_time_not_increasing(self):
        waves = Scenario().waves()
        waves["time"][[500, 501]] = waves["time"][[501, 500]]
        write_dat(self.folder / "rx.dat", waves)
        write_par(self.folder / "rx.par", Scenario().par())
        self.expect_failure("time does not increase")

    def test_zero_amplitude(self):
        self.write(Scenario(amp_i=0.0))
        code, figures, stderr = self.post()
        self.assertNotEqual(code, 0)
        self.assertIn("amplitude", stderr)
        for name in ("zconv_db", "irr_db", "wake_tone_ns", "amp_i_mv"):
            self.assertNotIn(name, figures)

    def test_common_mode_never_settles(self):
        # The figures that can be measured are still printed, but the run fails
        self.write(Scenario(cm_tau_i=1e-6))
        code, figures, stderr = self.post()
        self.assertNotEqual(code, 0)
        self.assertIn("common mode", stderr)
        self.assertNotIn("wake_cm_ns", figures)
        self.assertAlmostEqual(figures["zconv_db"], 20 * math.log10(0.05 / 10e-6), delta=0.05)


if __name__ == "__main__":
    unittest.main()
