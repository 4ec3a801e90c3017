import argparse
import math
import os
import sys

import numpy as np

COLUMNS = ("time", "v(outip)", "v(outin)", "v(outqp)", "v(outqn)", "v(vdd)", "i(vdd)")
KEYS = ("release_ns", "irf_ua", "tone_hz", "lo_hz", "settle_ns")

GRID_STEP = 10e-12      # s
TIME_TOLERANCE = 1e-15  # s, ngspice rounding of a sample meant to sit on the stop
CM_BAND = 10e-3         # V
TONE_BAND_DB = 1.0
MIN_AMPLITUDE = 1e-6    # V, below this the fitted phase means nothing


class BenchError(Exception):
    pass


class PartialResult(BenchError):
    def __init__(self, figures, problems):
        super().__init__("; ".join(problems))
        self.figures = figures


# INPUT FILES

def parse_number(word, where):
    try:
        value = float(word)
    except ValueError:
        raise BenchError(f"{where}: {word!r} is not a number") from None
    if not math.isfinite(value):
        raise BenchError(f"{where}: {word!r} is not finite")
    return value


def is_number(word):
    try:
        float(word)
    except ValueError:
        return False
    return True


def read_lines(path):
    try:
        with open(path, encoding="ascii") as handle:
            return handle.read().splitlines()
    except FileNotFoundError:
        raise BenchError(f"{path} is missing") from None
    except (OSError, UnicodeDecodeError) as err:
        raise BenchError(f"{path} can't be read: {err}") from None


def read_par(path):
    values = {}
    for number, line in enumerate(read_lines(path), 1):
        fields = line.split()
        if not fields:
            continue
        where = f"{path}:{number}"
        if len(fields) != 2:
            raise BenchError(f"{where}: expected 'key value', found {line.strip()!r}")
        key, word = fields
        value = parse_number(word, f"{where}: {key}")
        if key in values and values[key] != value:
            raise BenchError(f"{where}: {key} is given twice with different values")
        values[key] = value

    missing = [key for key in KEYS if key not in values]
    if missing:
        raise BenchError(f"{path} lacks {', '.join(missing)}")
    for key in ("irf_ua", "tone_hz", "lo_hz", "settle_ns"):
        if values[key] <= 0:
            raise BenchError(f"{path}: {key} must be positive, found {values[key]:g}")
    if values["release_ns"] < 0:
        raise BenchError(f"{path}: release_ns must not be negative")
    return values


def read_dat(path):
    lines = read_lines(path)
    rows = [(number, line) for number, line in enumerate(lines, 1) if line.strip()]
    if not rows:
        raise BenchError(f"{path} is empty")

    (_, header), body = rows[0], rows[1:]
    names = header.lower().split()
    if all(is_number(name) for name in names):
        raise BenchError(f"{path} has no header line; the deck must set wr_vecnames")
    missing = [name for name in COLUMNS if name not in names]
    if missing:
        raise BenchError(f"{path} lacks the column(s) {', '.join(missing)}")
    if len(body) < 2:
        raise BenchError(f"{path} holds fewer than two samples")

    # Fast path first, then walk the lines only to name the one at fault.
    width = len(names)
    tokens = " ".join(line for _, line in body).split()
    table = None
    if len(tokens) == width * len(body):
        try:
            table = np.array(tokens, dtype=float).reshape(len(body), width)
        except ValueError:
            table = None
    if table is None:
        for number, line in body:
            fields = line.split()
            if len(fields) != width:
                raise BenchError(f"{path}:{number}: {len(fields)} fields, the header names {width}")
            for word in fields:
                parse_number(word, f"{path}:{number}")
        raise BenchError(f"{path} can't be parsed")

    finite = np.isfinite(table).all(axis=1)
    if not finite.all():
        number = body[int(np.argmin(finite))][0]
        raise BenchError(f"{path}:{number}: value is not finite")

    # ngspice repeats the scale when wr_singlescale is off; copies must agree.
    data = {}
    for name in COLUMNS:
        found = [index for index, other in enumerate(names) if other == name]
        column = table[:, found[0]]
        for index in found[1:]:
            if not np.array_equal(column, table[:, index]):
                raise BenchError(f"{path}: column {name} appears twice with different values")
        data[name] = column

    steps = np.diff(data["time"])
    if (steps <= 0).any():
        number = body[int(np.argmax(steps <= 0)) + 1][0]
        raise BenchError(f"{path}:{number}: time does not increase "
                         "(raise numdgt in the deck if rounding made two times equal)")
    return data


def cut_at(data, stop):
    """Samples up to stop, with one more interpolated at stop unless a sample sits there."""
    time = data["time"]
    if time[-1] < stop - TIME_TOLERANCE:
        raise BenchError(f"the data end at {time[-1] * 1e9:.3f} ns, "
                         f"before the stop at {stop * 1e9:.3f} ns")
    if stop <= time[0]:
        raise BenchError(f"the stop at {stop * 1e9:.3f} ns is not after the first sample")
    keep = time < stop - TIME_TOLERANCE
    cut = {name: np.append(values[keep], np.interp(stop, time, values))
           for name, values in data.items()}
    cut["time"][-1] = stop
    return cut


# SIGNAL HELPERS

def fit_tone(times, values, omega):
    basis = np.column_stack((np.ones_like(times), np.cos(omega * times), np.sin(omega * times)))
    (offset, cosine, sine), *_ = np.linalg.lstsq(basis, values, rcond=None)
    return offset, math.hypot(cosine, sine), math.atan2(-sine, cosine)


def moving_average(values, width):
    sums = np.concatenate(([0.0], np.cumsum(values)))
    return (sums[width:] - sums[:-width]) / width


def band_entry(times, values, low, high):
    """Time at which values enter [low, high] for the last time, or None if never inside at the end."""
    outside = (values < low) | (values > high)
    if not outside.any():
        return times[0]
    last = len(values) - 1 - int(np.argmax(outside[::-1]))
    if last == len(values) - 1:
        return None
    edge = high if values[last] > high else low
    fraction = (values[last] - edge) / (values[last] - values[last + 1])
    return times[last] + fraction * (times[last + 1] - times[last])


def wrap_degrees(angle):
    return 180.0 - (180.0 - angle) % 360.0


# ANALYSIS

class Run:
    def __init__(self, data, par):
        self.data = data
        self.release = par["release_ns"] * 1e-9
        self.settle = par["settle_ns"] * 1e-9
        self.tone = par["tone_hz"]
        self.lo = par["lo_hz"]
        self.irf = par["irf_ua"] * 1e-6

        time = data["time"]
        self.end = time[-1]
        self.window_start = self.end - self.settle
        if self.settle * self.tone < 2 - 1e-9:
            raise BenchError(f"the settled window ({par['settle_ns']:g} ns) holds fewer than "
                             f"two periods of the {self.tone:g} Hz tone")
        if self.window_start < self.release:
            raise BenchError(f"the run ends at {self.end * 1e9:.3f} ns, shorter than release "
                             f"plus the settled window ({(self.release + self.settle) * 1e9:.3f} ns)")
        if time[0] > self.release:
            raise BenchError(f"the data start at {time[0] * 1e9:.3f} ns, after the release")
        if 2 / self.lo > self.settle:
            raise BenchError("the two-LO-period smoothing window is longer than the settled window")

        # Uniform grid that ends on the last sample and holds the settled window exactly.
        intervals = math.ceil(self.settle / GRID_STEP - 1e-9)
        self.step = self.settle / intervals
        count = math.floor((self.end - time[0]) / self.step + 1e-9)
        self.grid = self.end - self.step * np.arange(count, -1, -1)
        self.settled = slice(count - intervals, count)

        self.wave = {name: np.interp(self.grid, time, data[name]) for name in COLUMNS[1:5]}
        self.i_diff = self.wave["v(outip)"] - self.wave["v(outin)"]
        self.q_diff = self.wave["v(outqp)"] - self.wave["v(outqn)"]

        omega = 2 * math.pi * self.tone
        window = self.grid[self.settled]
        self.fit_i = fit_tone(window, self.i_diff[self.settled], omega)
        self.fit_q = fit_tone(window, self.q_diff[self.settled], omega)

        # Two LO periods, centred, to remove the LO ripple without delaying the edges.
        self.width = max(1, round(2 / self.lo / self.step))
        self.smooth_times = self.grid[:len(self.grid) - self.width + 1] + (self.width - 1) / 2 * self.step
        self.smooth_settled = self.smooth_times >= self.window_start

    def smooth(self, values):
        return moving_average(values, self.width)

    def check_amplitudes(self):
        for label, fit in (("I", self.fit_i), ("Q", self.fit_q)):
            if fit[1] < MIN_AMPLITUDE:
                raise BenchError(f"the settled {label} amplitude is {fit[1]:.3g} V, "
                                 f"below {MIN_AMPLITUDE:g} V: no tone at the outputs")

    def wake(self, values, low, high, what):
        entry = band_entry(self.smooth_times, values, low, high)
        if entry is None:
            raise BenchError(f"{what} is still outside its band at the end of the run")
        return max(0.0, entry - self.release) * 1e9


def measure_tone(run):
    run.check_amplitudes()
    _, amp_i, phase_i = run.fit_i
    _, amp_q, phase_q = run.fit_q

    phase_error = wrap_degrees(math.degrees(phase_q - phase_i) - 90.0)
    gain = amp_q / amp_i
    half = math.radians(phase_error) / 2
    # Same as 1 +- 2g cos(phi) + g^2, written to keep the small denominator accurate.
    upper = (1 + gain) ** 2 - 4 * gain * math.sin(half) ** 2
    lower = (1 - gain) ** 2 + 4 * gain * math.sin(half) ** 2
    if upper <= 0 or lower <= 0:
        raise BenchError(f"image rejection is unbounded (gain ratio {gain:.9f}, "
                         f"phase error {phase_error:.6f} deg)")

    return {
        "zconv_db": 20 * math.log10(min(amp_i, amp_q) / run.irf),
        "irr_db": 10 * math.log10(upper / lower),
        "amp_i_mv": amp_i * 1e3,
        "amp_q_mv": amp_q * 1e3,
        "phase_err_deg": phase_error,
    }


def measure_common_mode(run):
    figures = {}
    wakes = []
    problems = []
    for label, positive, negative in (("i", "v(outip)", "v(outin)"), ("q", "v(outqp)", "v(outqn)")):
        level = run.smooth((run.wave[positive] + run.wave[negative]) / 2)
        settled = float(np.mean(level[run.smooth_settled]))
        figures[f"cm_{label}_mv"] = settled * 1e3
        try:
            wakes.append(run.wake(level, settled - CM_BAND, settled + CM_BAND,
                                  f"the {label.upper()} common mode"))
        except BenchError as err:
            problems.append(str(err))
    if problems:
        raise PartialResult(figures, problems)
    figures["wake_cm_ns"] = max(wakes)
    return figures


def channel_envelope(run, values, fit):
    """Amplitude of one channel's tone at its own settled phase, over a sliding quarter period.
    Each estimate sits at the centroid of its window's weights, which keeps it within about
    2 ns of a rising amplitude; the window centre would put it up to 6 ns out."""
    offset, _, phase = fit
    width = max(2, round(0.25 / run.tone / run.step))
    carrier = np.cos(2 * math.pi * run.tone * run.grid + phase)
    weight = moving_average(carrier ** 2, width)
    level = moving_average((values - offset) * carrier, width) / weight
    since = run.grid - run.grid[0]
    times = run.grid[0] + moving_average(since * carrier ** 2, width) / weight
    return np.maximum.accumulate(times), level


def measure_tone_wake(run):
    run.check_amplitudes()
    ratio = 10 ** (TONE_BAND_DB / 20)
    figures = {}
    for label, values, fit in (("i", run.i_diff, run.fit_i), ("q", run.q_diff, run.fit_q)):
        times, level = channel_envelope(run, values, fit)
        settled = fit[1]
        entry = band_entry(times, level, settled / ratio, settled * ratio)
        if entry is None:
            raise BenchError(f"the {label.upper()} tone is still outside its band at the end of the run")
        figures[f"wake_tone_{label}_ns"] = max(0.0, entry - run.release) * 1e9
    figures["wake_tone_ns"] = max(figures["wake_tone_i_ns"], figures["wake_tone_q_ns"])
    return figures


def measure_power(run):
    time = run.data["time"]
    power = run.data["v(vdd)"] * -run.data["i(vdd)"]
    inside = time > run.window_start
    times = np.concatenate(([run.window_start], time[inside]))
    values = np.concatenate(([np.interp(run.window_start, time, power)], power[inside]))
    energy = float(np.sum((values[1:] + values[:-1]) / 2 * np.diff(times)))
    return {"power_mw": energy / run.settle * 1e3}


# MAIN

ORDER = ("zconv_db", "irr_db", "wake_cm_ns", "wake_tone_ns", "power_mw",
         "amp_i_mv", "amp_q_mv", "phase_err_deg", "cm_i_mv", "cm_q_mv",
         "wake_tone_i_ns", "wake_tone_q_ns")


def positive_ns(word):
    try:
        value = float(word)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{word!r} is not a number") from None
    if not math.isfinite(value) or value <= 0:
        raise argparse.ArgumentTypeError(f"{word!r} is not a positive time")
    return value


def figure_prefix(word):
    if any(character.isspace() for character in word) or "=" in word:
        raise argparse.ArgumentTypeError(f"{word!r} can't start a figure name")
    return word


def parse_arguments(argv):
    parser = argparse.ArgumentParser(prog="rx_post")
    parser.add_argument("--stop-ns", type=positive_ns,
                        help="ignore samples after this time, so the settled window ends here")
    parser.add_argument("--prefix", type=figure_prefix, default="",
                        help="put this in front of every figure name")
    return parser.parse_args(argv)


def main(argv=None):
    options = parse_arguments(argv)
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("rx_post: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1

    try:
        par = read_par(os.path.join(folder, "rx.par"))
        data = read_dat(os.path.join(folder, "rx.dat"))
        if options.stop_ns is not None:
            data = cut_at(data, options.stop_ns * 1e-9)
        run = Run(data, par)
    except BenchError as err:
        print(f"rx_post: {err}", file=sys.stderr)
        return 1

    # Print every figure that can be measured, but fail the run if any can't.
    figures = {}
    problems = []
    for measure in (measure_tone, measure_common_mode, measure_tone_wake, measure_power):
        try:
            figures.update(measure(run))
        except PartialResult as err:
            figures.update(err.figures)
            problems.append(str(err))
        except BenchError as err:
            problems.append(str(err))

    for name in ORDER:
        if name in figures:
            print(f"{options.prefix}{name} = {figures[name]:.4f}")
    for problem in dict.fromkeys(problems):
        print(f"rx_post: {problem}", file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
