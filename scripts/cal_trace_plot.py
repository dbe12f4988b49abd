#!/usr/bin/env python3
"""Calibration trace of the cal bench (the architecture, Measurements: cal).

Reads the data file that benches/cal.sp writes with wrdata (cal.dat in the
run's folder: one time column, then OUTP-OUTN in V, the code at the level
shifters' inputs as a number 0..63, and DONE at VDDL = 1) and draws
OUTP-OUTN and the code against time after T0, with RST_N's release and
DONE's rise marked.

Usage: cal_trace_plot.py DATFILE PNG --run "WHAT RAN"
  --run names the run that made the data and whether its cells came from
  the schematic or an extracted layout; it is printed on the plot.
  --t0 (default 5e-6 s), --release (default 20e-9 s after T0) and --light
  (default 460e-9 s after T0) are the deck's T0, RST_N's release and the
  step to 25 uA of photocurrent.
"""
import argparse
import sys
import textwrap
from pathlib import Path

import numpy as np
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from PIL import Image  # noqa: E402  (Pillow, a dependency of matplotlib)

COLUMNS = ("time", "vd", "code", "dne")
MIN_ROWS = 100


class CalTraceError(Exception):
    """The data file is missing, garbled or not a cal trace."""


def load(path):
    """Columns of a cal.dat as float arrays, keyed by COLUMNS.

    Raises CalTraceError unless the file holds the header line of wrdata
    (time vd code dne), at least MIN_ROWS rows of four finite numbers, a
    strictly increasing time, whole codes within 0..63 and DONE within
    -0.1..1.1 of VDDL."""
    path = Path(path)
    if not path.is_file():
        raise CalTraceError(f"no data file {path}")
    lines = path.read_text().splitlines()
    if not lines:
        raise CalTraceError(f"{path} is empty")
    header = tuple(lines[0].split())
    if header != COLUMNS:
        raise CalTraceError(f"{path}: header {' '.join(header)!r}, expected {' '.join(COLUMNS)!r}")
    rows = []
    for n, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(COLUMNS):
            raise CalTraceError(f"{path}:{n}: {len(fields)} fields, expected {len(COLUMNS)}")
        try:
            rows.append([float(f) for f in fields])
        except ValueError:
            raise CalTraceError(f"{path}:{n}: not a number in {line.strip()!r}") from None
    if len(rows) < MIN_ROWS:
        raise CalTraceError(f"{path}: {len(rows)} rows, at least {MIN_ROWS} expected")
    a = np.array(rows)
    if not np.all(np.isfinite(a)):
        raise CalTraceError(f"{path}: a value that is not finite")
    data = {name: a[:, k] for k, name in enumerate(COLUMNS)}
    if np.any(np.diff(data["time"]) <= 0):
        raise CalTraceError(f"{path}: time does not increase")
    code = data["code"]
    if np.any(code != np.round(code)) or code.min() < 0 or code.max() > 63:
        raise CalTraceError(f"{path}: a code that is not a whole number within 0..63")
    if data["dne"].min() < -0.1 or data["dne"].max() > 1.1:
        raise CalTraceError(f"{path}: DONE outside 0..1 of VDDL")
    return data


def done_time(data):
    """Time of DONE's first rise through half of VDDL (linear between the
    samples); CalTraceError if it never rises from low."""
    t, d = data["time"], data["dne"]
    up = np.nonzero((d[:-1] < 0.5) & (d[1:] >= 0.5))[0]
    if len(up) == 0:
        raise CalTraceError("DONE never rises through VDDL/2")
    i = up[0]
    return t[i] + (0.5 - d[i]) * (t[i + 1] - t[i]) / (d[i + 1] - d[i])


def plot(data, png, run, t0=5e-6, release=20e-9, light=460e-9):
    """Two panels against time after T0 in ns: OUTP-OUTN (mV) and the code."""
    tdone = done_time(data)
    t = (data["time"] - t0) * 1e9
    fig, (ax1, ax2) = plt.subplots(2, 1, sharex=True, figsize=(8, 5.5), dpi=100,
                                   gridspec_kw=dict(height_ratios=[3, 2]))
    ax1.plot(t, data["vd"] * 1e3, color="tab:blue", lw=0.8)
    ax1.axhline(0, color="black", lw=0.6, ls="--")
    ax1.set_ylabel("V(OUTP) - V(OUTN) (mV)")
    ax2.step(t, data["code"], where="post", color="tab:green", lw=1.0)
    ax2.set_ylabel("code D5..D0")
    ax2.set_ylim(-2, 66)
    ax2.set_yticks([0, 16, 32, 48, 63])
    ax2.set_xlabel("time after T0 (ns)")
    for ax in (ax1, ax2):
        ax.axvline(release * 1e9, color="gray", lw=0.8, ls=":")
        ax.axvline((tdone - t0) * 1e9, color="tab:red", lw=0.8, ls=":")
        ax.axvline(light * 1e9, color="tab:orange", lw=0.8, ls=":")
        ax.grid(alpha=0.3)
    ax2.text(release * 1e9, 60, " RST_N released", fontsize=8, va="top", color="gray")
    ax2.text((tdone - t0) * 1e9, 60, "DONE ", fontsize=8, va="top", color="tab:red",
             ha="right")
    ax2.text(light * 1e9, 60, " 25 uA", fontsize=8, va="top", color="tab:orange")
    ax1.set_title(textwrap.fill(f"Offset calibration: {run}", 110), fontsize=9)
    fig.tight_layout()
    Path(png).parent.mkdir(parents=True, exist_ok=True)
    # A 64-colour palette keeps the committed plot small.
    fig.canvas.draw()
    rgb = Image.fromarray(np.asarray(fig.canvas.buffer_rgba())[..., :3])
    rgb.quantize(colors=64).save(png, optimize=True)
    plt.close(fig)


def main(argv=None):
    p = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    p.add_argument("datfile")
    p.add_argument("png")
    p.add_argument("--run", required=True,
                   help="the run that made the data, and schematic or extracted")
    p.add_argument("--t0", type=float, default=5e-6)
    p.add_argument("--release", type=float, default=20e-9)
    p.add_argument("--light", type=float, default=460e-9)
    a = p.parse_args(argv)
    try:
        plot(load(a.datfile), a.png, a.run, a.t0, a.release, a.light)
    except CalTraceError as e:
        sys.exit(f"cal_trace_plot.py: error: {e}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
