# CutOffset TIA

A 10 Gb/s NRZ optical receiver front end on IHP SG13G2, for a co-packaged
optical I/O chiplet: a photodiode pad behind distributed ESD protection, an
npn13G2 shunt-feedback transimpedance amplifier, a post-amplifier into 100 ohm
differential, and a 6-bit offset DAC that a successive-approximation loop
trims at power-up (the loop's logic is still to come). Its headline figure is
the input-referred noise current, at most 0.9 uA rms over 5 GHz, behind a fully
ESD-protected pad.

The pad, the photodiode (100 fF) and two protection sections split by two
off-core inductors (1 nH, Q = 10 at 5 GHz) form an artificial line into the
TIA instead of one lumped capacitance: the pad's capacitance is counted in the
network.

```
 PD: anode on the pad,   off-core          off-core
 cathode on VPD          L1 (1 nH, Q10)    L2 (1 nH, Q10)
 I_pd || 100 fF --[pad 35 fF]--+---LLLL---+---LLLL---+--R_IN--> TIA_IN (Q1 base)
                               PAD     esd_sec1    esd_sec2 (N2)
 rail_clamp VDD-VSS (RC-triggered sg13_hv NMOS, 6.6 mm)

 N2 -> tia_core -> TIA_OUT -> ref_lpf: SIG (R_M || C_M) -> postamp INN
                                       REF (R_LPF, C_LPF, 2.3 MHz) -> postamp INP
 postamp OUTP/OUTN -> 100 ohm differential; offset_dac sinks into them
 comparator (npn13G2 preamp, RC, hysteresis) senses OUTP-OUTN -> CMP (0/VDDL)
 6 x lvl_shift VDDL -> VDD: D[5:0] -> DAC switch gates (code 100000 = mid-scale)
 bias_tree (sg13_hv mirrors) from IREF (100 uA): VBN, VBP, VBCAS, VBCAS2
```

Light makes OUTP-OUTN positive; a higher DAC code makes it more positive.

## Results

RESULTS_TABLE

## Set-up and use

Two commands on a fresh machine of the project's kind (`chip`: ngspice,
xschem, KLayout, Icarus, the IHP SG13G2 kit under PDK_ROOT, and `signoff`):

    make eye      # the main job: builds the netlists and the stimulus, runs the
                  # receiver at tt, prints eye_mv, bit_errors, power_mw, vce_max_v
                  # and draws build/eye/eye_tt.png
    make test     # the measurement code's tests (pytest)

`make eye` and `make test` need numpy, matplotlib and pytest
(`python3 -m pip install -r requirements.txt`, which `.ci/run` does).
`bash .ci/run` is what CI runs: it installs what it uses, builds everything
from source, runs `make test`, then `signoff run` on each configuration in
`signoff/`, and prints `signoff/pending`.

## Sign-off

The project needs the tool `signoff` (on the `chip` machine's PATH): it runs
the benches at the five corners of `signoff/corners.toml` and holds each
figure to the locked rows of `signoff/cutoffset_tia.limits.toml`. The last
line of `signoff run` is its verdict, and only **SIGNOFF PASS** is signed off.
SIGNOFF OPEN means that everything that failed stands in `signoff/pending`,
the one list of what is not met or not built yet; CI prints it.

## Where things are

| path | what |
|---|---|
| `cells/*.sch` | leaf cells, xschem schematics; `make netlists` writes `build/netlists/CELL.spice` |
| `spice/rx_top.spice` | the receiver: leaf cells, pad and the off-core inductors (hand-written) |
| `benches/*.sp` | ngspice decks: ac, noise, eye, loop, startup, hbm, cmp |
| `scripts/prbs7.py`, `scripts/eye.py`, `scripts/eye_plot.py` | PRBS7 stimulus, eye measurement, eye plot |
| `tests/` | tests of the measurement code; `tests/faults/` planted faults |
| `signoff/` | locked rows and corners, the project's configuration, the pending list |
| `docs/design-notes.md` | design failures met, with cause and fix |
| `docs/design-review.md` | the plan's review findings DR1-DR9 and the runs that show them fixed |
