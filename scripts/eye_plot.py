#!/usr/bin/env python3
"""Eye diagram of the PRBS7 eye benches (the architecture, Measurements: eye).

Folds V(OUTP)-V(OUTN) over the measured period (bits 127..253) at the best
sampling phase found by eye.py: each trace spans 2 UI centred on its bit's
sampling instant. Draws the threshold at 0 and marks the eye opening there.

Usage: eye_plot.py [--rate {10,25}] DATFILE PNG (as for eye.py).
"""
import sys
from pathlib import Path

import numpy as np
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from PIL import Image  # noqa: E402  (Pillow, a dependency of matplotlib)

sys.path.insert(0, str(Path(__file__).resolve().parent))
import eye  # noqa: E402
import prbs7  # noqa: E402


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) < 2:
        sys.exit("usage: eye_plot.py [--rate {10,25}] DATFILE PNG")
    png = argv[-1]
    try:
        rate, name = eye.parse_args(argv[:-1])
        t, v = eye.load(eye.resolve(name))
        eye_mv, errors, phase_ps = eye.measure(t, v, rate)
    except (ValueError, eye.EyeInputError) as e:
        sys.exit(f"eye_plot.py: error: {e}")
    ui = prbs7.record(rate).ui
    first = prbs7.FIRST_BIT
    bits = prbs7.prbs7(prbs7.N_BITS)[first:]
    instants = prbs7.bit_starts(prbs7.N_BITS, ui)[first:] + phase_ps * 1e-12
    n = round(ui / eye.STEP)
    x = np.arange(-n, n + 1) * eye.STEP                # 2 UI, 1 ps steps
    traces = np.interp(instants[:, None] + x[None, :], t, v) * 1e3
    at = traces[:, n]
    low1, high0 = at[bits == 1].min(), at[bits == 0].max()
    traces = traces[instants + x[-1] <= t[-1]]          # drop clamped tails

    fig, ax = plt.subplots(figsize=(8, 5), dpi=100)
    ax.plot(x * 1e12, traces.T, color="tab:blue", lw=0.6, alpha=0.25)
    ax.axhline(0, color="black", lw=0.8, ls="--", label="threshold 0 mV")
    ax.axvline(0, color="gray", lw=0.8, ls=":")
    ax.annotate("", xy=(0, low1), xytext=(0, high0),
                arrowprops=dict(arrowstyle="<->", color="tab:red", lw=1.5))
    ax.text(-3, (low1 + high0) / 2,
            f"eye {eye_mv:.1f} mV\n{errors} bit errors\nphase {phase_ps:.0f} ps",
            color="tab:red", va="center", ha="right",
            bbox=dict(facecolor="white", alpha=0.85, edgecolor="none"))
    ax.set_xlabel("time from the sampling instant (ps); phase = latency after the bit start")
    ax.set_ylabel("V(OUTP) - V(OUTN) (mV)")
    ax.set_title(f"PRBS7 eye, {rate} Gb/s, bits {first}-{prbs7.N_BITS - 1}")
    ax.set_xlim(x[0] * 1e12, x[-1] * 1e12)
    ax.grid(alpha=0.3)
    ax.legend(loc="upper right")
    fig.tight_layout()
    Path(png).parent.mkdir(parents=True, exist_ok=True)
    # A 64-colour palette keeps the committed plot small (about a quarter
    # of the full-colour file).
    fig.canvas.draw()
    rgb = Image.fromarray(np.asarray(fig.canvas.buffer_rgba())[..., :3])
    rgb.quantize(colors=64).save(png, optimize=True)
    plt.close(fig)
    return 0


if __name__ == "__main__":
    sys.exit(main())
