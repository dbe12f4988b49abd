"""Measurements of the model bench (scripts/model_fit.py, model_bench.py) on
responses with a known answer, in both orders where a worst or a first is
picked, and on inputs that must fail."""
import numpy as np
import pytest

import model_bench as mb
import model_fit as mf

F = np.logspace(3, 11, 401)          # 1 kHz - 100 GHz, 50 a decade
S = 2j * np.pi * F


def sos(f0, q):
    w = 2 * np.pi * f0
    return w * w / (S * S + S * w / q + w * w)


# --- read_columns -----------------------------------------------------------

def test_read_columns_wrdata(tmp_path):
    p = tmp_path / "a.txt"
    p.write_text(" 1.0e+07  2.5e+00  1.0e+07 -1.0e+00 \n 2.0e+07  3.0e+00  2.0e+07  4.0e+00 \n")
    d = mf.read_columns(p, 4)
    assert d.shape == (2, 4) and d[1, 3] == 4.0 and d[0, 3] == -1.0


@pytest.mark.parametrize("text", [
    "",                                   # empty
    "1 2 3\n4 5 6\n",                     # wrong column count
    "1 2 3 4\n5 6 7\n",                   # ragged
    "1 2 3 4\n5 6 x 8\n",                 # not a number
    "1 2 3 4\n5 6 nan 8\n",               # not finite
    "1 2 3 4\n",                          # one row where two are needed
])
def test_read_columns_garbled(tmp_path, text):
    p = tmp_path / "bad.txt"
    p.write_text(text)
    with pytest.raises(mf.ModelFitError):
        mf.read_columns(p, 4)


def test_read_columns_missing(tmp_path):
    with pytest.raises(mf.ModelFitError):
        mf.read_columns(tmp_path / "none.txt", 2)


def test_read_print(tmp_path):
    p = tmp_path / "op.txt"
    p.write_text("v(tout) = 1.1591132285e+00\nv(ref) = 1.13e+00\n")
    assert mb.read_print(p, "v(tout)") == pytest.approx(1.1591132285)
    assert mb.read_print(p, "v(ref)") == pytest.approx(1.13)
    with pytest.raises(mb.BenchError):
        mb.read_print(p, "v(sig)")
    p.write_text("v(tout) = garbage\n")
    with pytest.raises(mb.BenchError):
        mb.read_print(p, "v(tout)")
    with pytest.raises(mb.BenchError):
        mb.read_print(tmp_path / "none.txt", "v(tout)")


# --- at_freq, loop_fit, sos_from_bw, pole_fit, corner_3db -------------------

def test_at_freq():
    h = 3.0 / (1 + S / (2 * np.pi * 1e9))
    v = mf.at_freq(F, h, 1e9)
    assert abs(v) == pytest.approx(3 / np.sqrt(2), rel=1e-3)
    assert np.angle(v, deg=True) == pytest.approx(-45, abs=0.1)
    with pytest.raises(mf.ModelFitError):
        mf.at_freq(F, h, 1e12)
    with pytest.raises(mf.ModelFitError):
        mf.at_freq(F[::-1], h, 1e9)          # frequencies not increasing


@pytest.mark.parametrize("a0,fp", [(22.0, 163e6), (44.0, 80e6), (17.0, 150e6)])
def test_loop_fit_known(a0, fp):
    t = a0 / (1 + 1j * F / fp)
    a, p = mf.loop_fit(F, t, 50e6, 2e9)
    assert a == pytest.approx(a0, rel=1e-6)
    assert p == pytest.approx(fp, rel=1e-6)


def test_loop_fit_sign():
    t = -22.0 / (1 + 1j * F / 163e6)         # inverted loop gain: no fit
    with pytest.raises(mf.ModelFitError):
        mf.loop_fit(F, t, 50e6, 2e9)
    t = 22.0 / (1 - 1j * F / 163e6)          # a right-half-plane pole
    with pytest.raises(mf.ModelFitError):
        mf.loop_fit(F, t, 50e6, 2e9)


@pytest.mark.parametrize("f0,q", [(7.6e9, 0.99), (9e9, 0.7071), (5e9, 1.5), (12e9, 0.75)])
def test_sos_from_bw_round_trip(f0, q):
    mag = np.abs(sos(f0, q))
    bw = mf.corner_3db(F, mag, 1e8)
    peak = max(1.0, mag[F >= 1e8].max())
    f0_fit, q_fit = mf.sos_from_bw(bw, peak)
    expect_q = q if q > 1 / np.sqrt(2) else 1 / np.sqrt(2)
    assert q_fit == pytest.approx(expect_q, rel=2e-3)
    assert f0_fit == pytest.approx(f0, rel=3e-3)


def test_sos_from_bw_rejects():
    with pytest.raises(mf.ModelFitError):
        mf.sos_from_bw(0.0, 1.1)
    with pytest.raises(mf.ModelFitError):
        mf.sos_from_bw(9e9, 0.9)
    with pytest.raises(mf.ModelFitError):
        mf.sos_from_bw(float("nan"), 1.1)


def test_pole_fit():
    fp = 46e9
    mag = np.abs(1 / (1 + S / (2 * np.pi * fp)))
    assert mf.pole_fit(F, mag, 1e8, 30e9) == pytest.approx(fp, rel=1e-6)
    assert mf.pole_fit(F, np.abs(1 / (1 + S / (2 * np.pi * 2 * fp))), 1e8, 30e9) == \
        pytest.approx(2 * fp, rel=1e-6)
    with pytest.raises(mf.ModelFitError):    # a rising response has no pole
        mf.pole_fit(F, np.abs(1 + S / (2 * np.pi * fp)), 1e8, 30e9)


def test_corner_3db():
    fr = 2.7e6
    mag = 0.985 * np.abs(1 / (1 + S / (2 * np.pi * fr)))
    assert mf.corner_3db(F, mag, 1e3) == pytest.approx(fr, rel=5e-3)
    # the first crossing is picked, whichever of two is lower in frequency
    two = np.abs(1 / (1 + S / (2 * np.pi * 1e6)) / (1 + S / (2 * np.pi * 1e9)))
    assert mf.corner_3db(F, two, 1e3) == pytest.approx(1e6, rel=1e-2)
    with pytest.raises(mf.ModelFitError):
        mf.corner_3db(F, np.ones_like(F), 1e3)


# --- sine_fit and db_err -----------------------------------------------------

def test_sine_fit_known():
    t = np.arange(0, 100e-9, 10e-12)
    y = 3.4e-3 * np.sin(2 * np.pi * 1e8 * t + 0.3) + 1e-3 + 2e3 * t * 1e-3
    a, ph, off = mf.sine_fit(t, y, 1e8)
    assert a == pytest.approx(3.4e-3, rel=1e-6)
    assert ph == pytest.approx(0.3, abs=1e-6)


def test_sine_fit_sign_and_frequency():
    t = np.arange(0, 100e-9, 10e-12)
    _, ph, _ = mf.sine_fit(t, -np.sin(2 * np.pi * 1e8 * t), 1e8)
    assert abs(abs(ph) - np.pi) < 1e-6       # an inverted sine reads half a turn
    a, _, _ = mf.sine_fit(t, np.sin(2 * np.pi * 2e8 * t), 1e8)
    assert a < 1e-2                          # the wrong frequency is not fitted


def test_sine_fit_rejects():
    t = np.arange(0, 20e-9, 10e-12)          # 2 periods
    with pytest.raises(mf.ModelFitError):
        mf.sine_fit(t, np.sin(2 * np.pi * 1e8 * t), 1e8)
    t = np.arange(0, 100e-9, 10e-12)
    y = np.sin(2 * np.pi * 1e8 * t)
    y[5] = np.nan
    with pytest.raises(mf.ModelFitError):
        mf.sine_fit(t, y, 1e8)
    t = np.arange(0, 100e-9, 2e-9)           # 5 samples a period
    with pytest.raises(mf.ModelFitError):
        mf.sine_fit(t, np.sin(2 * np.pi * 1e8 * t), 1e8)


def test_db_err_both_orders():
    assert mf.db_err(2.0, 1.0) == pytest.approx(6.0206, abs=1e-4)
    assert mf.db_err(1.0, 2.0) == pytest.approx(6.0206, abs=1e-4)
    assert mf.db_err(3390.0, 3390.0) == 0.0
    for a, b in [(0.0, 1.0), (1.0, -1.0), (float("nan"), 1.0)]:
        with pytest.raises(mf.ModelFitError):
            mf.db_err(a, b)


# --- the parameter extraction on written decks' outputs ----------------------

def write_pairs(path, f, *vecs):
    cols = []
    for v in vecs:
        cols += [f, np.real(v), f, np.imag(v)]
    np.savetxt(path, np.column_stack(cols), fmt=" %.10e")


def test_tia_params(tmp_path):
    f = np.logspace(7, 11, 201)
    s = 2j * np.pi * f
    t = 22.0 / (1 + f / 163e6 * 1j)
    w = 2 * np.pi * 7.6e9
    t100 = 22.0 / (1 + 1e8 / 163e6 * 1j)
    # RF x T/(1+T) at 100 MHz, shaped by two closed-loop poles
    z = -1077.0 * t100 / (1 + t100) * w * w / (s * s + s * w / 0.99 + w * w)
    write_pairs(tmp_path / "tia_ac.txt", f, t, z)
    p, info = mb.tia_params(tmp_path)
    assert p["RF_OHM"] == pytest.approx(1077.0, rel=1e-3)
    assert p["TIA_A0"] == pytest.approx(22.0, rel=1e-3)
    assert p["TIA_F0_HZ"] == pytest.approx(7.6e9, rel=1e-2)
    assert p["TIA_Q"] == pytest.approx(0.99, rel=1e-2)
    assert info["tia_loop_pole_mhz"] == pytest.approx(163, rel=1e-3)


def test_pa_params(tmp_path):
    f = np.logspace(6, 11, 251)
    g = 3.47 / (1 + 1j * f / 46e9)
    np.savetxt(tmp_path / "pa_ac.txt", np.column_stack([f, g.real, f, g.imag]), fmt=" %.10e")
    vd = np.arange(-0.4, 0.4001, 0.02)
    np.savetxt(tmp_path / "pa_dc.txt", np.column_stack([vd, 0.3 * np.tanh(3.47 * vd / 0.3)]))
    (tmp_path / "dac_mid.txt").write_text("vmid = 1.04e-03\n")
    (tmp_path / "dac_low.txt").write_text("vlow = -6.5764706e-02\n")
    (tmp_path / "dac_high.txt").write_text("vhigh = 6.5764706e-02\n")
    p, _ = mb.pa_params(tmp_path)
    assert p["PA_GAIN"] == pytest.approx(3.47, rel=1e-3)
    assert p["PA_F_HZ"] == pytest.approx(46e9, rel=1e-3)
    assert p["PA_VSAT_V"] == pytest.approx(0.3, rel=1e-3)
    assert p["DAC_STEP_V"] == pytest.approx(2 * 0.065764706 / 63, rel=1e-6)
    # the DAC's ends swapped: a higher code lowering the output fails
    (tmp_path / "dac_low.txt").write_text("vlow = 6.5764706e-02\n")
    (tmp_path / "dac_high.txt").write_text("vhigh = -6.5764706e-02\n")
    with pytest.raises(mb.BenchError):
        mb.pa_params(tmp_path)


def test_ctle_params(tmp_path):
    f = np.logspace(6, 11, 251)
    flat = 1.12 / (1 + 1j * f / 40e9)
    # a zero at 3 GHz and two poles at 20 GHz: about 11 dB up at 12.5 GHz
    boost = 0.95 * (1 + 1j * f / 3e9) / (1 + 1j * f / 20e9) ** 2
    for name, g in (("ctle_ac.txt", flat), ("ctle25_ac.txt", boost)):
        np.savetxt(tmp_path / name, np.column_stack([f, g.real, f, g.imag]), fmt=" %.10e")
    p, info = mb.ctle_params(tmp_path)
    assert p["CTLE_GAIN"] == pytest.approx(1.12, rel=1e-3)
    assert info["ctle_gain25"] == pytest.approx(0.95, rel=1e-3)
    b = abs((1 + 12.5j / 3) / (1 + 12.5j / 20) ** 2)
    assert info["ctle_boost_db"] == pytest.approx(20 * np.log10(b), abs=0.01)
    # the modes swapped: the boost then reads as a loss
    (tmp_path / "ctle_ac.txt").rename(tmp_path / "x.txt")
    (tmp_path / "ctle25_ac.txt").rename(tmp_path / "ctle_ac.txt")
    (tmp_path / "x.txt").rename(tmp_path / "ctle25_ac.txt")
    assert mb.ctle_params(tmp_path)[1]["ctle_boost_db"] < -0.1
    (tmp_path / "ctle25_ac.txt").write_text("1e6 garbled\n")
    with pytest.raises(mf.ModelFitError):
        mb.ctle_params(tmp_path)


def test_params_svh():
    text = mb.params_svh({"RF_OHM": 1077.38, "PA_GAIN": 3.47}, "tt")
    assert "`define RX_MODEL_PARAMS .RF_OHM(1077.38), .PA_GAIN(3.47)\n" in text
