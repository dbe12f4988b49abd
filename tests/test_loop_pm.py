import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import loop_pm

ROOT = Path(__file__).resolve().parents[1]
X = 7 + np.arange(401) / 100            # log10 f, 100 a decade, 10 MHz-100 GHz


def shaped(mag_knots, phase_knots):
    """T piecewise linear in log f, in dB and in degrees, knots on the sweep's
    points, so that interpolating between points is exact."""
    mag_db = np.interp(X, *zip(*mag_knots))
    phase = np.interp(X, *zip(*phase_knots))
    return 10 ** X, 10 ** (mag_db / 20) * np.exp(1j * np.radians(phase))


# |T| falls through 0 dB at 10^9.4 Hz, rises through it at 10^9.8667 Hz
# (the line's resonance) and falls a last time at 10^9.95 Hz
MAG = [(7, 20), (9.0, 8), (9.6, -4), (9.8, -4), (9.9, 2), (10.1, -6), (11, -40)]


def two_resonant(first, last):
    """The three crossings above, with phase -first at the first one and
    -last at the last; -100 deg at 9.9."""
    return shaped(MAG, [(7, -10), (9.4, -first), (9.9, -100), (9.95, -last), (11, -200)])


def save(path, f, t):
    """As ngspice's wrdata writes a complex vector: ' f  re  im ' a line."""
    np.savetxt(path, np.column_stack([f, t.real, t.imag]), fmt=" %.10e")
    return path


def run_cli(*args):
    return subprocess.run([sys.executable, str(ROOT / "scripts" / "loop_pm.py"), *map(str, args)],
                          capture_output=True, text=True)


def parse(stdout):
    m = dict(re.findall(r"^(\w+) = (\S+)$", stdout, re.M))
    return float(m["pm_deg"]), float(m["fu_ghz"]), int(m["unity_crossings"])


def test_one_pole_known_margin():
    # T = 10 / (1 + jf/100 MHz): |T| = 1 at sqrt(99) x 100 MHz,
    # phase -atan(sqrt(99)) = -84.26 deg there
    f = 10 ** X
    pm, fu, count = loop_pm.measure(f, 10 / (1 + 1j * f / 1e8))
    assert pm == pytest.approx(180 - np.degrees(np.arctan(np.sqrt(99))), abs=0.05)
    assert fu == pytest.approx(np.sqrt(99) * 1e8, rel=2e-3)
    assert count == 1


def test_worse_crossing_first():
    pm, fu, count = loop_pm.measure(*two_resonant(first=140, last=120))
    assert pm == pytest.approx(40.0, abs=1e-6)
    assert fu == pytest.approx(10 ** 9.4, rel=1e-6)
    assert count == 3


def test_worse_crossing_last():
    pm, fu, count = loop_pm.measure(*two_resonant(first=120, last=140))
    assert pm == pytest.approx(40.0, abs=1e-6)
    assert fu == pytest.approx(10 ** 9.95, rel=1e-6)
    assert count == 3


def test_every_crossing_listed():
    found = loop_pm.crossings(*two_resonant(first=120, last=140))
    fx = [c[0] for c in found]
    pm = [c[1] for c in found]
    assert fx == pytest.approx([10 ** 9.4, 10 ** (9.8 + 4 / 60), 10 ** 9.95], rel=1e-6)
    # rising crossing: -120 + (9.8667 - 9.4) / 0.5 x 20 = -101.33 deg
    assert pm == pytest.approx([60.0, 180 - 101.3333, 40.0], abs=1e-3)


def test_margin_past_minus_180_is_negative():
    pm, _, _ = loop_pm.measure(*two_resonant(first=120, last=200))
    assert pm == pytest.approx(-20.0, abs=1e-6)


def test_cli_on_file(tmp_path):
    r = run_cli(save(tmp_path / "loop.dat", *two_resonant(first=130, last=145)))
    assert r.returncode == 0, r.stderr
    pm, fu, count = parse(r.stdout)
    assert (pm, count) == (pytest.approx(35.0, abs=1e-3), 3)
    assert fu == pytest.approx(10 ** 9.95 / 1e9, abs=1e-4)


def test_ngspice_wrdata_end_to_end(tmp_path):
    """ngspice writes T = 10 / (1 + jf/100 MHz) of a complex vector."""
    (tmp_path / "t.sp").write_text(
        "* one-pole loop gain\n"
        "r1 a 0 1k\n"
        "v1 a 0 dc 0 ac 1\n"
        ".control\n"
        "ac dec 100 1e7 1e11\n"
        "let t = 10/(1+j(frequency/1e8))\n"
        "wrdata loop.dat t\n"
        ".endc\n"
        ".end\n")
    r = subprocess.run(["ngspice", "-b", "t.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert r.returncode == 0, r.stdout + r.stderr
    r = run_cli(tmp_path / "loop.dat")
    assert r.returncode == 0, r.stderr
    pm, fu, count = parse(r.stdout)
    assert pm == pytest.approx(95.74, abs=0.05)
    assert fu == pytest.approx(0.995, abs=0.002)
    assert count == 1


@pytest.mark.parametrize("case, message", [
    ("sign", "not a negative-feedback"),
    ("no_gain", "no loop gain"),
    ("open_end", "sweep's end"),
])
def test_loop_gains_that_cannot_be_judged(tmp_path, case, message):
    f, t = two_resonant(first=120, last=140)
    if case == "sign":
        t = -t
    elif case == "no_gain":
        t = t / 1e3
    else:
        t = t * 1e3
    r = run_cli(save(tmp_path / "loop.dat", f, t))
    assert r.returncode != 0
    assert message in r.stderr and "pm_deg" not in r.stdout


@pytest.mark.parametrize("text, message", [
    (None, "no such file"),
    ("", "0 rows"),
    (" 1e7 9.1 -5.7\n 1e8 nonsense 2\n", "not numbers"),
    (" 1e7 9.1\n 1e8 2.0\n", "2 columns, expected 3"),
    (" 1e7 9.1 -5.7\n", "1 rows"),
    (" 1e8 9.1 -5.7\n 1e7 2.0 -1.0\n", "strictly increasing"),
    (" 1e7 9.1 -5.7\n 1e8 nan 1.0\n", "not finite"),
])
def test_bad_input_fails(tmp_path, text, message):
    path = tmp_path / "loop.dat"
    if text is not None:
        path.write_text(text)
    r = run_cli(path)
    assert r.returncode != 0
    assert message in r.stderr and "pm_deg" not in r.stdout


def test_usage_fails():
    assert run_cli().returncode != 0
    assert run_cli("a", "b").returncode != 0
