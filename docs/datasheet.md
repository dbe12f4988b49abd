# CutOffset TIA — datasheet

A 10 Gb/s NRZ optical receiver front end on IHP SG13G2 for a co-packaged
optical I/O chiplet: a photodiode pad behind a distributed ESD line, an
npn13G2 shunt-feedback transimpedance amplifier, a post-amplifier into
100 ohm differential, and a 6-bit offset DAC that a SystemVerilog state
machine (cal_fsm) trims at power-up, with the laser dark. Headline figure:
input-referred noise current 0.67 uA rms at typical, at most 0.81 uA over
the five corners (limit 0.9), behind an ESD-protected pad.

Every figure below names the run that made it and whether it comes from
the model, the schematic or an extracted layout. "CI run" is `.ci/run` on
a clean clone of commit c047e5c (2026-12-26, signoff 1.6c, eight
cores, "CI took 1504 s"): `signoff run signoff/cutoffset_tia.toml`
at the five corners of `signoff/corners.toml`, with esd_sec1, esd_sec2
and tia_core **extracted from their layouts** (capacitance only) and the
other cells (rail_clamp, bias_tree, ref_lpf, postamp, offset_dac,
lvl_shift, comparator) **from their schematics**; cal_fsm as RTL in
Icarus, co-simulated with the transistors.

## Block diagram

```
 PD: anode on the pad,   off-core          off-core
 cathode on VPD          L1 (1.5 nH, Q10)  L2 (2.0 nH, Q10)
 I_pd || 100 fF --[pad 35 fF]--+---LLLL---+---LLLL---+--R_IN--> TIA_IN (Q1 base)
                               PAD     esd_sec1    esd_sec2 (N2)
 rail_clamp VDD-VSS (RC-triggered sg13_hv NMOS, 6.6 mm)

 N2 -> tia_core -> TIA_OUT -> ref_lpf: SIG -> postamp INN, REF (2.3 MHz) -> INP
 postamp OUTP/OUTN -> 100 ohm differential; offset_dac sinks into them
 comparator senses OUTP-OUTN -> CMP -> cal_fsm (VDDL) -> CODE[5:0]
   -> 6 x lvl_shift -> offset_dac;  DONE after 33 clock cycles
 bias_tree (sg13_hv mirrors) from IREF (100 uA)
```

Light makes OUTP-OUTN positive; a higher DAC code makes it more positive.

## Pins

| pin | type | function |
|---|---|---|
| PAD | analog in | photodiode anode (80 um pad, TopMetal2); the photodiode's cathode goes to VPD, a clean bias at or above VDD |
| OUTP, OUTN | analog out | differential output, 50 ohm back-terminated a side, into a 100 ohm differential load; common mode about VDD - 0.36 V |
| RATE | logic in (VDDL) | low for 10 Gb/s, high for 25 Gb/s: it closes the ctle's boost through a seventh level shifter |
| IREF | analog in | reference current, 100 uA into the pin (every bias comes from it) |
| CLK | logic in (VDDL) | calibration clock, 100 MHz |
| RST_N | logic in (VDDL) | active low; the calibration runs once after its release |
| DONE | logic out (VDDL) | high when the calibration has ended, until the next reset |
| VDD | supply | 2.5 V analog |
| VDDL | supply | 1.2 V logic (cal_fsm, the level shifters' inputs, the comparator's output stage) |
| VSS | ground | |

Inside the IP, CMP (comparator to cal_fsm) and CODE[5:0] (cal_fsm to the
level shifters) are at VDDL levels; D[5:0] in `spice/rx_top.spice` are the
level shifters' inputs.

## Operating conditions

| quantity | range |
|---|---|
| VDD | 2.375-2.625 V (2.5 V +-5%) |
| VDDL | 1.14-1.26 V (1.2 V +-5%, moving with VDD at the corners) |
| temperature | 0-85 C |
| photocurrent | 0-50 uA NRZ on DC-balanced data, mean up to 25 uA |
| photodiode capacitance | 100 fF |
| IREF | 100 uA |
| output load | 100 ohm differential |
| calibration | laser dark, CLK 100 MHz running, RST_N released with the supplies and the reference low-pass settled (about 2 us after the supplies, row startup) |

## Specification (CI run)

"tt" is the typical corner; "worst" the worst of the five corners
(slow_cold, slow_hot at 2.375 V; fast_cold, fast_hot at 2.625 V; 0 and
85 C), "where" names it; rows with samples take the worst of six
mismatch samples at each corner.

| Row | Limit | tt | Worst | Where | Source |
|---|---|---|---|---|---|
| zt: transimpedance into 100 ohm differential, 100 MHz | >= 66 dBohm | 70.63 | 68.99 | fast_hot | transistors, drawn cells extracted |
| bw: -3 dB bandwidth with photodiode, pad and ESD line | >= 5 GHz | 9.56 | 9.18 | slow_cold | the same |
| noise: input-referred noise, rms, 10 MHz-5 GHz (.noise) | <= 0.9 uA | 0.672 | 0.809 | slow_hot | the same |
| eye: vertical opening, PRBS7 10 Gb/s, 50 uApp, 25 uA mean | >= 60 mV | 149.05 | 122.19 | fast_hot | the same |
| offset: residual after calibration, every sample (6 a corner) | <= 5 mV | 0.06-2.19 | 2.95 | fast_hot sample 4 | transistors and cal_fsm co-simulated, drawn cells extracted |
| cal_time: 100 MHz cycles from reset release to DONE, every sample | <= 40 | 33 | 33 | every sample | the same |
| power: both supplies, PRBS7 run | <= 90 mW | 51.73 | 51.73 | tt only | transistors, drawn cells extracted |
| vce: largest HBT collector-emitter voltage, PRBS7 run | <= 1.5 V | 1.319 | 1.408 | slow_cold | the same |
| function_tt, function: bit errors of the PRBS7 run at the best phase | 0 | 0 | 0 | every corner | the same |
| stability: TIA loop phase margin with its input network | >= 45 deg | 98.4 | 93.0 | slow_hot | the same |
| startup: settling after a 10 us supply ramp, dark | <= 2 us | 0.115 | 0.127 | slow_cold | the same |
| model_zt: model against transistors, Zt at 100 MHz | <= 1 dB | 0.015 | 0.033 | fast_cold | model against transistors (drawn cells extracted) |
| logic_bench: failed checks of the calibration bench | 0 | 0 | | no corner | RTL and model, Icarus |
| logic_reset: outputs unknown after reset | 0 | 0 | | no corner | RTL, Icarus |
| flow_drc: violations of the routed cal_fsm | 0 | 0 | | the flow | stock OpenROAD flow, ihp-sg13g2 |
| flow_setup: worst setup slack, slow and fast, 5% derate | >= 0 ns | 7.065 | 7.065 | slow | the same |
| flow_hold: worst hold slack, slow and fast, 5% derate | >= 0 ns | 0.099 | 0.099 | fast | the same |
| offset_untrimmed (reported): offset at mid-code, 6 samples a corner | none | -0.41 to 12.66 | -0.97 to 15.52 | fast_cold | transistors, drawn cells extracted |
| bw_stretch: -3 dB bandwidth | >= 7 GHz | 9.56 | 9.18 | slow_cold | the same |
| hbm (stretch): peak TIA input, unpowered, 1 kV HBM, both polarities | <= 2.5 V | 1.84 | 1.96 | slow_hot | the same |

All rows are met, stretch rows too; the verdict of the run was SIGNOFF PASS
on all four configurations (the receiver and the three drawn cells, each
with zero DRC errors in the kit's deck and an LVS match). signoff's own
table says "met on the schematic" for every receiver row because not
every cell is drawn.

Figures of the same run that no row judges: the model's Zt 70.61 dBohm
against the receiver's 70.63 at tt (68.97 against 68.99 at fast_hot);
after DONE, 25 uA DC through the photodiode moves the trimmed offset by
-0.33 to -0.05 mV (residual in light 0.06-3.01 mV, DR17); every untrimmed
offset lies inside the DAC's range with at least 46.9 mV to spare beyond a
step (DR5); Rin 62.0 ohm at 100 MHz at tt, peaking 0.96 dB (3.63 at
fast_cold, at 14 GHz above the band), group-delay spread 32 ps over
1-8 GHz at tt (70 at slow_hot).

Five planted faults (three in circuits, one in the layout, one in the
logic), each a patch that signoff applies to a copy, were run by the same
CI run, and each was caught:
rf_w_l_swapped (RF of tia_core with w and l exchanged) caught by zt
(49.5-51.8 dBohm); cf_decimal_slip (C_F of tia_core at 26 um for 2.6 um)
caught by bw (0.18-0.22 GHz); postamp_tail_width_slip (the post-amp's
tail at 250 um for 2500 um, which moves the model's post-amp gain) caught
by zt (53.2-58.8 dBohm); cal_keep_on_wrong_level (cal_fsm keeps a trial
bit on the wrong CMP level) caught by logic_bench (335 failed checks); the
layout fault esd_nmos_drain_via_missing (esd_sec1) caught by LVS.

## Curves

Zt against frequency at the five corners (CI run, ac deck, drawn cells
extracted; `make datasheet-plots`):

![Zt at five corners](zt_corners.png)

Input-referred noise density at the five corners (CI run, noise deck,
.noise over 10 MHz-5 GHz, drawn cells extracted):

![noise density](noise_density.png)

The PRBS7 eye at tt and at the corner with the smallest eye, fast_hot (122.19 mV)
(CI run, eye deck, drawn cells extracted, `scripts/eye_plot.py`):

![eye at tt](eye_tt.png)

![eye at the worst corner](eye_worst.png)

One calibration, OUTP-OUTN and the code against time, tt, mismatch sample
1 (`make cal-plot`: the cal bench with cal_fsm co-simulated, drawn cells
extracted): before RST_N's release the bench drives the DAC's end points
(000000, 111111) to show its range; the search takes six steps of five
cycles; 25 uA DC arrives after DONE and the reference low-pass cancels it:

![calibration trace](cal_trace_tt.png)

tia_core as drawn (`layout/tia_core.py`, `make layout-plot`):

![tia_core layout](tia_core_layout.png)

## Optical sensitivity at a bit-error ratio of 1e-12

From the input-referred noise of the CI run (.noise, an estimate: ngspice's
devices are silent in transient) with Gaussian noise equal on both levels
and the decision at the middle: Q = 7.03 at 1e-12, and the smallest
peak-to-peak photocurrent is 2 Q i_n.

| corner | i_n (uA rms) | 2 Q i_n (uA pp) | OMA at 1.0 A/W | OMA at 0.8 A/W |
|---|---|---|---|---|
| tt | 0.672 | 9.45 | -20.2 dBm | -19.3 dBm |
| slow_hot (worst) | 0.809 | 11.38 | -19.4 dBm | -18.5 dBm |

The photodiode's responsivity is not part of this IP: 1.0 and 0.8 A/W are
example values. The average power at an infinite extinction ratio is 3 dB
under the OMA. The eye row is run at 50 uA pp, about five times the
figure above; the model's input-amplitude sweep (below) opens the eye
linearly down to 5 uA pp, where only the transistors' noise, absent from
transient runs, sets the limit.

## ESD line as a two-port

The view an RF user expects: S-parameters of the line from the pad to
Q1's base (the pad's capacitance, L1, esd_sec1, L2, esd_sec2 and R_IN), in
the biased receiver, with the TIA's own input impedance as the load
(`make esd-sparam`: the esd_sparam deck at the five corners, drawn cells
extracted; Touchstone files in build/esd/spec/esd_sparam/CORNER/esd_line.s2p,
50 ohm reference, written by scikit-rf; method in the design notes, ESD
line as a two-port). Insertion loss (IL) and return loss (RL) with a
50 ohm source and the TIA as load:

| corner | IL 5 GHz (dB) | RL 5 GHz (dB) | IL 10 GHz (dB) | RL 10 GHz (dB) | group delay 5 GHz (ps) |
|---|---|---|---|---|---|
| tt | 2.97 | 8.97 | 3.11 | 13.75 | 54.8 |
| slow_cold | 2.60 | 10.72 | 3.41 | 10.57 | 59.5 |
| slow_hot | 2.37 | 12.02 | 3.95 | 8.49 | 63.5 |
| fast_cold | 3.63 | 7.17 | 3.31 | 17.56 | 49.3 |
| fast_hot | 3.25 | 7.86 | 3.03 | 16.30 | 51.9 |

![ESD line S-parameters](esd_sparam.png)

About 1.6 dB of the loss at 5 GHz is R_IN's (20 ohm in series with the
TIA's 35-59 ohm), which stays because it limits Q1's base current under a
zap; the line cuts off near 11 GHz. Against the 2011 Solid-State
Electronics paper on configurable 50-ohm-matched ESD protection cells for
60-GHz RF in 65-nm CMOS (section 3, Table 2: cells A-D sustain 0.75-2.5 kV
HBM at 0.7-2.1 dB of loss at 60 GHz, about 0.8-0.9 dB per kV): this line
is shown at 1 kV (the hbm row: TIA_IN held at 1.74-1.96 V at the five
corners, limit 2.5; its failure level was not searched), with 2.4-3.6 dB
at 5 GHz, that is 2.4-3.6 dB per kV of shown protection, or 0.8-2.0 dB per
kV without R_IN's 1.6 dB. The paper's cells are matched to 50 ohm at
60 GHz; this line is a low-pass ladder into a feedback TIA's 35-59 ohm,
whose band edge is 5-10 GHz.

## Model

`rtl/rx_model.sv` is the receiver as its equations (TIA transimpedance
with its closed-loop poles, reference low-pass, post-amp gain and limit,
DAC, comparator with hysteresis and resolve time), integrated at a fixed
1 ps step. The model bench (CI run) simulates tia_core with the line,
ref_lpf, postamp and offset_dac on their own at each corner, takes the
model's parameters from them, and compares the model's Zt at 100 MHz with
the whole receiver's (row model_zt above; the model never takes the
receiver's Zt as a parameter).

Records too long for CI, run on the model with the parameters of the
model bench at tt (`make model-params`, drawn cells extracted), no noise:

- `make model-eye`: PRBS31 (x^31 + x^28 + 1) at 10 Gb/s, 200,000 bits,
  0/50 uA: eye opening about zero 139.4 mV, 0 bit errors at the best
  phase (docs/model_eye.png).
- `make model-sweep`: eye height 14.8, 29.6, 59.1, 88.2, 145.2, 212.6,
  274.4, 378.1 and 454.4 mV at 5, 10, 20, 30, 50, 75, 100, 150 and
  200 uA pp, 0 errors at each (20,000 bits a point; docs/model_sweep.png).
- `make model-cal`: cal_fsm with the model over 500 offsets (normal, mean
  5.5 mV, sigma 7.7 mV, seed 1): DONE at 33 cycles on every run, largest
  residual 2.12 mV, mean 1.01 mV (the model has no comparator offset;
  docs/model_cal.png).

## Logic

cal_fsm (`rtl/cal_fsm.sv`): reset code 100000; two cycles of start, then
five a bit (set, two of settling, two of the CMP synchroniser), bits 5 to
0; DONE at the 33rd rising edge after RST_N's release (330 ns at
100 MHz), high until the next reset. A trial bit is kept when CMP reads 0;
CMP is read only through if/else after a two-flop synchroniser, so an
unknown never reaches the code or the state.

The stock OpenROAD flow (`flow/flow.py`, ihp-sg13g2, sg13g2_stdcell;
CI run): 98 cells, 1611 um2 of cells in a 104 x 104 um block, routed with
0 violations; worst setup slack 7.065 ns (slow corner) and
hold slack 0.099 ns (fast corner) at 100 MHz with a 5% derate. The
kit's chip-level density deck reports 15 items on the block alone (global
density and 800 um window coverage, met by the chip's fill; listed as
flow-density in signoff/pending). The logic bench (335 cases around the
model) and the reset test: failures 0, unknown outputs
0.

## Design review

The plan's findings DR1-DR9 and the later DR10-DR17, with the test that
shows each, in full in docs/design-review.md:

| id | finding | status (figures of the CI run unless named) |
|---|---|---|
| DR1 | TIA bias and loop gain follow VDD - X | fixed: pm 93.0-106.3 deg, bw 9.18 GHz worst |
| DR2 | post-amp gain and tail headroom short | fixed: zt 68.99 dBohm worst (fast_hot) |
| DR3 | output polarity undefined | fixed: 0 bit errors at every corner; a swapped-polarity test in `make test` |
| DR4 | comparator offset from the HBT mismatch model | fixed: residual 0.05-2.95 mV on 30 samples; the comparator's own 3 sigma at slow_hot 1.61 mV against a 1.5 mV share (cmp bench, schematic), absorbed by the residual's margin |
| DR5 | untrimmed offset can exceed the DAC range | fixed: -0.97 to 15.52 mV, at least 46.9 mV to spare |
| DR6 | Q2 over 1.5 V VCE at fast_hot | fixed: 1.29 V at fast_hot, 1.408 V worst (slow_cold) |
| DR7 | post-amp cascode over 1.5 V at fast_cold | fixed: 1.39 V at fast_cold |
| DR8 | comparator decisions near zero become unknown in co-simulation | fixed: done_cycles 33 on all 30 co-simulated samples; unknown-CMP cases of the logic bench pass |
| DR9 | HBM: clamp too small, Q1's base-emitter unprotected | TIA_IN held at 1.74-1.96 V (limit 2.5); Q1's base still takes 84-89 mA at +1 kV, which no row judges |
| DR10 | operating point converges only just | partly fixed: every nominal deck converges at five corners, the cal deck on all 30 samples by its power-up; the solver's operating point on some samples and at one crossing still fails (op-mismatch, op-crossings) |
| DR11 | hbm row refused (unpowered deck, no reason) | fixed: measured at all five corners |
| DR12 | ESD line does not protect at 1 kV | met: 1.74-1.96 V extracted, 1.93-2.26 V schematic |
| DR13 | Zt doublet and group-delay spread | mended: Zt 100 MHz to 1 GHz within 0.27 dB; peaking 0.12-3.63 dB; the eye's single-transition overshoot (about 112 against 82 mV at tt) is judged by no row |
| DR14 | parallel netlisting fails from an empty HOME | fixed: 16 of 16 fresh clones built |
| DR15 | the ESD line is limited by bandwidth at slow_hot | met: bw 9.19 GHz at slow_hot extracted |
| DR16 | CI time exceeds 30 minutes once the cal bench runs | met: "CI took 1504 s" (25 min) on eight cores with the co-simulated cal bench; its runs take 155-191 s each, not the planned 90 (cal-run-time) |
| DR17 | a trim made dark moves by about 2 mV in light | fixed: -0.33 to -0.05 mV after DONE on all 30 samples |

## Open items (signoff/pending)

Nothing of the specification is unmet or unbuilt. The project's own open
items, which no row depends on, each with its reason:

- **op-mismatch**: the solver's operating point is not robust on every
  mismatch sample (the ac deck converges on 4 of 6 samples at tt) and the
  whole receiver's dark operating point at fast_cold fails by the solver;
  three recorded attempts did not mend it. The rows that run samples (cal)
  power the receiver up and converge on all 30.
- **op-crossings**: at the crossing fast_rcwcs_cold (outside CI) the ac
  deck finds no operating point by the solver; the receiver powers up
  there (startup, schematic).
- **cmp-snap**: the comparator's hysteresis snap stalls the solver in the
  cal deck's light part on some samples unless the deck keeps XSPICE's
  trtol of 1 and a 2 ns maximum step; a setting, not a fix in the cell.
- **cal-run-time**: the co-simulated cal runs take 155-191 s each (CI run),
  not the architecture's 90 s; three recorded attempts halved them from
  270-470 s.
- **flow-density**: the routed cal_fsm has no router or KLayout violation,
  but 15 items of the kit's chip-level density deck, which the chip's
  fill meets and the block alone cannot.

Not judged by any row and written down here: the eye's overshoot on single
transitions (DR13) and Q1's base current and heating at +1 kV (DR9).
