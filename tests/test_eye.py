"""Eye measurement (the architecture, Measurements: eye) on signals with a
known answer, the real ngspice wrdata format, and inputs that must fail."""
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import eye
import prbs7

ROOT = Path(__file__).resolve().parents[1]
UI, T0 = 100e-12, 0.5e-9
WINDOW = 381 - 127                    # bits measured


def wave(a1=40e-3, a0=40e-3, delay=0, offsets=None, slopes=None):
    """Half-sine per bit, delayed by `delay` ps: a "1" peaks at +a1, a "0" at
    -a0, both exactly at delay + 50 ps after the bit start (0.5 ps grid).
    offsets/slopes {bit: (c, a)} replace a bit by c + a x sine."""
    bits = prbs7.prbs7(400)           # runs past bit 380 for the 3 UI search
    t = np.arange(0, 2 * 38800 + 1) * 0.5e-12
    x = (t - T0) / UI - delay * 1e-12 / UI
    k = np.clip(np.floor(x).astype(int), 0, len(bits) - 1)
    c = np.zeros(len(bits))
    a = np.where(bits == 1, a1, -a0)
    for j, (cj, aj) in (offsets or {}).items():
        c[j], a[j] = cj, aj
    v = np.where(x < 0, 0.0, c[k] + a[k] * np.sin(np.pi * (x - np.floor(x))))
    return t, v


def save(path, t, v):
    """As ngspice's wrdata writes it: ' t  v ' a line."""
    np.savetxt(path, np.column_stack([t, v]), fmt=" %.10e")
    return path


def run_cli(*args, env=None, script="eye.py"):
    return subprocess.run([sys.executable, str(ROOT / "scripts" / script), *map(str, args)],
                          capture_output=True, text=True, env=env)


def parse(stdout):
    m = dict(re.findall(r"^(\w+) = (\S+)$", stdout, re.M))
    return float(m["eye_mv"]), int(m["bit_errors"]), float(m["eye_phase_ps"])


def test_known_eye_factor_two():
    eye_mv, errors, phase = eye.measure(*wave(40e-3, 40e-3, 0))
    assert eye_mv == pytest.approx(80.0, abs=0.01)      # 2 x 40 mV, not 40 or 160
    assert (errors, phase) == (0, 50)


@pytest.mark.parametrize("a1, a0", [(30e-3, 70e-3), (70e-3, 30e-3)])
def test_unequal_levels_twice_the_smaller(a1, a0):
    eye_mv, errors, _ = eye.measure(*wave(a1, a0, 20))
    assert eye_mv == pytest.approx(60.0, abs=0.01)
    assert errors == 0


def nrz(a=40e-3, delay=-20):
    """The stimulus itself (flat levels, 25 ps edges) as +-a, shifted by
    `delay` ps; with delay -20 ps every latency from 0 to 64 ps samples the
    flat top of the bit's own level, so the first best phase is 0."""
    t = np.arange(0, 2 * 38800 + 1) * 0.5e-12
    tp, ip = prbs7.pwl_points(prbs7.prbs7(400))
    return t, a * (np.interp(t - delay * 1e-12, tp, ip) / 25e-6 - 1)


def test_nrz_known_eye():
    assert eye.measure(*nrz()) == (pytest.approx(80.0, abs=1e-6), 0, 0)


def test_swapped_polarity_all_bits_wrong():
    t, v = nrz()
    eye_mv, errors, phase = eye.measure(t, -v)
    assert (errors, phase) == (WINDOW, 0)
    assert eye_mv == pytest.approx(-80.0, abs=1e-6)


def test_swapped_polarity_never_flipped():
    t, v = wave(40e-3, 40e-3, 137)
    eye_mv, errors, _ = eye.measure(t, -v)
    assert eye_mv < 0 and errors > 0


@pytest.mark.parametrize("delay", [0, 37, 137, 213, 250])
def test_latency_shift_found(delay):
    eye_mv, errors, phase = eye.measure(*wave(40e-3, 40e-3, delay))
    assert phase == delay + 50
    assert eye_mv == pytest.approx(80.0, abs=0.01)
    assert errors == 0


def test_bit_errors_counted_exactly():
    # five "0" bits in the window sit at +5 - 2 sin mV: wrong side at every
    # phase, best at the bit centre; eye = 2 x (-(5 - 2)) = -6 mV
    bits = prbs7.prbs7(381)
    bad = [j for j in range(127, 381) if bits[j] == 0][3:8]
    t, v = wave(40e-3, 40e-3, 10, offsets={j: (5e-3, -2e-3) for j in bad})
    eye_mv, errors, phase = eye.measure(t, v)
    assert (errors, phase) == (5, 60)
    assert eye_mv == pytest.approx(-6.0, abs=0.01)


def test_cli_output_and_signoff_dir(tmp_path):
    save(tmp_path / "eye.dat", *wave(40e-3, 40e-3, 137))
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    r = run_cli("eye.dat", env=env)
    assert r.returncode == 0, r.stderr
    assert r.stdout.splitlines() == ["eye_mv = 80.000", "bit_errors = 0",
                                     "eye_phase_ps = 187"]
    env = {k: v for k, v in os.environ.items() if k != "SIGNOFF_DIR"}
    assert run_cli(tmp_path / "eye.dat", env=env).stdout == r.stdout


def bad_files(tmp_path):
    t, v = wave()
    good = np.column_stack([t, v])
    lines = [f" {a:.10e}  {b:.10e} " for a, b in good]
    cases = {
        "missing": None,
        "empty": "",
        "blank": "\n \n",
        "text": "No. of Data Rows : 3\n" + "\n".join(lines),
        "three_columns": "\n".join(ln + " 1.0" for ln in lines),
        "one_column": "\n".join(ln.split()[0] for ln in lines),
        "nan": "\n".join(lines[:1000] + [" 5.0e-10 nan "] + lines[1001:]),
        "truncated_row": "\n".join(lines[:-1] + [lines[-1].split()[0]]),
        "too_short": "\n".join(lines[:2 * 30000]),        # ends at 30 ns
        "starts_late": "\n".join(lines[2 * 20000:]),      # starts after bit 127
        "one_row": lines[0],
        "non_monotonic": "\n".join(lines[:500] + [lines[501], lines[500]] + lines[502:]),
        "repeated_time": "\n".join(lines[:500] + [lines[500]] + lines[500:]),
    }
    for name, text in cases.items():
        p = tmp_path / f"{name}.dat"
        if text is not None:
            p.write_text(text)
        yield name, p


def test_bad_inputs_fail_without_figure(tmp_path):
    for name, path in bad_files(tmp_path):
        r = run_cli(path)
        assert r.returncode != 0, name
        assert r.stdout == "", name
        assert "eye.py: error:" in r.stderr, name


def test_plot(tmp_path):
    pytest.importorskip("matplotlib")
    save(tmp_path / "eye.dat", *wave(30e-3, 50e-3, 80))
    png = tmp_path / "eye.png"
    r = run_cli(tmp_path / "eye.dat", png, script="eye_plot.py")
    assert r.returncode == 0, r.stderr
    head = png.read_bytes()[:24]
    assert head[:8] == b"\x89PNG\r\n\x1a\n"
    w, h = int.from_bytes(head[16:20], "big"), int.from_bytes(head[20:24], "big")
    assert (w, h) == (800, 500)
    r = run_cli(tmp_path / "missing.dat", png, script="eye_plot.py")
    assert r.returncode != 0


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice not on PATH")
def test_ngspice_wrdata_end_to_end(tmp_path):
    """The include in ngspice: current into ANODE across 1 kohm || 20 fF
    gives 0/50 mV; against 25 mV a "1" is positive. wrdata's own format."""
    inc = tmp_path / "prbs7.inc"
    subprocess.run([sys.executable, str(ROOT / "scripts/prbs7.py"), "--out", str(inc)],
                   check=True)
    (tmp_path / "rc.sp").write_text(f"""pd_prbs7 into 1 kohm || 20 fF
.include {inc}
x1 vpd pad pd_prbs7
vpd vpd 0 2.5
r1 pad 0 1k
c1 pad 0 20f
vref ref 0 25m
.control
tran 1p {prbs7.t_stop():.12g}
wrdata eye.dat v(pad)-v(ref)
.endc
.end
""")
    subprocess.run(["ngspice", "-b", "rc.sp"], cwd=tmp_path, check=True,
                   capture_output=True)
    r = run_cli("eye.dat", env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)))
    assert r.returncode == 0, r.stderr
    eye_mv, errors, phase = parse(r.stdout)
    # tau = 20 ps: a lone "1" after a run of "0"s reaches 48-50 mV of 50 mV
    assert 47.0 < eye_mv <= 50.0
    assert errors == 0
    assert 40 <= phase <= 100
