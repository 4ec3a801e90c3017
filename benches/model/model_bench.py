"""Parameters of the real-number model from block runs, and the model against transistors."""
import math
import os
import re
import subprocess
import sys

import numpy as np

DECKS = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(DECKS))

TONE_HZ = 10e6
IRF = 10e-6
WINDOW = (40e-9, 140e-9)        # one tone period after the start-up transient
FIT_BAND = (0.3e6, 60e6)
ERROR_BAND = (1e6, 30e6)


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
    p = {}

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
    p["conv"] = (abs(path_i) + abs(path_q)) / 2 / IRF
    pick = (t >= WINDOW[0]) & (t <= WINDOW[1])
    ilo = -np.trapezoid(mixer[pick, 5], t[pick]) / (t[pick][-1] - t[pick][0])
    p["iact"] = ibb + ilo
    extra["ilo_ma"] = ilo * 1e3

    release = read_table(os.path.join(folder, "release.dat"), 6)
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
    extra["wake_cm_ns"] = wake_cm * 1e9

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


def write_parameters(path, p, corner):
    names = ["vcm", "vpd", "conv", "k_re", "k_im", "p1_re", "p1_im", "p2_re", "p2_im", "fp",
             "wake_hold", "wake_tau", "ipd", "iact", "itest", "it", "zt_test_i", "zt_test_q",
             "test_tau", "edge_lo", "edge_hi", "cmp_delay"]
    with open(path, "w") as handle:
        handle.write(f"# cowbiq model parameters at {corner}, generated by the model bench "
                     "(benches/model/model_bench.py)\n# from its block runs; make model-params "
                     "copies them to model/params. Do not edit.\n")
        for name in names:
            handle.write(f"{name} {p[name]:.9g}\n")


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


def model_tone(folder, params_file, sideband):
    vvp = os.path.join(folder, "tone.vvp")
    text = run(["vvp", "-N", vvp, f"+cowbiq_params={params_file}", f"+sideband={sideband}",
                f"+tone_hz={TONE_HZ:g}", f"+irf={IRF:g}"], folder, f"tone_{sideband:+d}.log")
    return read_figures(text, ["zt_i_db", "zt_q_db", "q_lead_deg"])


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder or "SIGNOFF_HEADER" not in os.environ or "SIGNOFF_NETLIST" not in os.environ:
        raise BenchError("run by signoff: SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST unset")
    vdd = float(os.environ["SIGNOFF_VDD"])
    corner = os.environ.get("SIGNOFF_CORNER", "?")

    # blocks
    spice("baseband.sp", folder)
    op = read_table(os.path.join(folder, "op.dat"), 6)[0]
    spice("mixer.sp", folder, {"vcm_op": f"{op[1]:.6f}", "vgb_op": f"{op[4]:.6f}"})
    spice("release.sp", folder)
    spice("testmode.sp", folder)
    spice("pd.sp", folder)
    p, extra = block_parameters(folder, vdd)
    params_file = os.path.join(folder, "cowbiq_params.txt")
    write_parameters(params_file, p, corner)

    # model
    run(["iverilog", "-g2012", "-o", "tone.vvp", os.path.join(ROOT, "model", "cowbiq.sv"),
         os.path.join(ROOT, "model", "tone_tb.sv")], folder, "iverilog.log")
    model = {"usb": model_tone(folder, params_file, 1), "lsb": model_tone(folder, params_file, -1)}

    # transistors
    reference = {}
    for side, sb in (("usb", 1), ("lsb", -1)):
        spice("reference.sp", folder, {"sb": sb})
        os.replace(os.path.join(folder, "reference.dat"), os.path.join(folder, f"reference_{side}.dat"))
        os.replace(os.path.join(folder, "reference.log"), os.path.join(folder, f"reference_{side}.log"))
        reference[side] = reference_figures(os.path.join(folder, f"reference_{side}.dat"))

    # figures
    for side in ("usb", "lsb"):
        for name in ("zt_i_db", "zt_q_db", "q_lead_deg"):
            print(f"model_{side}_{name} = {model[side][name]:.4f}")
            print(f"ref_{side}_{name} = {reference[side][name]:.4f}")
    printed = {"conv": p["conv"], "k_ohm": extra["k_ohm"], "fp_mhz": p["fp"] / 1e6,
               "fn_usb_mhz": extra["fn_usb_mhz"], "q_usb": extra["q_usb"],
               "fn_lsb_mhz": extra["fn_lsb_mhz"], "q_lsb": extra["q_lsb"],
               "fit_err_db": extra["fit_err_db"], "vcm_v": p["vcm"], "vpd_v": p["vpd"],
               "wake_hold_ns": p["wake_hold"] * 1e9, "wake_tau_ns": p["wake_tau"] * 1e9,
               "wake_cm_block_ns": extra["wake_cm_ns"], "ipd_ua": p["ipd"] * 1e6,
               "iact_ma": p["iact"] * 1e3, "itest_ma": p["itest"] * 1e3, "it_ua": p["it"] * 1e6,
               "zt_test_i_ohm": p["zt_test_i"], "zt_test_q_ohm": p["zt_test_q"],
               "edge_lo_mv": p["edge_lo"] * 1e3, "edge_hi_mv": p["edge_hi"] * 1e3,
               "test_tau_ns": p["test_tau"] * 1e9, "cmp_delay_ns": p["cmp_delay"] * 1e9}
    for name, value in printed.items():
        print(f"{name} = {value:.6g}")
    ok = sideband_ok(model["usb"]["q_lead_deg"], model["lsb"]["q_lead_deg"]) * \
        sideband_ok(reference["usb"]["q_lead_deg"], reference["lsb"]["q_lead_deg"])
    print(f"sideband_ok = {ok}")
    print(f"zt_err_db = {zt_error(model, reference):.4f}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
