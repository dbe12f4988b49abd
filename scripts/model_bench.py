#!/usr/bin/env python3
"""The model bench (architecture, Measurements: model): one command bench.

At the corner signoff sets, in $SIGNOFF_DIR, every deck at the ac deck's
25 uA mean photocurrent (I_DC below):
  1. tia      tia_core with the input line, loaded by ref_lpf and the
              post-amplifier (benches/model/tia.sp): Tian's loop gain T and
              the TIA's closed-loop transimpedance Z = V(TOUT)/I_pd.
              RF_OHM  = |Z (1+T)/T| at 100 MHz (the asymptotic gain)
              TIA_A0, loop pole: T over 50 MHz-2 GHz as A0/(1 + j f/fp)
              TIA_F0_HZ, TIA_Q: the second-order low-pass with the -3 dB
              point and the peaking of |Z| over its value at 100 MHz
  2. lpf      ref_lpf driven at the TIA's output level, loaded by the
              ctle and the post-amplifier (benches/model/lpf.sp):
              LPF_KSIG = |V(SIG)/V(IN)| at 100 MHz, LPF_KREF = |V(REF)/V(IN)|
              at 1 kHz, LPF_F_HZ = REF's -3 dB point
  3. ctle     the ctle driven at REF and SIG's levels, loaded by the
              post-amplifier (benches/model/ctle.sp), RATE low and high:
              CTLE_GAIN = |(V(CTP)-V(CTN))/(V(INP)-V(INN))| at 100 MHz,
              RATE low
  4. pa_dac   the post-amplifier into its load with the DAC and comparator
              on its outputs (benches/model/pa_dac.sp):
              PA_GAIN = |(V(OUTP)-V(OUTN))/(V(INP)-V(INN))| at 100 MHz,
              PA_F_HZ = its pole, fitted over 100 MHz-30 GHz,
              PA_VSAT_V = half the output span at +-0.4 V in,
              DAC_STEP_V = (V(111111) - V(000000)) / 63
  5. the model, rx_model.sv in Icarus with those parameters, on a 100 MHz
     sine of photocurrent about the same mean: Zt_model by a least-squares
     sine fit of OUTP-OUTN (benches/model/zt_tb.sv)
  6. rx       the whole receiver at the same point, ac at 100 MHz
     (benches/model/rx.sp, the ac deck's method): Zt_receiver
Prints zt_err_db = |20 log10(Zt_model / Zt_receiver)|, both Zt and every
parameter (name = number). The receiver's own Zt is never a parameter of the
model. It also writes rx_model_params.svh (the parameters, as an override
list for rx_model) and model_params.json into $SIGNOFF_DIR, which the long
records (mk/model.mk) read.

Exits non-zero when a simulation fails or a figure can't be read.
"""
import json
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import model_fit as mf  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
DECKS = ROOT / "benches" / "model"
F_ZT = 100e6
# The operating point of every deck and of the model's sine: the ac deck's
# 25 uA mean photocurrent. Dark (0 A) was the first choice; the whole
# receiver's dark operating point failed gmin and source stepping at
# fast_cold and was still in transient op after 85 s (design notes, Model),
# while the ac deck's point converges at every corner in CI.
I_DC = 25e-6

# the lines of an ngspice log that void a run (as a deck's run is voided)
SPICE_ERROR = re.compile(
    r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|"
    r"interrupted due to error|Timestep too small|no such command|"
    r"Unable to open input file|^Undefined parameter|Too (few|many) parameters",
    re.M)


class BenchError(Exception):
    """A simulation failed or a figure can't be read."""


def env(name):
    v = os.environ.get(name)
    if not v:
        raise BenchError(f"${name} is not set (run under signoff)")
    return v


def write_deck(name, run_dir, fields):
    text = (DECKS / f"{name}.sp").read_text()
    for k, v in fields.items():
        text = text.replace(f"@{k}@", str(v))
    left = re.findall(r"@[A-Z_]+@", text)
    if left:
        raise BenchError(f"{name}.sp: fields left unset: {sorted(set(left))}")
    path = run_dir / f"model_{name}.sp"
    path.write_text(text)
    return path


def run_spice(name, run_dir, fields, done_tag):
    deck = write_deck(name, run_dir, fields)
    log = run_dir / f"model_{name}.log"
    t0 = time.time()
    with open(log, "w") as fh:
        rc = subprocess.run(["ngspice", "-b", deck.name], cwd=run_dir,
                            stdout=fh, stderr=subprocess.STDOUT).returncode
    text = log.read_text(errors="replace")
    bad = SPICE_ERROR.search(text)
    if rc != 0 or bad or f"{done_tag} = 1" not in text:
        why = bad.group(0).strip() if bad else f"exit {rc}, no '{done_tag} = 1'"
        raise BenchError(f"ngspice {deck.name} failed: {why} (see {log})")
    print(f"model_{name}_s = {time.time() - t0:.1f}")
    return text


def read_print(path, name):
    """A value that ngspice's `print x > file` wrote: 'x = 1.23e+00'."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no such file")
    m = re.search(rf"^\s*{re.escape(name)}\s*=\s*(\S+)", path.read_text(), re.M)
    if not m:
        raise BenchError(f"{path}: no value of {name}")
    try:
        v = float(m.group(1))
    except ValueError:
        raise BenchError(f"{path}: {name} is not a number: {m.group(1)!r}")
    if not np.isfinite(v):
        raise BenchError(f"{path}: {name} is not finite")
    return v


def complex_cols(data, k):
    """The k-th complex vector of a wrdata file of real(x) imag(x) pairs."""
    return data[:, 4 * k + 1] + 1j * data[:, 4 * k + 3]


def tia_params(run_dir):
    d = mf.read_columns(run_dir / "tia_ac.txt", 8)
    f = d[:, 0]
    t, z = complex_cols(d, 0), complex_cols(d, 1)
    z100 = mf.at_freq(f, z, F_ZT)
    t100 = mf.at_freq(f, t, F_ZT)
    rf = abs(z100 * (1 + t100) / t100)
    a0, fp = mf.loop_fit(f, t, 50e6, 2e9)
    mag = np.abs(z) / abs(z100)
    bw = mf.corner_3db(f, mag, F_ZT)
    peak = max(1.0, float(np.max(mag[f >= F_ZT])))
    f0, q = mf.sos_from_bw(bw, peak)
    return {"RF_OHM": rf, "TIA_A0": a0, "TIA_F0_HZ": f0, "TIA_Q": q}, {
        "tia_zcl_ohm": abs(z100), "tia_loop_db": 20 * np.log10(abs(t100)),
        "tia_loop_pole_mhz": fp / 1e6, "tia_loop_gbw_ghz": a0 * fp / 1e9,
        "tia_bw_ghz": bw / 1e9, "tia_peaking_db": 20 * np.log10(peak)}


def lpf_params(run_dir):
    d = mf.read_columns(run_dir / "lpf_ac.txt", 8)
    f = d[:, 0]
    hs, hr = complex_cols(d, 0), complex_cols(d, 1)
    ksig = abs(mf.at_freq(f, hs, F_ZT))
    kref = abs(mf.at_freq(f, hr, 1e3))
    fr = mf.corner_3db(f, np.abs(hr), 1e3)
    return {"LPF_KSIG": ksig, "LPF_KREF": kref, "LPF_F_HZ": fr}, {}


def ctle_params(run_dir):
    d = mf.read_columns(run_dir / "ctle_ac.txt", 4)
    f = d[:, 0]
    g = d[:, 1] + 1j * d[:, 3]
    d25 = mf.read_columns(run_dir / "ctle25_ac.txt", 4)
    g25 = d25[:, 1] + 1j * d25[:, 3]
    g100 = abs(mf.at_freq(f, g, F_ZT))
    g25_100 = abs(mf.at_freq(d25[:, 0], g25, F_ZT))
    boost = abs(mf.at_freq(d25[:, 0], g25, 12.5e9)) / g25_100
    return {"CTLE_GAIN": g100}, {
        "ctle_gain25": g25_100, "ctle_boost_db": 20 * np.log10(boost)}


def pa_params(run_dir):
    d = mf.read_columns(run_dir / "pa_ac.txt", 4)
    f = d[:, 0]
    g = d[:, 1] + 1j * d[:, 3]
    g100 = abs(mf.at_freq(f, g, F_ZT))
    fp = mf.pole_fit(f, np.abs(g) / g100, F_ZT, 30e9)
    dc = mf.read_columns(run_dir / "pa_dc.txt", 2)
    vd, vo = dc[:, 0], dc[:, 1]
    if not (vd.min() <= -0.39 and vd.max() >= 0.39):
        raise BenchError("pa_dc.txt: the sweep does not reach +-0.4 V")
    vsat = 0.5 * (vo[np.argmax(vd)] - vo[np.argmin(vd)])
    if not vsat > 0:
        raise BenchError(f"post-amp output span {vsat:g} V: wrong sign or none")
    vmid = read_print(run_dir / "dac_mid.txt", "vmid")
    vlow = read_print(run_dir / "dac_low.txt", "vlow")
    vhigh = read_print(run_dir / "dac_high.txt", "vhigh")
    step = (vhigh - vlow) / 63.0
    if not step > 0:
        raise BenchError(f"DAC step {step:g} V: a higher code must raise OUTP-OUTN")
    return {"PA_GAIN": g100, "PA_F_HZ": fp, "PA_VSAT_V": vsat, "DAC_STEP_V": step}, {
        "dac_mid_mv": vmid * 1e3, "dac_low_mv": vlow * 1e3, "dac_high_mv": vhigh * 1e3}


def params_svh(params, corner, i_dc=I_DC):
    """rx_model's parameter override list as the macro RX_MODEL_PARAMS
    (`rx_model #(`RX_MODEL_PARAMS) u (...)`), and the photocurrent that the
    blocks were simulated at as RX_MODEL_IDC_A."""
    items = ", ".join(f".{k}({v:.9g})" for k, v in params.items())
    return (f"// rx_model parameters from the model bench at corner {corner}\n"
            f"// (written by scripts/model_bench.py)\n"
            f"`define RX_MODEL_PARAMS {items}\n"
            f"`define RX_MODEL_IDC_A {i_dc:.9g}\n")


def write_params(run_dir, params):
    """rx_model_params.svh, and the same as JSON."""
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    (run_dir / "rx_model_params.svh").write_text(params_svh(params, corner))
    (run_dir / "model_params.json").write_text(json.dumps(
        {"corner": corner, "i_dc_a": I_DC, "params": params}, indent=1))


def run_model(run_dir):
    t0 = time.time()
    exe = run_dir / "zt_tb.vvp"
    cmd = ["iverilog", "-g2012", "-o", str(exe), "-I", str(run_dir),
           str(DECKS / "zt_tb.sv"), str(ROOT / "rtl" / "rx_model.sv")]
    r = subprocess.run(cmd, cwd=run_dir, capture_output=True, text=True)
    if r.returncode != 0 or r.stderr.strip():
        raise BenchError(f"iverilog failed: {(r.stderr or r.stdout).strip()[:400]}")
    r = subprocess.run(["vvp", "-n", str(exe)], cwd=run_dir, capture_output=True, text=True)
    if r.returncode != 0 or "zt_tb_done = 1" not in r.stdout:
        raise BenchError(f"vvp failed: {(r.stdout + r.stderr).strip()[-400:]}")
    d = mf.read_columns(run_dir / "model_zt.txt", 2)
    amp, _, _ = mf.sine_fit(d[:, 0], d[:, 1], F_ZT)
    print(f"model_icarus_s = {time.time() - t0:.1f}")
    return amp / 1e-6        # the tb's I_AMP_A


def main():
    run_dir = Path(env("SIGNOFF_DIR"))
    vddl = float(env("SIGNOFF_VDDL"))
    base = {"HEADER": env("SIGNOFF_HEADER"), "NETLIST": env("SIGNOFF_NETLIST"),
            "ROOT": str(ROOT), "IDC": f"{I_DC:g}"}
    run_spice("tia", run_dir, base, "tia_deck_done")
    vtout = read_print(run_dir / "op.txt", "v(tout)")
    vref = read_print(run_dir / "op.txt", "v(ref)")
    vsig = read_print(run_dir / "op.txt", "v(sig)")
    params, info = tia_params(run_dir)
    run_spice("lpf", run_dir, {**base, "VTOUT": f"{vtout:.6f}", "VREF": f"{vref:.6f}",
                               "VSIG": f"{vsig:.6f}"}, "lpf_deck_done")
    p, i = lpf_params(run_dir)
    params.update(p)
    info.update(i)
    run_spice("ctle", run_dir, {**base, "VREF": f"{vref:.6f}", "VSIG": f"{vsig:.6f}",
                                "VDDL": f"{vddl:g}"}, "ctle_deck_done")
    vctp = read_print(run_dir / "ctle_op.txt", "v(ctp)")
    vctn = read_print(run_dir / "ctle_op.txt", "v(ctn)")
    p, i = ctle_params(run_dir)
    params.update(p)
    info.update(i)
    run_spice("pa_dac", run_dir, {**base, "VCTP": f"{vctp:.6f}", "VCTN": f"{vctn:.6f}",
                                  "VDDL": f"{vddl:g}"}, "pa_dac_deck_done")
    p, i = pa_params(run_dir)
    params.update(p)
    info.update(i)
    write_params(run_dir, params)
    zt_model = run_model(run_dir)
    run_spice("rx", run_dir, base, "rx_deck_done")
    d = mf.read_columns(run_dir / "rx_ac.txt", 4, min_rows=1)
    zt_rx = float(np.hypot(d[0, 1], d[0, 3]))
    err = mf.db_err(zt_model, zt_rx)
    for k, v in params.items():
        print(f"param_{k.lower()} = {v:.6g}")
    for k, v in info.items():
        print(f"{k} = {v:.6g}")
    print(f"zt_model_dbohm = {20 * np.log10(zt_model):.4f}")
    print(f"zt_rx_dbohm = {20 * np.log10(zt_rx):.4f}")
    print(f"zt_err_db = {err:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, mf.ModelFitError, OSError) as e:
        print(f"model bench: {e}", file=sys.stderr)
        sys.exit(1)
