"""The model in Icarus from 1 to 100 MHz on both sidebands, against the on-state AC response.

Usage: python3 benches/model/sweep.py RUNS PNG
RUNS holds one model bench run folder a corner (RUNS/tt, RUNS/slow, RUNS/fast), each with its
cowbiq_params.txt and the baseband AC that the parameters were fitted to (ac_usb.dat, ac_lsb.dat).
"""
import os
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import model_bench as mb  # noqa: E402

ROOT = mb.ROOT
TONES_MHZ = [1, 1.5, 2, 3, 5, 7, 10, 14, 18, 25, 35, 50, 70, 100]
CORNERS = [("tt", "C0"), ("slow", "C1"), ("fast", "C2")]


def model_curve(vvp, params, sideband):
    zt = []
    for mhz in TONES_MHZ:
        result = subprocess.run(["vvp", "-N", vvp, f"+cowbiq_params={params}",
                                 f"+sideband={sideband}", f"+tone_hz={mhz * 1e6:g}", "+irf=10e-6"],
                                capture_output=True, text=True)
        if result.returncode != 0:
            raise mb.BenchError(f"tone_tb at {mhz} MHz exited {result.returncode}")
        zt.append(mb.read_figures(result.stdout, ["zt_i_db"])["zt_i_db"])
    return np.array(zt)


def ac_curve(folder, name, conv):
    data = mb.read_table(os.path.join(folder, name), 5)
    return data[:, 0], 20 * np.log10(conv * np.abs(data[:, 1] + 1j * data[:, 2]))


def read_conv(params):
    conv = mb.read_parameters(params).get("conv_i")
    if conv is None:
        raise mb.BenchError(f"{params}: no conv_i")
    return conv


def main():
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    runs, png = sys.argv[1], sys.argv[2]
    os.makedirs("build/model", exist_ok=True)
    vvp = os.path.abspath("build/model/tone.vvp")
    subprocess.run(["iverilog", "-g2012", "-o", vvp, os.path.join(ROOT, "model", "cowbiq.sv"),
                    os.path.join(ROOT, "model", "tone_tb.sv")], check=True)

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(6, 3.6))
    tones = np.array(TONES_MHZ) * 1e6
    for corner, colour in CORNERS:
        folder = os.path.join(runs, corner)
        params = os.path.join(folder, "cowbiq_params.txt")
        conv = read_conv(params)
        for side, sideband, style in (("usb", 1, "-"), ("lsb", -1, "--")):
            freq, zt_ac = ac_curve(folder, f"ac_{side}.dat", conv)
            zt_model = model_curve(vvp, params, sideband)
            error = zt_model - np.interp(tones, freq, zt_ac)
            band = tones <= 30e6
            print(f"{corner} {side}: model minus AC {np.abs(error[band]).max():.3f} dB worst "
                  f"to 30 MHz, {np.abs(error).max():.3f} dB to 100 MHz")
            ax.semilogx(freq, zt_ac, style, color=colour, lw=1,
                        label=f"{corner} AC" if side == "usb" else None)
            ax.semilogx(tones, zt_model, "o", color=colour, ms=3, mfc="none" if side == "lsb" else colour,
                        label=f"{corner} model" if side == "usb" else None)
    ax.set_xlim(1e6, 1e8)
    ax.set_ylim(40, 70)
    ax.set_xlabel("baseband frequency (Hz)")
    ax.set_ylabel("I transimpedance (dB ohm)")
    ax.set_title("above the LO solid and filled, below dashed and open", fontsize=9)
    ax.grid(True, which="both", lw=0.3)
    ax.legend(fontsize=7, ncol=2, loc="lower left")
    fig.tight_layout()
    fig.savefig(png, dpi=90)


if __name__ == "__main__":
    try:
        main()
    except mb.BenchError as error:
        sys.exit(f"sweep: {error}")
