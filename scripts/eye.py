#!/usr/bin/env python3
"""Eye opening of the PRBS7 eye bench (the architecture, Measurements: eye).

Over the last 2 periods of the stimulus (bits 127..380 of the 381), at the
sampling instant that maximises it:
    eye_mv     = 2 x min(lowest "1", -highest "0") of V(OUTP)-V(OUTN), in mV
    bit_errors = bits on the wrong side of 0 there (a "1" must be positive:
                 light makes OUTP-OUTN positive; the polarity is never flipped)
The sampling instant is a latency from each bit's start, searched from 0 to
3 UI in 1 ps steps, the waveform interpolated linearly; eye_phase_ps is the
best one (the first, if several tie). A closed eye gives a negative eye_mv.

The bit sequence and its timing come from prbs7.py (one source of truth).

Usage: eye.py FILE, FILE written by ngspice `wrdata FILE v(outp)-v(outn)`:
two columns, time in s and OUTP-OUTN in V. A relative FILE is read from
$SIGNOFF_DIR when that is set. A missing, empty, garbled, too short or
non-monotonic input exits non-zero with a message and no figure.
"""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import prbs7  # noqa: E402

FIRST_BIT = 127                 # last 2 of the 3 periods
STEP = 1e-12                    # latency search step
MAX_LATENCY = prbs7.TAIL_UI * prbs7.UI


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


def measure(t, v, bits=None, starts=None, first=FIRST_BIT):
    """Best eye over bits[first:]: (eye_mv, bit_errors, phase_ps)."""
    bits = prbs7.prbs7(prbs7.N_BITS) if bits is None else np.asarray(bits)
    starts = prbs7.bit_starts(len(bits)) if starts is None else np.asarray(starts)
    need_from, need_to = starts[first], starts[-1] + MAX_LATENCY
    if t[0] > need_from or t[-1] < need_to - 0.5e-12:
        raise EyeInputError(f"waveform covers {t[0]:.4g}..{t[-1]:.4g} s, "
                            f"needs {need_from:.4g}..{need_to:.4g} s")
    lat = np.arange(round(MAX_LATENCY / STEP) + 1) * STEP
    s = np.interp(starts[first:, None] + lat[None, :], t, v)
    one = bits[first:] == 1
    if one.all() or not one.any():
        raise EyeInputError('window needs both "1" and "0" bits')
    eye = 2 * np.minimum(s[one].min(axis=0), -s[~one].max(axis=0))
    best = int(np.argmax(eye))
    errors = int(np.sum(s[one, best] <= 0) + np.sum(s[~one, best] >= 0))
    return eye[best] * 1e3, errors, round(lat[best] * 1e12, 6)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        sys.exit("usage: eye.py FILE")
    try:
        eye_mv, errors, phase_ps = measure(*load(resolve(argv[0])))
    except EyeInputError as e:
        sys.exit(f"eye.py: error: {e}")
    print(f"eye_mv = {eye_mv:.3f}")
    print(f"bit_errors = {errors}")
    print(f"eye_phase_ps = {phase_ps:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
