# CutOffset TIA

A 10 Gb/s NRZ optical receiver front end on IHP SG13G2, for a co-packaged
optical I/O chiplet: a photodiode pad behind distributed ESD protection, an
npn13G2 shunt-feedback transimpedance amplifier, a post-amplifier into 100 ohm
differential, and a 6-bit offset DAC that a successive-approximation loop
trims at power-up (the loop's logic is still to come). Its headline figure is
the input-referred noise current, at most 0.9 uA rms over 5 GHz, behind a fully
ESD-protected pad.

The pad, the photodiode (100 fF) and two protection sections split by two
off-core inductors (1.5 and 2.0 nH, Q = 10 at 5 GHz) form an artificial line into the
TIA instead of one lumped capacitance: the pad's capacitance is counted in the
network.

```
 PD: anode on the pad,   off-core          off-core
 cathode on VPD          L1 (1.5 nH, Q10)  L2 (2.0 nH, Q10)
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

Spec table of `signoff run signoff/cutoffset_tia.toml`, as `.ci/run` ran it
on a clean clone of commit f88f17a on 2026-12-22, and again at commit 4bdb154
with the same table (signoff 1.6c, five corners of
`signoff/corners.toml`). Every figure is from the **schematic** netlists:
nothing is drawn or extracted yet. "Worst" is the worst of the five corners
and "Where" names it.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Transimpedance into 100 ohm differential, at 100 MHz | at least 66 | 70.084 | dBohm | slow_hot | 70.084 | 71.945 | met on the schematic |
| -3 dB bandwidth with photodiode, pad and protection network | at least 5 | 8.7695 | GHz | slow_hot | 8.7695 | 12.584 | met on the schematic |
| Input-referred noise current, rms, 10 MHz to 5 GHz, from .noise | at most 0.9 | 0.48135 | uA | slow_hot | 0.36934 | 0.48135 | met on the schematic |
| Vertical eye opening about zero differential, PRBS7 10 Gb/s, 50 uApp, 25 uA mean | at least 60 | 132.76 | mV | slow_hot | 132.76 | 161.33 | met on the schematic |
| Residual output offset after calibration, magnitude, every sample | at most 5 |  | mV |  |  |  | not measured |
| Clock cycles of 100 MHz from reset release to done, every sample | at most 40 |  | cycles |  |  |  | not measured |
| Supply power, both supplies, averaged over the PRBS7 run | at most 90 | 49.816 | mW | tt | 49.816 | 49.816 | met on the schematic |
| Largest collector-emitter voltage of any HBT over the PRBS7 run | at most 1.5 | 1.4082 | V | slow_cold | 1.2417 | 1.4082 | met on the schematic |
| Bit errors of the PRBS7 run at the best phase, zero threshold (typical) | at most 0 | 0 | bits | tt | 0 | 0 | met on the schematic |
| Bit errors of the PRBS7 run at the best phase, zero threshold | at most 0 | 0 | bits | tt | 0 | 0 | met on the schematic |
| Phase margin of the TIA feedback loop with its input network | at least 45 | 82.366 | deg | slow_hot | 82.366 | 96.85 | met on the schematic |
| Settling after a 10 us supply ramp, laser dark | at most 2 | 0.079089 | us | slow_cold | 0.043011 | 0.079089 | met on the schematic |
| Real-number model against the transistors: transimpedance at 100 MHz | at most 1 |  | dB |  |  |  | not measured |
| Failed checks of the self-checking calibration bench | at most 0 |  | checks |  |  |  | not measured |
| Outputs unknown after reset, in Icarus | at most 0 |  | outputs |  |  |  | not measured |
| Violations of the routed calibration logic | at most 0 |  | violations |  |  |  | not measured |
| Worst setup slack at 100 MHz, slow and fast, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Worst hold slack, slow and fast, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Output offset before calibration, DAC at mid-code (reported) | no limit |  | mV |  |  |  | not measured (stretch) |
| -3 dB bandwidth, stretch goal | at least 7 | 8.7695 | GHz | slow_hot | 8.7695 | 12.584 | met on the schematic (stretch) |
| Peak TIA input voltage, unpowered, 1 kV HBM (1.5 kohm, 100 pF) into the pad, both polarities | at most 2.5 |  | V |  |  |  | not measured (stretch) |

Not met or not measured, and listed in `signoff/pending`: the HBM row
(signoff measures none of its figures, since the unpowered deck has no
supply; the deck's own runs stop in the +1 kV zap at every corner and give
8.3-9.2 V on TIA_IN at -1 kV), and the calibration, model, logic and flow
rows, whose parts are not built yet.

![PRBS7 eye at tt](docs/eye_tt.png)

The eye at tt above is drawn by `scripts/eye_plot.py` from that run's
`eye.dat` (schematic, tt). The comparator's own bench, which no row uses
yet (`signoff sim signoff/cutoffset_tia.toml cmp --corner tt`, schematic,
no mismatch): resolve_ns 6.37, hyst_mv 0.099, offset_mv 0.0006,
idd_ma 0.83.

## Set-up and use

Two commands on a fresh machine of the project's kind (`chip`: ngspice,
xschem, KLayout, Icarus, the IHP SG13G2 kit under PDK_ROOT, and `signoff`):

    make eye      # the main job: builds the netlists and the stimulus, runs the
                  # receiver at tt, prints eye_mv, bit_errors, power_mw, vce_max_v
                  # and draws build/eye/eye_tt.png
    make test     # the measurement code's tests (pytest)

Both first install the Python packages the measurement code imports
(numpy, matplotlib, pillow, pytest: `requirements.txt`, through `make deps`).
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
| `benches/*.sp` | ngspice decks: ac, noise, eye, loop, startup, hbm, cmp, cal |
| `benches/crossings.toml` | the crossings of the specification's ranges, run once outside CI by `make crossings` |
| `scripts/prbs7.py`, `scripts/eye.py`, `scripts/eye_plot.py` | PRBS7 stimulus, eye measurement, eye plot |
| `tests/` | tests of the measurement code; `tests/faults/` planted faults |
| `signoff/` | locked rows and corners, the project's configuration, the pending list |
| `docs/design-notes.md` | design failures met, with cause and fix |
| `docs/design-review.md` | the plan's review findings DR1-DR9 and the runs that show them fixed |
