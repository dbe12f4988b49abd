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
T0 = 0.5e-9
UI = {10: 100e-12, 25: 40e-12}
END_PS = {10: 26100, 25: 10940}       # the records' ends
WINDOW = 254 - 127                    # bits measured


def grid(rate=10, end_ps=None):
    """0.5 ps time grid to the record's end, as the deck's transient."""
    end_ps = END_PS[rate] if end_ps is None else end_ps
    return np.arange(0, 2 * end_ps + 1) * 0.5e-12


def wave(a1=40e-3, a0=40e-3, delay=0, offsets=None, rate=10):
    """Half-sine per bit, delayed by `delay` ps: a "1" peaks at +a1, a "0" at
    -a0, both exactly at delay + UI/2 after the bit start (0.5 ps grid).
    offsets {bit: (c, a)} replace a bit by c + a x sine."""
    ui = UI[rate]
    bits = prbs7.prbs7(300)           # runs past bit 253 for the tail search
    t = grid(rate)
    x = (t - T0) / ui - delay * 1e-12 / ui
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


@pytest.mark.parametrize("rate, phase", [(10, 50), (25, 20)])
def test_known_eye_factor_two(rate, phase):
    eye_mv, errors, found = eye.measure(*wave(40e-3, 40e-3, 0, rate=rate), rate=rate)
    assert eye_mv == pytest.approx(80.0, abs=0.01)      # 2 x 40 mV, not 40 or 160
    assert (errors, found) == (0, phase)


@pytest.mark.parametrize("rate", [10, 25])
@pytest.mark.parametrize("a1, a0", [(30e-3, 70e-3), (70e-3, 30e-3)])
def test_unequal_levels_twice_the_smaller(a1, a0, rate):
    eye_mv, errors, _ = eye.measure(*wave(a1, a0, 20, rate=rate), rate=rate)
    assert eye_mv == pytest.approx(60.0, abs=0.01)
    assert errors == 0


def nrz(a=40e-3, delay=-20, rate=10):
    """The record's stimulus itself (flat levels, the rate's edges) as +-a,
    shifted by `delay` ps. At 10 Gb/s with delay -20 ps every latency from 0
    to 64 ps samples the flat top of the bit's own level, at 25 Gb/s with
    delay -8 ps every latency from 0 to 25 ps, so the first best phase is 0."""
    t = grid(rate)
    tp, ip = prbs7.record_points(rate)
    return t, a * (np.interp(t - delay * 1e-12, tp, ip) / 25e-6 - 1)


@pytest.mark.parametrize("rate, delay", [(10, -20), (25, -8)])
def test_nrz_known_eye(rate, delay):
    got = eye.measure(*nrz(delay=delay, rate=rate), rate=rate)
    assert got == (pytest.approx(80.0, abs=1e-6), 0, 0)


@pytest.mark.parametrize("rate, delay", [(10, -20), (25, -8)])
def test_swapped_polarity_all_bits_wrong(rate, delay):
    t, v = nrz(delay=delay, rate=rate)
    eye_mv, errors, phase = eye.measure(t, -v, rate=rate)
    assert (errors, phase) == (WINDOW, 0)
    assert eye_mv == pytest.approx(-80.0, abs=1e-6)


@pytest.mark.parametrize("rate", [10, 25])
def test_swapped_polarity_never_flipped(rate):
    t, v = wave(40e-3, 40e-3, 137, rate=rate)
    eye_mv, errors, _ = eye.measure(t, -v, rate=rate)
    assert eye_mv < 0 and errors > 0


@pytest.mark.parametrize("rate, delay", [(10, 0), (10, 37), (10, 137), (10, 213),
                                         (10, 250), (25, 0), (25, 13), (25, 97),
                                         (25, 211), (25, 300)])
def test_latency_shift_found(rate, delay):
    eye_mv, errors, phase = eye.measure(*wave(40e-3, 40e-3, delay, rate=rate), rate=rate)
    assert phase == delay + UI[rate] * 1e12 / 2
    assert eye_mv == pytest.approx(80.0, abs=0.01)
    assert errors == 0


@pytest.mark.parametrize("rate", [10, 25])
def test_bit_errors_counted_exactly(rate):
    # five "0" bits in the window sit at +5 - 2 sin mV: wrong side at every
    # phase, best at the bit centre; eye = 2 x (-(5 - 2)) = -6 mV
    bits = prbs7.prbs7(254)
    bad = [j for j in range(127, 254) if bits[j] == 0][3:8]
    t, v = wave(40e-3, 40e-3, 10, offsets={j: (5e-3, -2e-3) for j in bad}, rate=rate)
    eye_mv, errors, phase = eye.measure(t, v, rate=rate)
    assert (errors, phase) == (5, 10 + UI[rate] * 1e12 / 2)
    assert eye_mv == pytest.approx(-6.0, abs=0.01)


def test_warm_up_period_not_measured():
    # errors in the warm-up period (bits 0..126) do not count; the same in
    # the measured period do
    bits = prbs7.prbs7(254)
    early = [j for j in range(0, 127) if bits[j] == 0][3:8]
    late = [j + 127 for j in early]
    for bad, want in ((early, 0), (late, 5)):
        t, v = wave(40e-3, 40e-3, 10, offsets={j: (5e-3, -2e-3) for j in bad})
        assert eye.measure(t, v)[1] == want


@pytest.mark.parametrize("rate, phase", [(10, 187), (25, 157)])
def test_cli_output_and_signoff_dir(tmp_path, rate, phase):
    save(tmp_path / "eye.dat", *wave(40e-3, 40e-3, 137, rate=rate))
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    opts = [] if rate == 10 else ["--rate", "25"]
    r = run_cli(*opts, "eye.dat", env=env)
    assert r.returncode == 0, r.stderr
    assert r.stdout.splitlines() == ["eye_mv = 80.000", "bit_errors = 0",
                                     f"eye_phase_ps = {phase}"]
    env = {k: v for k, v in os.environ.items() if k != "SIGNOFF_DIR"}
    assert run_cli(*opts, tmp_path / "eye.dat", env=env).stdout == r.stdout


def bad_files(tmp_path, rate=10):
    """(name, path) of inputs that must fail; times in ns of the 10 Gb/s
    record scaled by 0.4 at 25 Gb/s (bit 127 at 13.2 and 5.58 ns)."""
    t, v = wave(rate=rate)
    scale = UI[rate] / UI[10]
    at = {ns: round(ns * scale * 2000) for ns in (20, 15)}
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
        "too_short": "\n".join(lines[:at[20]]),          # ends before the tail
        "starts_late": "\n".join(lines[at[15]:]),        # starts after bit 127
        "one_row": lines[0],
        "non_monotonic": "\n".join(lines[:500] + [lines[501], lines[500]] + lines[502:]),
        "repeated_time": "\n".join(lines[:500] + [lines[500]] + lines[500:]),
    }
    for name, text in cases.items():
        p = tmp_path / f"{name}.dat"
        if text is not None:
            p.write_text(text)
        yield name, p


@pytest.mark.parametrize("rate", [10, 25])
def test_bad_inputs_fail_without_figure(tmp_path, rate):
    opts = [] if rate == 10 else ["--rate", "25"]
    for name, path in bad_files(tmp_path, rate):
        r = run_cli(*opts, path)
        assert r.returncode != 0, name
        assert r.stdout == "", name
        assert "eye.py: error:" in r.stderr, name


def test_record_of_the_other_rate_fails(tmp_path):
    # a 25 Gb/s record read as 10 Gb/s ends too early; a 10 Gb/s record
    # read as 25 Gb/s runs far past the 25 Gb/s record's end
    for rate, other in ((25, []), (10, ["--rate", "25"])):
        path = save(tmp_path / f"eye{rate}.dat", *wave(rate=rate))
        r = run_cli(*other, path)
        assert r.returncode != 0 and r.stdout == "", rate
        assert "record needs" in r.stderr


@pytest.mark.parametrize("args", [["--rate", "12", "F"], ["--rate", "F"], ["--speed", "25", "F"],
                                  ["--rate", "25", "F", "F"], []])
def test_bad_arguments_fail(tmp_path, args):
    path = save(tmp_path / "eye.dat", *wave())
    r = run_cli(*[path if a == "F" else a for a in args])
    assert r.returncode != 0 and r.stdout == ""


@pytest.mark.parametrize("rate", [10, 25])
def test_plot(tmp_path, rate):
    pytest.importorskip("matplotlib")
    save(tmp_path / "eye.dat", *wave(30e-3, 50e-3, 80, rate=rate))
    png = tmp_path / "eye.png"
    opts = [] if rate == 10 else ["--rate", "25"]
    r = run_cli(*opts, tmp_path / "eye.dat", png, script="eye_plot.py")
    assert r.returncode == 0, r.stderr
    head = png.read_bytes()[:24]
    assert head[:8] == b"\x89PNG\r\n\x1a\n"
    w, h = int.from_bytes(head[16:20], "big"), int.from_bytes(head[20:24], "big")
    assert (w, h) == (800, 500)
    r = run_cli(tmp_path / "missing.dat", png, script="eye_plot.py")
    assert r.returncode != 0


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice not on PATH")
@pytest.mark.parametrize("rate, cap, phases", [(10, "20f", (40, 100)), (25, "8f", (16, 40))])
def test_ngspice_wrdata_end_to_end(tmp_path, rate, cap, phases):
    """The include in ngspice: current into ANODE across 1 kohm || C gives
    0/50 mV; against 25 mV a "1" is positive. The transient runs to the
    include's own prbs7_tstop. wrdata's own format."""
    inc = tmp_path / "prbs7.inc"
    subprocess.run([sys.executable, str(ROOT / "scripts/prbs7.py"), "--rate", str(rate),
                    "--out", str(inc)], check=True)
    (tmp_path / "rc.sp").write_text(f"""pd_prbs7 into 1 kohm || {cap}
.include {inc}
x1 vpd pad pd_prbs7
vpd vpd 0 2.5
r1 pad 0 1k
c1 pad 0 {cap}
vref ref 0 25m
.control
tran 0.5p $&prbs7_tstop 0 0.5p
wrdata eye.dat v(pad)-v(ref)
.endc
.end
""")
    subprocess.run(["ngspice", "-b", "rc.sp"], cwd=tmp_path, check=True,
                   capture_output=True)
    opts = [] if rate == 10 else ["--rate", "25"]
    r = run_cli(*opts, "eye.dat", env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)))
    assert r.returncode == 0, r.stderr
    eye_mv, errors, phase = parse(r.stdout)
    # tau = 20 ps at 10 Gb/s, 8 ps at 25 Gb/s: a lone "1" after a run of
    # "0"s reaches 48-50 mV of 50 mV
    assert 47.0 < eye_mv <= 50.0
    assert errors == 0
    assert phases[0] <= phase <= phases[1]
