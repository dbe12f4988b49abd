# CutOffset TIA — datasheet

A 10 Gb/s NRZ optical receiver front end on IHP SG13G2 for a co-packaged
optical I/O chiplet: a photodiode pad behind a distributed ESD line, an
npn13G2 shunt-feedback transimpedance amplifier, a switchable
continuous-time equalizer (ctle), a post-amplifier into 100 ohm
differential, and a 6-bit offset DAC that a SystemVerilog state machine
(cal_fsm) trims at power-up, with the laser dark. The RATE pin selects a
25 Gb/s mode, in which the ctle boosts the top of the band. Headline
figure: input-referred noise current 0.683 uA rms at typical, at most
0.822 uA over the five corners (limit 0.9), behind an ESD-protected pad.

Every figure below names the run that made it and whether it comes from
the model, the schematic or an extracted layout. "CI run" is `.ci/run` on
a clean clone of commit 9e8438e (2026-12-28, signoff 1.6c, eight cores,
"CI took 1344 s"): `signoff run signoff/cutoffset_tia.toml` at the five
corners of `signoff/corners.toml`, with esd_sec1, esd_sec2 and tia_core
**extracted from their layouts** (capacitance only, each device's
fingers merged into one instance) and the other cells (rail_clamp,
bias_tree, ref_lpf, ctle, postamp, offset_dac, lvl_shift, comparator)
**from their schematics**; cal_fsm as RTL in Icarus, co-simulated with
the transistors. The same run's tables are in the README.

## Block diagram

```
 PD: anode on the pad,   off-core          off-core
 cathode on VPD          L1 (0.7 nH, Q10)  L2 (1.6 nH, Q10)
 I_pd || 100 fF --[pad 35 fF]--+---LLLL---+---LLLL---+--R_IN--> TIA_IN (Q1 base)
                               PAD     esd_sec1    esd_sec2 (N2)
 rail_clamp VDD-VSS (RC-triggered sg13_hv NMOS, 6.6 mm)

 N2 -> tia_core -> TIA_OUT -> ref_lpf: SIG (R_M || C_M) -> ctle INN
                                       REF (R_LPF, C_LPF, 2.3 MHz) -> ctle INP
 ctle (boost closed by PK) CTP/CTN -> postamp INP/INN
 postamp OUTP/OUTN -> 100 ohm differential; offset_dac sinks into them
 comparator (npn13G2 preamp, RC, hysteresis) senses OUTP-OUTN -> CMP (0/VDDL)
 cal_fsm (SystemVerilog, VDDL): CLK 100 MHz, RST_N, CMP -> CODE[5:0], DONE at 33 cycles
 6 x lvl_shift VDDL -> VDD: CODE -> D[5:0] -> DAC switch gates (100000 = mid-scale)
 7th lvl_shift VDDL -> VDD: RATE -> PK, PKB (the ctle's boost switch)
 bias_tree (sg13_hv mirrors) from IREF (100 uA): VBN, VBP, VBCAS, VBCAS2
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
| calibration | laser dark, CLK 100 MHz running, RST_N released with the supplies and the reference low-pass settled (about 2 us after the supplies, row startup); the trimmed offset holds at the temperature and supply of the calibration |

The trimmed offset moves with temperature after the calibration, past
5 mV on some mismatch samples over 0-85 C. A new calibration (RST_N low,
then high, with the laser dark) restores it.

## Specification (CI run)

"tt" is the typical corner; "worst" the worst of the five corners
(slow_cold, slow_hot at 2.375 V; fast_cold, fast_hot at 2.625 V; 0 and
85 C), "where" names it; rows with samples take the worst of six
mismatch samples at each corner. Every row comes from the transistors
with the drawn cells extracted, unless its source says otherwise.

### 10 Gb/s (RATE low)

| Row | Limit | tt | Worst | Where | Source |
|---|---|---|---|---|---|
| zt: transimpedance into 100 ohm differential, 100 MHz | >= 66 dBohm | 72.41 | 70.46 | fast_hot | transistors |
| bw: -3 dB bandwidth with photodiode, pad and ESD line | >= 5 GHz | 10.29 | 9.96 | slow_cold | transistors |
| noise: input-referred noise, rms, 10 MHz-5 GHz (.noise) | <= 0.9 uA | 0.683 | 0.822 | slow_hot | transistors |
| eye: vertical opening, PRBS7 10 Gb/s, 50 uApp, 25 uA mean | >= 60 mV | 197.19 | 155.56 | fast_hot | transistors |
| offset: residual after calibration, at the temperature and supply of the calibration, every sample | <= 5 mV | 0.47-2.41 | 3.20 | slow_hot sample 5 | transistors and cal_fsm co-simulated |
| cal_time: 100 MHz cycles from reset release to DONE, every sample | <= 40 | 33 | 33 | every sample | transistors and cal_fsm co-simulated |
| power: both supplies, PRBS7 run | <= 90 mW | 67.68 | 67.68 | tt only | transistors |
| vce: largest HBT collector-emitter voltage, PRBS7 run | <= 1.5 V | 1.326 | 1.413 | slow_cold | transistors |
| function_tt, function: bit errors of the PRBS7 run at the best phase | 0 | 0 | 0 | every corner | transistors |
| stability: TIA loop phase margin with its input network and the receiver's loads, the smallest over every unity crossing | >= 45 deg | 52.0 | 46.8 | slow_hot | transistors |
| stability_crossings: the same at the six crossings of the ranges (signoff/crossings.toml) | >= 45 deg | | 45.6 | slow_rcbcs_hot | transistors |
| startup: settling after a 10 us supply ramp, dark | <= 2 us | 0.208 | 0.253 | slow_cold | transistors |
| model_zt: model against transistors, Zt at 100 MHz | <= 1 dB | 0.128 | 0.182 | slow_hot | model against transistors |
| logic_bench: failed checks of the calibration bench | 0 | 0 | | no corner | RTL and model, Icarus |
| logic_reset: outputs unknown after reset | 0 | 0 | | no corner | RTL, Icarus |
| flow_drc: violations of the routed cal_fsm | 0 | 0 | | the flow | stock OpenROAD flow, ihp-sg13g2 |
| flow_setup: worst setup slack, slow and fast, 5% derate | >= 0 ns | 7.065 | 7.065 | slow | stock OpenROAD flow |
| flow_hold: worst hold slack, slow and fast, 5% derate | >= 0 ns | 0.099 | 0.099 | fast | stock OpenROAD flow |
| offset_untrimmed (reported): offset at mid-code, 6 samples a corner | none | -44.1 to +35.5 | -46.1 to +38.9 | every corner | transistors |
| bw_stretch: -3 dB bandwidth | >= 7 GHz | 10.29 | 9.96 | slow_cold | transistors |
| hbm (stretch): peak TIA input, unpowered, 1 kV HBM, both polarities | <= 2.5 V | 2.16 | 2.40 | slow_hot | transistors |

The offset row's tt column gives the six tt samples (0.08-3.20 mV over
all 30), its worst column the worst of the 30; so does the rate_shift row
below (0.01-3.79 mV over all 30).

### 25 Gb/s (RATE high)

| Row | Limit | tt | Worst | Where | Status |
|---|---|---|---|---|---|
| zt25: transimpedance at 100 MHz | >= 66 dBohm | 72.36 | 70.41 | fast_hot | met |
| hf25: Zt at 12.5 GHz less Zt at 100 MHz | >= -3 dB | -2.92 | -8.35 | slow_hot | missed at slow_hot and slow_cold (-5.62) |
| eye25: vertical opening, PRBS7 25 Gb/s, 50 uApp, 25 uA mean, 10 ps edges | >= 60 mV | 109.26 | 40.38 | slow_hot | missed at slow_hot |
| function25: bit errors at the best phase | 0 | 0 | 0 | every corner | met |
| noise25: input-referred noise, rms, 10 MHz-12.5 GHz (.noise) | <= 2.5 uA | 1.320 | 1.679 | slow_hot | met |
| power25: both supplies, 25 Gb/s PRBS7 run | <= 90 mW | 67.77 | 67.77 | tt only | met |
| vce25: largest HBT collector-emitter voltage, 25 Gb/s run | <= 1.5 V | 1.284 | 1.378 | fast_cold | met |
| rate_shift: trimmed OUTP-OUTN change when RATE goes high, dark, every sample | <= 0.5 mV | 0.01-0.57 | 3.79 | slow_hot sample 4 | missed |

Every 10 Gb/s row is met, stretch rows too. The 25 Gb/s rows are the
project's own; hf25, eye25 and rate_shift are missed, and the 25 Gb/s
mode is not signed off. The verdict of the run was SIGNOFF OPEN for the
receiver (every failure on the pending list) and SIGNOFF PASS for the
three drawn cells, each with zero DRC errors in the kit's deck and an LVS
match, and SIGNOFF PASS for the loop at the six crossings
(`signoff/crossings.toml`). signoff's own table says "met on the schematic" for every
receiver row because not every cell is drawn.

Figures of the same run that no row judges: the model's Zt 72.54 dBohm
against the receiver's 72.41 at tt (71.42 against 71.23 at slow_hot);
after DONE, 25 uA DC through the photodiode moves the trimmed offset by
-1.28 to +0.68 mV (residual in light 0.04-4.08 mV); on every sample the
DAC's end codes take OUTP-OUTN at least 17.5 mV and a step past zero on
either side (fast_cold sample 3 the least), so every untrimmed offset
lies inside its range; the ctle's own offset is -8.4 to +6.6 mV at its output; Rin
66.6 ohm at 100 MHz at tt (54.9-82.2 over the corners); Zt's peaking
above its 100 MHz value 0.06 dB at tt (1.96 at fast_cold) with RATE low,
and 4.0-7.2 dB at 7.2-9.0 GHz with RATE high; group-delay spread 23.0 ps
over 1-8 GHz at tt (36.3 at fast_cold). The loop bench opens the TIA's
loop inside rx_top, with every load of the receiver on it (the offset DAC
on VBN among them); the loop gain crosses unity three times at every
corner and crossing, and the last crossing, at 10.1-13.4 GHz, has the
smallest margin.

Six planted faults (four in circuits, one in the layout, one in the
logic), each a patch that signoff applies to a copy, were run by the same
CI run: rf_w_l_swapped (RF of tia_core with w and l exchanged) caught by
zt (51.71-54.82 dBohm); cf_decimal_slip (C_F of tia_core at 26 um for
2.6 um) caught by bw (0.19-0.22 GHz); postamp_tail_width_slip (the
post-amp's tail at 250 um for 2500 um, which moves the model's post-amp
gain) caught by zt (54.77-60.70 dBohm); cal_keep_on_wrong_level (cal_fsm
keeps a trial bit on the wrong CMP level) caught by logic_bench (335
failed checks); the layout fault esd_nmos_drain_via_missing (esd_sec1)
caught by LVS; ctle_switch_gate_on_pkb (the boost switch's gate on PKB)
took hf25 to -6.94 to -13.36 dB but is not counted, because hf25 fails
without it.

## Curves

Zt against frequency at the five corners (CI run, ac deck, RATE low,
drawn cells extracted; `make datasheet-plots`):

![Zt at five corners](zt_corners.png)

Input-referred noise density at the five corners (CI run, noise deck,
.noise over 10 MHz-5 GHz, drawn cells extracted):

![noise density](noise_density.png)

The PRBS7 eye at tt and at the corner with the smallest eye, fast_hot
(155.56 mV) (CI run, eye deck, drawn cells extracted, `scripts/eye_plot.py`):

![eye at tt](eye_tt.png)

![eye at the worst corner](eye_worst.png)

One calibration, OUTP-OUTN and the code against time, tt, mismatch sample
1 (CI run, the cal bench with cal_fsm co-simulated, drawn cells extracted;
drawn by `scripts/cal_trace_plot.py`): before RST_N's release the bench
drives the DAC's end points (000000, 111111) to show its range; the search
takes six steps of five cycles; 25 uA DC arrives after DONE and the
reference low-pass cancels it:

![calibration trace](cal_trace_tt.png)

tia_core as drawn (`layout/tia_core.py`, `make layout-plot`):

![tia_core layout](tia_core_layout.png)

## Optical sensitivity at a bit-error ratio of 1e-12

From the input-referred noise of the CI run (.noise, an estimate:
ngspice's devices are silent in transient) with Gaussian noise equal on
both levels and the decision at the middle: Q = 7.03 at 1e-12, and the
smallest peak-to-peak photocurrent is 2 Q i_n.

| mode | corner | i_n (uA rms) | 2 Q i_n (uA pp) | OMA at 1.0 A/W | OMA at 0.8 A/W |
|---|---|---|---|---|---|
| 10 Gb/s | tt | 0.683 | 9.60 | -20.2 dBm | -19.2 dBm |
| 10 Gb/s | slow_hot (worst) | 0.822 | 11.56 | -19.4 dBm | -18.4 dBm |
| 25 Gb/s | tt | 1.320 | 18.56 | -17.3 dBm | -16.3 dBm |
| 25 Gb/s | slow_hot (worst) | 1.679 | 23.61 | -16.3 dBm | -15.3 dBm |

The photodiode's responsivity is not part of this IP: 1.0 and 0.8 A/W are
example values. The average power at an infinite extinction ratio is 3 dB
under the OMA. The eye rows are run at 50 uA pp, about five times the
10 Gb/s figure above and under three times the 25 Gb/s one. The noise
alone sets these figures; at slow_hot the 25 Gb/s eye is also closed by
the line's cut-off (row eye25).

## ESD line as a two-port (earlier receiver)

This table and its plot come from `make esd-sparam` on the receiver of
commit 743be4b (2026-12-26), whose line had L1 1.5 nH and L2 2.0 nH and no
ctle; `make esd-sparam` has not been run on the present line (0.7 and
1.6 nH). It gives the S-parameters of the line from the pad to Q1's base
(the pad's capacitance, L1, esd_sec1, L2, esd_sec2 and R_IN), in the
biased receiver, with the TIA's own input impedance as the load (the
esd_sparam deck at the five corners, drawn cells extracted; Touchstone
files in build/esd/spec/esd_sparam/CORNER/esd_line.s2p, 50 ohm
reference, written by scikit-rf). Insertion loss (IL) and return loss
(RL) with a 50 ohm source and the TIA as load:

| corner | IL 5 GHz (dB) | RL 5 GHz (dB) | IL 10 GHz (dB) | RL 10 GHz (dB) | group delay 5 GHz (ps) |
|---|---|---|---|---|---|
| tt | 2.97 | 8.97 | 3.11 | 13.75 | 54.8 |
| slow_cold | 2.60 | 10.72 | 3.41 | 10.57 | 59.5 |
| slow_hot | 2.37 | 12.02 | 3.95 | 8.49 | 63.5 |
| fast_cold | 3.63 | 7.17 | 3.31 | 17.56 | 49.3 |
| fast_hot | 3.25 | 7.86 | 3.03 | 16.30 | 51.9 |

![ESD line S-parameters of the earlier receiver](esd_sparam.png)

In that line about 1.6 dB of the loss at 5 GHz was R_IN's (20 ohm in
series with the TIA's 35-59 ohm), which stays in the present line
because it limits Q1's base current under a zap.

## Model

`rtl/rx_model.sv` is the receiver as its equations (TIA transimpedance
with its closed-loop poles, reference low-pass, the ctle's gain with RATE
low, post-amp gain and limit, DAC, comparator with hysteresis and resolve
time), integrated at a fixed 1 ps step. The model bench (CI run)
simulates tia_core with the line, ref_lpf, the ctle, postamp and
offset_dac on their own at each corner, takes the model's parameters from
them, and compares the model's Zt at 100 MHz with the whole receiver's
(row model_zt above; the model never takes the receiver's Zt as a
parameter). The model has no RATE input: the ctle's boost, and so the
25 Gb/s mode, is not modelled.

Records too long for CI, run on the model with no noise (`make
model-eye`, `make model-sweep`, `make model-cal`). The figures below and
docs/model_eye.png, model_sweep.png and model_cal.png were made at commit
875f7d4 (2026-12-26) with the model bench's parameters at tt of the
receiver of that commit, before the ctle and the present line; they have
not been rerun on the present receiver:

- PRBS31 (x^31 + x^28 + 1) at 10 Gb/s, 200,000 bits, 0/50 uA: eye
  opening about zero 139.4 mV, 0 bit errors at the best phase.
- Eye height 14.8, 29.6, 59.1, 88.2, 145.2, 212.6, 274.4, 378.1 and
  454.4 mV at 5, 10, 20, 30, 50, 75, 100, 150 and 200 uA pp, 0 errors at
  each (20,000 bits a point).
- cal_fsm with the model over 500 offsets (normal, mean 5.5 mV, sigma
  7.7 mV, seed 1): DONE at 33 cycles on every run, largest residual
  2.12 mV, mean 1.01 mV (the model has no comparator offset).

## Logic

cal_fsm (`rtl/cal_fsm.sv`): reset code 100000; two cycles of start, then
five a bit (set, two of settling, two of the CMP synchroniser), bits 5 to
0; DONE at the 33rd rising edge after RST_N's release (330 ns at
100 MHz), high until the next reset. A trial bit is kept when CMP reads 0;
CMP is read only through if/else after a two-flop synchroniser, so an
unknown never reaches the code or the state.

The stock OpenROAD flow (`flow/flow.py`, ihp-sg13g2, sg13g2_stdcell;
CI run): 98 cells, 1611 um2 of cells in a 104 x 104 um block, routed with
0 violations; worst setup slack 7.065 ns (slow corner) and hold slack
0.099 ns (fast corner) at 100 MHz with a 5% derate. The kit's chip-level
density deck reports 15 items on the block alone (global density and
800 um window coverage, met by the chip's fill). The logic bench (335
cases around the model) and the reset test: failures 0, unknown outputs
0.

## Design review

The findings of the design reviews, DR1-DR38, with the test or run that
shows each and its status, are in the design review table
(docs/design-review.md). Open there: the 25 Gb/s line's redesign (DR28,
DR33), Q1 under a zap (DR29, DR31, DR34) and the cells still to draw
(DR26); partly fixed: the post-amp pair's headroom with RATE high (DR23)
and the comparator's resolve time (DR27).

## Open items

What is not met or not built yet stands in `signoff/pending`, which CI
prints, each with its reason:

- The 25 Gb/s rows hf25, eye25 and rate_shift, and the planted fault
  ctle_switch_gate_on_pkb, which hf25 cannot count while it fails.
- The post-amp pair's lowest collector-base voltage over the 25 Gb/s run
  (-0.219 V at slow_cold against the plan's -0.2 V) and the ctle's
  flatness with RATE low (0.44-0.62 dB against 0.5 dB); no row judges
  either.
- The comparator: its hysteresis snap, which holds the cal deck at
  XSPICE's trtol of 1, and its resolve time on one mismatch sample.
- The routed cal_fsm's 15 chip-level density items, met by the chip's
  fill.
- The cells not drawn yet (postamp, ctle, offset_dac, comparator, ref_lpf,
  bias_tree, lvl_shift, rail_clamp) and the model's missing boost.

Not judged by any row and written down here: Q1's base current and
heating at +1 kV (114.7 mA at tt, DR29).
