"""Parameters of the real-number model from block runs, and the model against transistors."""
import math
import os
import re
import resource
import subprocess
import sys

import numpy as np

DECKS = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(DECKS))
sys.path.insert(0, os.path.dirname(DECKS))
import rx_post  # noqa: E402

TONE_HZ = 10e6
IRF = 10e-6
WINDOW = (40e-9, 140e-9)        # one tone period after the start-up transient
FIT_BAND = (0.3e6, 60e6)
ERROR_BAND = (1e6, 30e6)

# Whole-circuit release (wake.sp): PD falls at 20 ns, the last 200 ns are the settled window.
RELEASE_NS = 20.0
STOP_NS = 500.0
SETTLE_NS = 200.0
LO_HZ = 2e9

# Output swing (swing.sp): RF amplitudes, each held for SWING_HOLD, read over its last 200 ns.
SWING_LEVELS = (10e-6, 100e-6, 200e-6, 300e-6, 450e-6, 600e-6, 800e-6, 1e-3)
SWING_HOLD = 300e-9

NAMES = ["vdd", "vcm", "vpd", "conv_i", "conv_q", "k_re", "k_im", "p1_re", "p1_im", "p2_re",
         "p2_im", "fp", "swing_hi", "swing_lo", "knee", "wake_hold", "wake_tau", "bypass_time",
         "ipd", "iact", "itest", "it", "zt_test_i", "zt_test_q", "test_tau", "edge_lo", "edge_hi",
         "cmp_delay"]


class BenchError(Exception):
    pass


# FILES

def read_table(path, columns):
    """Rows of a wrdata file with its header line; every row must have `columns` numbers."""
    if not os.path.exists(path):
        raise BenchError(f"{path}: missing")
    rows = []
    with open(path) as handle:
        lines = handle.read().splitlines()
    if not lines:
        raise BenchError(f"{path}: empty")
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        try:
            values = [float(word) for word in line.split()]
        except ValueError:
            raise BenchError(f"{path}:{number}: not a number in '{line.strip()}'")
        if len(values) != columns:
            raise BenchError(f"{path}:{number}: {len(values)} columns, expected {columns}")
        rows.append(values)
    if not rows:
        raise BenchError(f"{path}: no data")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise BenchError(f"{path}: a value is not finite")
    return data


def read_figures(text, names):
    """'name = number' lines of a tool's output; every name must be there once."""
    found = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if match and match.group(1) in names:
            if match.group(1) in found:
                raise BenchError(f"{match.group(1)} printed twice")
            try:
                value = float(match.group(2))
            except ValueError:
                raise BenchError(f"{match.group(1)}: not a number '{match.group(2)}'")
            if not math.isfinite(value):
                raise BenchError(f"{match.group(1)} is {match.group(2)}")
            found[match.group(1)] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError("not printed: " + ", ".join(missing))
    return found


# SIGNAL PROCESSING

def phasor(t, v, freq, window):
    """Complex amplitude of the component of v at freq over window, a whole number of periods."""
    start, stop = window
    if t[0] > start or t[-1] < stop:
        raise BenchError(f"run covers {t[0]:.3g} to {t[-1]:.3g} s, not the window")
    grid = np.linspace(start, stop, 8001)
    samples = np.interp(grid, t, v)
    return np.trapezoid(samples * np.exp(-2j * np.pi * freq * grid), grid) * 2 / (stop - start)


def lead_deg(lagging, leading):
    """Phase of `leading` ahead of `lagging`, in (-180, 180]."""
    angle = math.degrees(np.angle(leading / lagging))
    return 180.0 if angle == -180.0 else angle


def fit_complex_response(freq, h_usb, h_lsb, band=FIT_BAND, order=3, iterations=10):
    """H(s) = b0/(s^order + ... + a0) with complex coefficients, seen above the LO at +jw and
    below the LO at -jw, where the response is the conjugate of the lower sideband's.
    Sanathanan-Koerner iterations on the linearised equation b0 - H (a(s) - s^order) = H s^order.
    Returns H(0) and the poles, slowest first."""
    pick = (freq >= band[0]) & (freq <= band[1])
    scale = 2 * np.pi * 20e6                   # frequencies near 1 keep the system well posed
    w = 2 * np.pi * freq[pick] / scale
    s = np.concatenate([1j * w, -1j * w])
    h = np.concatenate([h_usb[pick], np.conj(h_lsb[pick])])
    weight = 1 / np.abs(h * (s + 1) ** order)
    for _ in range(iterations):
        columns = [np.ones_like(s)] + [-h * s ** n for n in range(order)]
        matrix = np.stack(columns, axis=1) * weight[:, None]
        solution, *_ = np.linalg.lstsq(matrix, h * s ** order * weight, rcond=None)
        denominator = np.concatenate([[1], solution[1:][::-1]])
        weight = 1 / np.abs(np.polyval(denominator, s))
    poles = np.roots(denominator) * scale
    poles = poles[np.argsort(np.abs(poles.real))]
    return solution[0] / solution[1], poles


def response(k, p1, p2, fp, s):
    """The model's filter: k p1 p2/((s - p1)(s - p2)) behind a real pole at fp."""
    return k * p1 * p2 / ((s - p1) * (s - p2)) / (1 + s / (2 * np.pi * fp))


def natural_frequency(freq, h):
    """As the bb bench reads them: fn where the phase has turned 90 degrees from its value at
    the lowest frequency, and Q as the gain there over the gain at the lowest frequency."""
    phase = np.unwrap(np.angle(h))
    turned = np.degrees(phase - phase[0])
    below = np.nonzero(turned <= -90)[0]
    if len(below) == 0 or below[0] == 0:
        raise BenchError("phase never turns 90 degrees")
    i = below[0]
    fraction = (-90 - turned[i - 1]) / (turned[i] - turned[i - 1])
    fn = freq[i - 1] + fraction * (freq[i] - freq[i - 1])
    gain = np.interp(fn, freq, np.abs(h))
    return fn, gain / abs(h[0])


def first_crossing(t, v, level, after, rising=True):
    pick = np.nonzero((t > after) & ((v > level) if rising else (v < level)))[0]
    if len(pick) == 0:
        raise BenchError(f"no crossing of {level:.4g} after {after:.3g} s")
    i = pick[0]
    return t[i - 1] + (level - v[i - 1]) * (t[i] - t[i - 1]) / (v[i] - v[i - 1])


def last_outside(t, v, centre, band, after):
    """Time after which v stays within band of centre."""
    outside = np.nonzero((t > after) & (np.abs(v - centre) > band))[0]
    return after if len(outside) == 0 else t[outside[-1]]


# BLOCK RUNS

def block_parameters(folder, vdd):
    p = {"vdd": vdd}

    op = read_table(os.path.join(folder, "op.dat"), 6)
    _, vcm_ref, outip, outin, vgb, ibb = op[0]
    p["vcm"] = (outip + outin) / 2

    usb = read_table(os.path.join(folder, "ac_usb.dat"), 5)
    lsb = read_table(os.path.join(folder, "ac_lsb.dat"), 5)
    freq = usb[:, 0]
    if not np.allclose(freq, lsb[:, 0]):
        raise BenchError("sidebands on different frequencies")
    hi_u = usb[:, 1] + 1j * usb[:, 2]
    hi_l = lsb[:, 1] + 1j * lsb[:, 2]
    k, poles = fit_complex_response(freq, hi_u, hi_l)
    p1, p2, p3 = poles
    p["fp"] = -p3.real / (2 * np.pi)
    p["k_re"], p["k_im"] = k.real, k.imag
    p["p1_re"], p["p1_im"], p["p2_re"], p["p2_im"] = p1.real, p1.imag, p2.real, p2.imag

    extra = {}
    s = 2j * np.pi * freq
    band = (freq >= ERROR_BAND[0]) & (freq <= ERROR_BAND[1])
    err_u = np.abs(20 * np.log10(np.abs(response(k, p1, p2, p["fp"], s) / hi_u)))[band]
    err_l = np.abs(20 * np.log10(np.abs(response(k, p1, p2, p["fp"], -s) / np.conj(hi_l))))[band]
    extra["fit_err_db"] = max(err_u.max(), err_l.max())
    extra["fn_usb_mhz"], extra["q_usb"] = natural_frequency(freq, hi_u)
    extra["fn_lsb_mhz"], extra["q_lsb"] = natural_frequency(freq, hi_l)
    extra["fn_usb_mhz"] /= 1e6
    extra["fn_lsb_mhz"] /= 1e6
    extra["k_ohm"] = abs(k)

    mixer = read_table(os.path.join(folder, "mixer.dat"), 6)
    t = mixer[:, 0]
    path_i = phasor(t, mixer[:, 1] - mixer[:, 2], TONE_HZ, WINDOW) / 2
    path_q = phasor(t, mixer[:, 3] - mixer[:, 4], TONE_HZ, WINDOW) / 2
    p["conv_i"] = abs(path_i) / IRF
    p["conv_q"] = abs(path_q) / IRF
    pick = (t >= WINDOW[0]) & (t <= WINDOW[1])
    ilo = -np.trapezoid(mixer[pick, 5], t[pick]) / (t[pick][-1] - t[pick][0])
    p["iact"] = ibb + ilo
    extra["ilo_ma"] = ilo * 1e3

    release = read_table(os.path.join(folder, "release.dat"), 7)
    t = release[:, 0]
    cm = (release[:, 1] + release[:, 2]) / 2
    t_release = 20e-9
    p["vpd"] = float(np.mean(cm[(t > 10e-9) & (t < t_release)]))
    settled = float(np.mean(cm[t > 500e-9]))
    step = settled - p["vpd"]
    if abs(step) < 0.05:
        raise BenchError(f"outputs move only {step * 1e3:.1f} mV on release")
    hold = first_crossing(t, (cm - p["vpd"]) / step, 0.1, t_release) - t_release
    wake_cm = last_outside(t, cm, settled, 0.01, t_release) - t_release
    p["wake_hold"] = hold
    p["wake_tau"] = (wake_cm - hold) / math.log(abs(step) / 0.01)
    p["bypass_time"] = bypass_release(t, release[:, 6], vdd, t_release)
    extra["wake_cm_ns"] = wake_cm * 1e9

    # the same release without the LNTA's coupling charge, for what leaving it out costs
    release = read_table(os.path.join(folder, "release_open.dat"), 7)
    extra["bypass_open_ns"] = bypass_release(release[:, 0], release[:, 6], vdd, t_release) * 1e9

    levels, zt_db, high, low = swing_levels(read_table(os.path.join(folder, "swing.dat"), 6))
    p["swing_hi"], p["swing_lo"], p["knee"] = fit_swing(levels, zt_db, high, low, p["vcm"], vdd)
    extra["swing_db"] = zt_db - zt_db[0]

    # the larger of LO running and LO held low, as the pd bench takes it
    p["ipd"] = -1.0
    for name in ("pd_lo_run.dat", "pd_lo_low.dat"):
        pdrun = read_table(os.path.join(folder, name), 2)
        t = pdrun[:, 0]
        pick = t >= 10e-9
        p["ipd"] = max(p["ipd"], -np.trapezoid(pdrun[pick, 1], t[pick]) / (t[pick][-1] - t[pick][0]))

    test = read_table(os.path.join(folder, "testmode.dat"), 15)
    t = test[:, 0]
    xip, xin, xqp, xqn, inip, inin, inqp, inqn, cmplo, cmphi, idd, iref, ip_lo, ip_hi = test[:, 1:].T
    end = t > 600e-9
    rt = 1.002 * 0.1 / abs(np.mean(iref[end]))
    it_i = np.mean(((inip - xip) + (xin - inin))[end]) / (2 * rt)
    it_q = np.mean(((inqp - xqp) + (xqn - inqn))[end]) / (2 * rt)
    d_i = xin - xip
    d_q = xqn - xqp
    p["it"] = (it_i + it_q) / 2
    p["zt_test_i"] = np.mean(d_i[end]) / it_i
    p["zt_test_q"] = np.mean(d_q[end]) / it_q
    p["edge_lo"] = np.mean((ip_lo - xip)[end])
    p["edge_hi"] = np.mean((ip_hi - xip)[end])
    t_step = 20e-9
    final = np.mean(d_i[end])
    p["test_tau"] = first_crossing(t, d_i, (1 - math.exp(-1)) * final, t_step) - t_step
    t_edge = first_crossing(t, d_i, p["edge_lo"], t_step)
    p["cmp_delay"] = first_crossing(t, cmplo, vdd / 2, t_step) - t_edge
    if np.any(cmphi[end] > vdd / 2) or np.any(cmplo[end] < vdd / 2):
        raise BenchError("the test-mode step does not end inside the window")
    p["itest"] = -np.mean(idd[end])
    return p, extra


def bypass_release(t, byp, vdd, t_release):
    """Time from the release until the RT bypass gate falls through half the supply."""
    return first_crossing(t, byp, vdd / 2, t_release, rising=False) - t_release


def write_parameters(path, p, corner):
    with open(path, "w") as handle:
        handle.write(f"# cowbiq model parameters at {corner}, generated by the model bench "
                     "(benches/model/model_bench.py)\n# from its block runs; make model-params "
                     "copies them to model/params. Do not edit.\n")
        for name in NAMES:
            handle.write(f"{name} {p[name]:.9g}\n")


def read_parameters(path):
    """A parameter file as the model reads it: 'name value' lines, # comments."""
    if not os.path.exists(path):
        raise BenchError(f"{path}: missing")
    values = {}
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            fields = line.split("#", 1)[0].split()
            if not fields:
                continue
            if len(fields) != 2:
                raise BenchError(f"{path}:{number}: expected a name and a number")
            try:
                value = float(fields[1])
            except ValueError:
                raise BenchError(f"{path}:{number}: not a number '{fields[1]}'")
            if not math.isfinite(value):
                raise BenchError(f"{path}:{number}: {fields[0]} is {fields[1]}")
            if fields[0] in values:
                raise BenchError(f"{path}:{number}: {fields[0]} given twice")
            values[fields[0]] = value
    return values


# A value near zero is compared against the size of its group, not against itself.
SCALES = {"vpd": ("vcm",), "k_re": ("k_re", "k_im"), "k_im": ("k_re", "k_im"),
          "p1_re": ("p1_re", "p1_im"), "p1_im": ("p1_re", "p1_im"),
          "p2_re": ("p2_re", "p2_im"), "p2_im": ("p2_re", "p2_im"), "ipd": ("iact",)}


def params_difference(committed, fresh):
    """Largest difference between two parameter sets in percent, and its name. A name that
    only one of them has counts as 100 %."""
    worst = (0.0, "")
    for name in sorted(set(committed) | set(fresh)):
        if name not in committed or name not in fresh:
            return 100.0, name
        scale = max(math.hypot(*(values[other] for other in SCALES.get(name, (name,))))
                    for values in (committed, fresh))
        difference = 0.0 if scale == 0 else abs(committed[name] - fresh[name]) / scale * 100
        worst = max(worst, (difference, name))
    return worst


# OUTPUT SWING

def swing_levels(data):
    """Transimpedance of the I fundamental at each level of the swing run, and the highest
    and lowest single-ended output."""
    t = data[:, 0]
    zt_db, high, low = [], [], []
    for index, level in enumerate(SWING_LEVELS):
        window = ((index + 1) * SWING_HOLD - 201e-9, (index + 1) * SWING_HOLD - 1e-9)
        pick = (t >= window[0]) & (t <= window[1])
        measured = float(np.mean(data[pick, 5]))
        if abs(measured / level - 1) > 1e-3:
            raise BenchError(f"swing run level {index + 1} is {measured:.4g} A, expected {level:.4g}")
        amplitude = abs(phasor(t, data[:, 1] - data[:, 2], TONE_HZ, window))
        zt_db.append(20 * math.log10(amplitude / level))
        high.append(float(data[pick, 1:5].max()))
        low.append(float(data[pick, 1:5].min()))
    return np.array(SWING_LEVELS), np.array(zt_db), np.array(high), np.array(low)


def squash(v, room, knee):
    """The model's output limit: linear for small v, flat at room."""
    return v / (1 + np.abs(v / room) ** knee) ** (1 / knee)


def stage(levels, gain, vcm, swing_hi, swing_lo, knee):
    """Fundamental transimpedance (dB) and highest and lowest output of the model's output
    limit, for a tone whose differential amplitude is gain times each level."""
    theta = np.linspace(0, 2 * np.pi, 64, endpoint=False)
    half = (gain * np.asarray(levels) / 2)[..., None] * np.cos(theta)

    def level(v):
        return vcm + np.where(v >= 0, squash(v, swing_hi - vcm, knee), squash(v, vcm - swing_lo, knee))

    positive, negative = level(half), level(-half)
    fundamental = 2 * np.abs(np.mean((positive - negative) * np.exp(-1j * theta), axis=-1))
    return 20 * np.log10(fundamental / levels), positive.max(axis=-1), positive.min(axis=-1)


def fit_swing(levels, zt_db, high, low, vcm, vdd):
    """swing_hi, swing_lo and knee that give the measured compression of the fundamental,
    with the extremes of the outputs as a weaker second aim. A grid, then a finer one."""
    gain = 10 ** (zt_db[0] / 20)
    if not (low.min() < vcm < high.max() <= vdd + 0.05):
        raise BenchError(f"swing run outputs {low.min():.3f} to {high.max():.3f} V do not straddle vcm")
    span_hi = (vcm + 0.02, vdd)
    span_lo = (0.0, vcm - 0.02)
    span_knee = (1.0, 20.0)
    best = None
    for _ in range(4):
        grid_hi = np.linspace(*span_hi, 17)
        grid_lo = np.linspace(*span_lo, 17)
        grid_knee = np.linspace(*span_knee, 17)
        for knee in grid_knee:
            hi, lo = np.meshgrid(grid_hi, grid_lo, indexing="ij")
            z, top, bottom = stage(levels, gain, vcm, hi[..., None, None], lo[..., None, None], knee)
            cost = np.sum((z - zt_db) ** 2, axis=-1) + 0.01 * np.sum(
                ((top - high) / 0.05) ** 2 + ((bottom - low) / 0.05) ** 2, axis=-1)
            index = np.unravel_index(np.argmin(cost), cost.shape)
            if best is None or cost[index] < best[0]:
                best = (cost[index], hi[index], lo[index], knee)
        _, swing_hi, swing_lo, knee = best
        step_hi, step_lo, step_knee = (np.diff(grid[:2])[0] for grid in (grid_hi, grid_lo, grid_knee))
        span_hi = (max(vcm + 0.02, swing_hi - 2 * step_hi), min(vdd, swing_hi + 2 * step_hi))
        span_lo = (max(0.0, swing_lo - 2 * step_lo), min(vcm - 0.02, swing_lo + 2 * step_lo))
        span_knee = (max(1.0, knee - 2 * step_knee), min(20.0, knee + 2 * step_knee))
    return float(swing_hi), float(swing_lo), float(knee)


# REFERENCE

def reference_figures(path):
    data = read_table(path, 6)
    t = data[:, 0]
    ci = phasor(t, data[:, 1] - data[:, 2], TONE_HZ, WINDOW)
    cq = phasor(t, data[:, 3] - data[:, 4], TONE_HZ, WINDOW)
    return {"zt_i_db": 20 * math.log10(abs(ci) / IRF),
            "zt_q_db": 20 * math.log10(abs(cq) / IRF),
            "q_lead_deg": lead_deg(ci, cq)}


def sideband_ok(lead_above, lead_below):
    """Q leads I by about 90 degrees above the LO and lags below."""
    return int(45 <= lead_above <= 135 and -135 <= lead_below <= -45)


def zt_error(model, reference):
    """Largest |model - reference| of I and Q over both sidebands, in dB."""
    return max(abs(model[side][name] - reference[side][name])
               for side in ("usb", "lsb") for name in ("zt_i_db", "zt_q_db"))


# RUNNING

def run(command, folder, log):
    with open(os.path.join(folder, log), "w") as handle:
        result = subprocess.run(command, cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    text = open(os.path.join(folder, log)).read()
    if result.returncode != 0:
        raise BenchError(f"{' '.join(command)} exited {result.returncode}, see {log}")
    return text


def spice(deck, folder, params=None):
    """Run benches/model/DECK with this corner's header and cells in place of the project's."""
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    lines = []
    unset = dict(params or {})
    for line in open(os.path.join(DECKS, deck)).read().splitlines():
        if line.strip() == ".include spice/cowbiq_core.spice":
            lines += [f".include {header}", f".include {netlist}",
                      f".include {os.path.join(ROOT, 'spice', 'cowbiq_core.spice')}"]
            continue
        if line.strip() == ".include benches/onstate.inc":
            line = f".include {os.path.join(ROOT, 'benches', 'onstate.inc')}"
        if line.startswith(".param"):
            for name in list(unset):
                line, count = re.subn(rf"\b{name}=\S+", f"{name}={unset[name]}", line)
                if count:
                    del unset[name]
        lines.append(line)
    if unset:
        raise BenchError(f"{deck} has no .param for " + ", ".join(unset))
    name = deck.replace(".sp", "")
    with open(os.path.join(folder, name + ".sp"), "w") as handle:
        handle.write("\n".join(lines) + "\n")
    text = run(["ngspice", "-b", name + ".sp"], folder, name + ".log")
    if re.search(r"^\s*(Error|ERROR)\b|simulation\(s\) aborted|doAnalyses", text, re.M):
        raise BenchError(f"ngspice reported an error in {name}.log")
    return text


def model_tone(folder, params_file, sideband, irf=IRF, log=None):
    vvp = os.path.join(folder, "tone.vvp")
    log = log or f"tone_{sideband:+d}.log"
    text = run(["vvp", "-N", vvp, f"+cowbiq_params={params_file}", f"+sideband={sideband}",
                f"+tone_hz={TONE_HZ:g}", f"+irf={irf:g}"], folder, log)
    return read_figures(text, ["zt_i_db", "zt_q_db", "q_lead_deg"])


def release_run(path):
    """The receive bench's own reading of a release run, with its settled window at the end."""
    par = {"release_ns": RELEASE_NS, "irf_ua": IRF * 1e6, "tone_hz": TONE_HZ, "lo_hz": LO_HZ,
           "settle_ns": SETTLE_NS}
    try:
        return rx_post.Run(rx_post.read_dat(path), par)
    except rx_post.BenchError as error:
        raise BenchError(str(error))


def wake_figures(release):
    """wake_tone_ns and wake_cm_ns as rx_post gives them for the receive bench."""
    try:
        figures = rx_post.measure_tone_wake(release)
        figures.update(rx_post.measure_common_mode(release))
    except rx_post.BenchError as error:
        raise BenchError(f"wake-up: {error}")
    return figures


def settled_figures(release):
    """Transimpedance of I and Q and the lead of Q over the settled window of a release run."""
    release.check_amplitudes()
    _, amp_i, phase_i = release.fit_i
    _, amp_q, phase_q = release.fit_q
    return {"zt_i_db": 20 * math.log10(amp_i / IRF),
            "zt_q_db": 20 * math.log10(amp_q / IRF),
            "q_lead_deg": rx_post.wrap_degrees(math.degrees(phase_q - phase_i))}


def model_wake_run(folder, params_file, phase_deg):
    run(["vvp", "-N", "wake.vvp", f"+cowbiq_params={params_file}", f"+release_ns={RELEASE_NS:g}",
         f"+stop_ns={STOP_NS:g}", f"+tone_hz={TONE_HZ:g}", f"+irf={IRF:g}", f"+phase_deg={phase_deg:.6f}",
         "+out=wake_model.dat"], folder, "wake_model.log")
    return release_run(os.path.join(folder, "wake_model.dat"))


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder or "SIGNOFF_HEADER" not in os.environ or "SIGNOFF_NETLIST" not in os.environ:
        raise BenchError("run by signoff: SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST unset")
    vdd = float(os.environ["SIGNOFF_VDD"])
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    params_file = os.path.join(folder, "cowbiq_params.txt")
    fit_file = os.path.join(folder, "params_fit.txt")
    if os.path.exists(params_file):
        os.remove(params_file)

    # blocks
    spice("baseband.sp", folder)
    op = read_table(os.path.join(folder, "op.dat"), 6)[0]
    spice("mixer.sp", folder, {"vcm_op": f"{op[1]:.6f}", "vgb_op": f"{op[4]:.6f}"})
    mixer = read_table(os.path.join(folder, "mixer.dat"), 6)
    conv = abs(phasor(mixer[:, 0], mixer[:, 1] - mixer[:, 2], TONE_HZ, WINDOW)) / 2 / IRF
    spice("swing.sp", folder, {"conv": f"{conv:.6f}"})
    spice("release.sp", folder)
    spice("testmode.sp", folder)
    spice("pd.sp", folder)
    p, extra = block_parameters(folder, vdd)
    write_parameters(fit_file, p, corner)

    # model
    run(["iverilog", "-g2012", "-o", "tone.vvp", os.path.join(ROOT, "model", "cowbiq.sv"),
         os.path.join(ROOT, "model", "tone_tb.sv")], folder, "iverilog.log")
    run(["iverilog", "-g2012", "-o", "wake.vvp", os.path.join(ROOT, "model", "cowbiq.sv"),
         os.path.join(DECKS, "wake_tb.sv")], folder, "iverilog_wake.log")
    model = {"usb": model_tone(folder, fit_file, 1), "lsb": model_tone(folder, fit_file, -1)}
    model_swing = [model_tone(folder, fit_file, 1, level, f"swing_{n + 1}.log")["zt_i_db"]
                   for n, level in enumerate(SWING_LEVELS)]

    # transistors: the release run is also the settled reference above the LO
    spice("wake.sp", folder)
    release = release_run(os.path.join(folder, "wake.dat"))
    wake = wake_figures(release)

    # The model carries no phase of the mixer against the LO, so its envelope is turned until
    # its settled I has the phase of the transistors' I. Both then release on the same phase
    # of the tone, which decides how each channel's start-up transient falls.
    model_release = model_wake_run(folder, fit_file, 0.0)
    turn = rx_post.wrap_degrees(math.degrees(release.fit_i[2] - model_release.fit_i[2]))
    model_release = model_wake_run(folder, fit_file, turn)
    model_wake = wake_figures(model_release)
    whole = read_table(os.path.join(folder, "wake.dat"), 8)
    bypass_whole = bypass_release(whole[:, 0], whole[:, 7], vdd, RELEASE_NS * 1e-9)
    reference = {"usb": settled_figures(release)}
    spice("reference.sp", folder, {"sb": -1})
    reference["lsb"] = reference_figures(os.path.join(folder, "reference.dat"))

    # committed parameters
    # A committed file that can't be read fails the bench, but only after the fresh fit is
    # in place, so that make model-params can still replace it.
    committed_file = os.path.join(ROOT, "model", "params", f"{corner}.txt")
    try:
        difference, worst_name = params_difference(read_parameters(committed_file), p)
        unreadable = None
    except BenchError as error:
        difference, unreadable = None, str(error)

    # figures
    for side in ("usb", "lsb"):
        for name in ("zt_i_db", "zt_q_db", "q_lead_deg"):
            print(f"model_{side}_{name} = {model[side][name]:.4f}")
            print(f"ref_{side}_{name} = {reference[side][name]:.4f}")
    printed = {"conv_i": p["conv_i"], "conv_q": p["conv_q"], "k_ohm": extra["k_ohm"],
               "fp_mhz": p["fp"] / 1e6,
               "fn_usb_mhz": extra["fn_usb_mhz"], "q_usb": extra["q_usb"],
               "fn_lsb_mhz": extra["fn_lsb_mhz"], "q_lsb": extra["q_lsb"],
               "fit_err_db": extra["fit_err_db"], "vcm_v": p["vcm"], "vpd_v": p["vpd"],
               "wake_hold_ns": p["wake_hold"] * 1e9, "wake_tau_ns": p["wake_tau"] * 1e9,
               "wake_cm_block_ns": extra["wake_cm_ns"], "ipd_ua": p["ipd"] * 1e6,
               "iact_ma": p["iact"] * 1e3, "itest_ma": p["itest"] * 1e3, "it_ua": p["it"] * 1e6,
               "zt_test_i_ohm": p["zt_test_i"], "zt_test_q_ohm": p["zt_test_q"],
               "edge_lo_mv": p["edge_lo"] * 1e3, "edge_hi_mv": p["edge_hi"] * 1e3,
               "test_tau_ns": p["test_tau"] * 1e9, "cmp_delay_ns": p["cmp_delay"] * 1e9,
               "bypass_block_ns": p["bypass_time"] * 1e9, "bypass_open_ns": extra["bypass_open_ns"],
               "bypass_whole_ns": bypass_whole * 1e9,
               "swing_hi_v": p["swing_hi"], "swing_lo_v": p["swing_lo"], "knee": p["knee"]}
    for name, value in printed.items():
        print(f"{name} = {value:.6g}")
    for n, level in enumerate(SWING_LEVELS):
        print(f"swing_{level * 1e6:.0f}ua_db = {extra['swing_db'][n]:.4f}")
        print(f"model_swing_{level * 1e6:.0f}ua_db = {model_swing[n] - model_swing[0]:.4f}")
    swing_err = max(abs((model_swing[n] - model_swing[0]) - extra["swing_db"][n])
                    for n in range(len(SWING_LEVELS)))
    for name in ("wake_tone_ns", "wake_tone_i_ns", "wake_tone_q_ns", "wake_cm_ns"):
        print(f"ref_{name} = {wake[name]:.4f}")
        print(f"model_{name} = {model_wake[name]:.4f}")
    ok = sideband_ok(model["usb"]["q_lead_deg"], model["lsb"]["q_lead_deg"]) * \
        sideband_ok(reference["usb"]["q_lead_deg"], reference["lsb"]["q_lead_deg"])
    print(f"sideband_ok = {ok}")
    print(f"zt_err_db = {zt_error(model, reference):.4f}")
    print(f"wake_turn_deg = {turn:.4f}")
    print(f"wake_err_ns = {abs(model_wake['wake_tone_ns'] - wake['wake_tone_ns']):.4f}")
    print(f"swing_err_db = {swing_err:.4f}")
    if difference is not None:
        print(f"params_diff_pct = {difference:.6g}")
        if difference >= 0.01:
            print(f"model bench: largest difference from {committed_file} in {worst_name}", file=sys.stderr)
    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    print(f"cpu_s = {sum(item.ru_utime + item.ru_stime for item in usage):.1f}")

    # Only a complete run leaves the file that make model-params copies.
    os.replace(fit_file, params_file)
    if unreadable:
        raise BenchError(f"committed parameters: {unreadable}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
