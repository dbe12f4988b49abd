#!/usr/bin/env python3
"""Phase margin of the TIA loop: the smallest 180 - |phase(T)| over every
unity crossing of |T|, falling or rising, with the phase unwrapped from the
sweep's lowest frequency, where T must be a negative-feedback loop gain
(|T| > 1 and a phase within 90 deg of 0).

Usage: loop_pm.py FILE, FILE written by ngspice `wrdata FILE t` of the
complex loop gain (frequency, Re T, Im T); a relative FILE is read from
$SIGNOFF_DIR when that is set.
"""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from eye import resolve  # noqa: E402
from model_fit import ModelFitError, read_columns  # noqa: E402


class LoopInputError(Exception):
    """The loop gain cannot be measured."""


def load(path):
    """Frequency and complex T of a wrdata file."""
    f, re_t, im_t = read_columns(path, 3).T
    if f[0] <= 0 or np.any(np.diff(f) <= 0):
        raise LoopInputError(f"{path}: frequency not positive and strictly increasing")
    return f, re_t + 1j * im_t


def crossings(f, t):
    """(frequency, margin in deg) at each unity crossing of |T|, in order."""
    mag_db = 20 * np.log10(np.abs(t))
    phase = np.degrees(np.unwrap(np.angle(t)))
    if mag_db[0] <= 0:
        raise LoopInputError(f"|T| is {mag_db[0]:.2f} dB at {f[0]:.4g} Hz: no loop gain to cross unity")
    if abs(phase[0]) >= 90:
        raise LoopInputError(f"phase(T) is {phase[0]:.1f} deg at {f[0]:.4g} Hz: "
                             "not a negative-feedback loop gain")
    if mag_db[-1] >= 0:
        raise LoopInputError(f"|T| is still {mag_db[-1]:.2f} dB at {f[-1]:.4g} Hz, the sweep's end")

    # linear in log f between the sweep's points
    x = np.log10(f)
    above = mag_db >= 0
    found = []
    for i in np.flatnonzero(above[:-1] != above[1:]):
        frac = mag_db[i] / (mag_db[i] - mag_db[i + 1])
        fx = 10 ** (x[i] + frac * (x[i + 1] - x[i]))
        px = phase[i] + frac * (phase[i + 1] - phase[i])
        found.append((fx, 180 - abs(px)))
    return found


def measure(f, t):
    """(pm_deg, fu_hz, count): the worst margin, its crossing, the crossings."""
    found = crossings(f, t)
    fu, pm = min(found, key=lambda c: c[1])
    return pm, fu, len(found)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    try:
        if len(argv) != 1 or argv[0].startswith("-"):
            raise ValueError("usage: loop_pm.py FILE")
        pm, fu, count = measure(*load(resolve(argv[0])))
    except (ValueError, LoopInputError, ModelFitError) as e:
        sys.exit(f"loop_pm.py: error: {e}")
    print(f"pm_deg = {pm:.3f}")
    print(f"fu_ghz = {fu / 1e9:.4f}")
    print(f"unity_crossings = {count}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
