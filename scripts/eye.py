#!/usr/bin/env python3
"""Eye opening of the PRBS7 eye benches (the architecture, Measurements: eye).

Over the measured period of the stimulus (bits 127..253 of the 254; the
first period is the warm-up), at the sampling instant that maximises it:
    eye_mv     = 2 x min(lowest "1", -highest "0") of V(OUTP)-V(OUTN), in mV
    bit_errors = bits on the wrong side of 0 there (a "1" must be positive:
                 light makes OUTP-OUTN positive; the polarity is never flipped)
The sampling instant is a latency from each bit's start, searched from 0 to
the record's tail (3 UI at 10 Gb/s, 8 UI at 25 Gb/s) in 1 ps steps, the
waveform interpolated linearly; eye_phase_ps is the best one (the first, if
several tie). A closed eye gives a negative eye_mv.

The bit sequence and its timing come from prbs7.py (one source of truth),
for the rate given by --rate (10 by default, the specification's eye).

Usage: eye.py [--rate {10,25}] FILE, FILE written by ngspice `wrdata FILE
v(outp)-v(outn)`: two columns, time in s and OUTP-OUTN in V. A relative FILE
is read from $SIGNOFF_DIR when that is set. A missing, empty, garbled or
non-monotonic input exits non-zero with a message and no figure, and so does
a waveform that does not end where the rate's record ends (too short, or a
record of the other rate).
"""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import prbs7  # noqa: E402

STEP = 1e-12                    # latency search step


class EyeInputError(Exception):
    """The waveform file cannot be measured."""


def resolve(name):
    """A relative FILE is read from $SIGNOFF_DIR when that is set."""
    p = Path(name)
    run_dir = os.environ.get("SIGNOFF_DIR")
    return Path(run_dir) / p if run_dir and not p.is_absolute() else p


def load(path):
    """Time and OUTP-OUTN columns of a wrdata file, checked."""
    path = Path(path)
    if not path.is_file():
        raise EyeInputError(f"{path}: no such file")
    rows = []
    for n, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        cols = line.split()
        if not cols:
            continue
        try:
            if len(cols) != 2:
                raise ValueError
            rows.append((float(cols[0]), float(cols[1])))
        except ValueError:
            raise EyeInputError(f"{path}:{n}: not two numbers: {line.strip()[:60]!r}")
    if not rows:
        raise EyeInputError(f"{path}: empty")
    t, v = np.array(rows).T
    if not np.all(np.isfinite(t)) or not np.all(np.isfinite(v)):
        raise EyeInputError(f"{path}: non-finite value")
    if len(t) < 2:
        raise EyeInputError(f"{path}: too short, one row")
    if np.any(np.diff(t) <= 0):
        raise EyeInputError(f"{path}: time not strictly increasing")
    return t, v


def measure(t, v, rate=10):
    """Best eye over the measured period of a rate's record:
    (eye_mv, bit_errors, phase_ps)."""
    rec = prbs7.record(rate)
    bits = prbs7.prbs7(prbs7.N_BITS)
    starts = prbs7.bit_starts(prbs7.N_BITS, rec.ui)
    first = prbs7.FIRST_BIT
    max_latency = rec.tail_ui * rec.ui
    need_from, need_to = starts[first], prbs7.t_stop(rate)

    # a record of the other rate ends far from this one's end
    if t[0] > need_from or not need_to - 0.5e-12 <= t[-1] <= need_to + rec.ui:
        raise EyeInputError(f"waveform covers {t[0]:.4g}..{t[-1]:.4g} s; the "
                            f"{rate} Gb/s record needs {need_from:.4g}..{need_to:.4g} s")
    lat = np.arange(round(max_latency / STEP) + 1) * STEP
    s = np.interp(starts[first:, None] + lat[None, :], t, v)
    one = bits[first:] == 1
    eye = 2 * np.minimum(s[one].min(axis=0), -s[~one].max(axis=0))
    best = int(np.argmax(eye))
    errors = int(np.sum(s[one, best] <= 0) + np.sum(s[~one, best] >= 0))
    return eye[best] * 1e3, errors, round(lat[best] * 1e12, 6)


def parse_args(argv):
    """(rate, file) from [--rate {10,25}] FILE."""
    rate = 10
    if len(argv) == 3 and argv[0] == "--rate":
        prbs7.record(argv[1])
        rate, argv = int(argv[1]), argv[2:]
    if len(argv) != 1 or argv[0].startswith("-"):
        raise ValueError("usage: eye.py [--rate {10,25}] FILE")
    return rate, argv[0]


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    try:
        rate, name = parse_args(argv)
        eye_mv, errors, phase_ps = measure(*load(resolve(name)), rate=rate)
    except (ValueError, EyeInputError) as e:
        sys.exit(f"eye.py: error: {e}")
    print(f"eye_mv = {eye_mv:.3f}")
    print(f"bit_errors = {errors}")
    print(f"eye_phase_ps = {phase_ps:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
