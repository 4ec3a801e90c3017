"""Datasheet plots from the run folders of a sign-off run (default build/signoff/cowbiq/spec).

Usage: python3 doc/plots.py [RUNS] [OUT]   writes OUT/bb_response.png, wake_up.png, noise.png
"""
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

CORNERS = [("tt", "tt, 1.2 V, 27 C", "C0"), ("slow", "slow, 1.08 V, -40 C", "C1"),
           ("fast", "fast, 1.32 V, 85 C", "C2")]


def table(path):
    if not os.path.exists(path):
        sys.exit(f"plots: missing {path}; run make test or signoff run first")
    return np.loadtxt(path, skiprows=1)


def bb_response(runs, out):
    fig, ax = plt.subplots(figsize=(6, 3.6))
    for corner, label, colour in CORNERS:
        for side, style in (("usb", "-"), ("lsb", "--")):
            data = table(os.path.join(runs, "bb", corner, f"bb_{side}.dat"))
            f, h = data[:, 0], data[:, 1]
            ref = np.interp(1e6, f, h)
            ax.semilogx(f, 20 * np.log10(h / ref), style, color=colour,
                        label=f"{label}" if side == "usb" else None, lw=1.2)
    ax.plot([1e5, 18e6], [1.5, 1.5], "k:", lw=1)
    ax.plot([1e5, 18e6], [-3, -3], "k:", lw=1)
    ax.plot([80e6], [-16], "kv")
    ax.set_xlim(1e5, 1e8)
    ax.set_ylim(-30, 4)
    ax.set_xlabel("baseband frequency (Hz)")
    ax.set_ylabel("gain re 1 MHz (dB)")
    ax.set_title("I channel, tone above the LO (solid) and below (dashed)", fontsize=9)
    ax.grid(True, which="both", lw=0.3)
    ax.legend(fontsize=8, loc="lower left")
    fig.tight_layout()
    fig.savefig(os.path.join(out, "bb_response.png"), dpi=90)


def wake_up(runs, out):
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.6), sharex=True)
    for corner, label, colour in CORNERS:
        data = table(os.path.join(runs, "rx", corner, "rx.dat"))
        t = data[:, 0] * 1e9 - 50
        top.plot(t, (data[:, 1] + data[:, 2]) / 2, color=colour, label=label, lw=1)
        bottom.plot(t, (data[:, 1] - data[:, 2]) * 1e3, color=colour, lw=0.8)
    top.set_ylabel("I output CM (V)")
    bottom.set_ylabel("I differential (mV)")
    bottom.set_xlabel("time after PD falls (ns)")
    bottom.set_xlim(-50, 600)
    top.axvline(0, color="k", lw=0.5)
    bottom.axvline(0, color="k", lw=0.5)
    top.legend(fontsize=8, loc="lower right")
    top.grid(True, lw=0.3)
    bottom.grid(True, lw=0.3)
    fig.tight_layout()
    fig.savefig(os.path.join(out, "wake_up.png"), dpi=90)


def noise(runs, out):
    fig, ax = plt.subplots(figsize=(6, 3.2))
    for temp, colour in (("27", "C0"), ("85", "C3")):
        data = table(os.path.join(runs, "noise", f"tt_temp_{temp}", "noise.dat"))
        ax.loglog(data[:, 0], data[:, 1] * 1e12, color=colour, label=f"tt, {temp} C")
    ax.axhline(10, color="k", ls=":", lw=1)
    ax.set_yticks([2, 3, 4, 6, 10], ["2", "3", "4", "6", "10"])
    ax.minorticks_off()
    ax.set_xlabel("baseband frequency (Hz)")
    ax.set_ylabel("input noise (pA/rtHz)")
    ax.set_title("differential input-referred current noise, estimate from .noise", fontsize=9)
    ax.grid(True, which="both", lw=0.3)
    ax.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(os.path.join(out, "noise.png"), dpi=90)


def main():
    runs = sys.argv[1] if len(sys.argv) > 1 else "build/signoff/cowbiq/spec"
    out = sys.argv[2] if len(sys.argv) > 2 else "doc"
    bb_response(runs, out)
    wake_up(runs, out)
    noise(runs, out)


if __name__ == "__main__":
    main()
