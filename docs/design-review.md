# Design review table

The plan's review (the design review of the plan, one round, by hand
calculation) found nine faults, DR1-DR9; the review of the first receiver
and of the revised plan added DR10-DR17, the review of the built
specification DR18-DR21, and the review of the 25 Gb/s mode and the fifth
stage DR22-DR26, the review of the sixth stage DR27-DR35, and DR36, found by judging every unity crossing of the TIA loop, and DR37, found by loading that loop as rx_top loads it, and DR38, a Metal5 space that the kit's DRC deck does not judge. This table names, for each, the
test or run that shows it fixed in this project, and its status. Figures are
from `signoff run signoff/cutoffset_tia.toml` in the clean-clone `.ci/run`
recorded in the README's results table at the time of the row, or the run the row names, with esd_sec1, esd_sec2 and
tia_core simulated from their extracted layouts (capacitance only) and the
other cells from their schematics, unless a line says otherwise. DR10 to
DR14 are the repairs found by the review of the first receiver.

| id | finding | fix in the design | shown by | status |
|---|---|---|---|---|
| DR1 | TIA bias and loop gain follow VDD - X | no source on X; hv PMOS bleed MB into the cascode emitter carries about half of Ic1; RC = 270 ohm; C_F = 10 fF across R_F | `loop.pm_deg` at fast_cold, `ac.bw_ghz` at slow_hot | fixed: pm 56.82 deg at fast_cold (46.79 worst, slow_hot, judged at every unity crossing since DR36, with the receiver's loads since DR37); bw 10.10 GHz at slow_hot (9.96 worst, slow_cold), in the run of 9e8438e |
| DR2 | post-amp gain and tail headroom short | 4 separate Nx=4 a side, no degeneration; tail MT, an hv NMOS mirror of VBN (2500/1 um, 11 mA, in its knee at 0.28-0.30 V), in place of the rppd tail R_T since DR17 (design notes, Mismatch and offset); R_M matches R_LPF | `ac.zt_dbohm` at fast_hot and slow_hot | fixed: 68.99 dBohm at fast_hot (worst), 69.83 at slow_hot, limit 66 |
| DR3 | output polarity undefined | PD anode on the pad; TIA_OUT on the inverting input (SIG on INN); light makes OUTP-OUTN positive; DAC code up makes it more positive | `eye.bit_errors` (a "1" must be positive); tests/test_eye.py swapped-polarity case | fixed: 0 bit errors at all five corners; the swapped-polarity test passes in `make test` |
| DR4 | comparator offset from the HBT mismatch model | 128 separate Nx=1 inputs a side behind an RC filter (500 ohm, 3 pF) | `cal.residual_mv` on six samples at every corner (row offset), with cal_fsm co-simulated; the comparator's offset over six samples (cmp bench, outside CI) | fixed: the calibrated residual is 0.05-2.95 mV on all 30 samples (limit 5; worst fast_hot sample 4), in the clean-clone CI run of commit c047e5c (the same figures as the six-sample runs in the design notes, Co-simulated calibration); the largest residuals are one step plus the comparator's offset (0.8 mV on tt sample 6 flipped its bit-1 decision). The comparator's own |mean| + 3 sigma stays 1.43 mV at tt and 1.61 mV at slow_hot against the plan's 1.5 mV share (`signoff sim ... cmp --samples 6`, schematic), which the residual's margin absorbs |
| DR5 | untrimmed offset can exceed the DAC range | 4 devices a side in the post-amp; DAC step 2 mV, range +-63 mV | `cal.offset_pre_mv` against `cal.dac_low_mv` and `cal.dac_high_mv` (`cal.dac_spare_mv` >= 0), six samples at every corner (row offset_untrimmed) | fixed: all 30 samples converge; offsets -0.97 to +15.52 mV, at least 46.8 mV to spare beyond one step (fast_cold); per-corner ranges in the design notes (Mismatch and offset) |
| DR6 | Q2 over 1.5 V VCE at fast_hot | 180 ohm collector resistor RC2, decoupled by 1.35 pF | `eye.vce_max_v` at fast_hot | fixed: 1.290 V at fast_hot (the largest of any HBT; worst corner slow_cold, 1.408 V), limit 1.5 |
| DR7 | post-amp cascode over 1.5 V at fast_cold | VBCAS2 = VDD - 0.45 V from 100 uA in 4.5 kohm | `eye.vce_max_v` at fast_cold | fixed: 1.390 V at fast_cold (largest of any HBT), limit 1.5 |
| DR8 | comparator decisions near zero become unknown in co-simulation | hysteresis in the comparator; kit cells (sg13g2_buf_1) between the bridges and the transistors; adc bridge thresholds both at VDDL/2 (no undefined band); in cal_fsm a two-flop synchroniser, CMP read only through if/else (an unknown takes the keep branch) | `cal.done_cycles` over six samples at every corner (row cal_time); the logic bench's cases with CMP unknown for a whole search and within half a step of zero (row logic_bench) | fixed: done_cycles 33 on all 30 co-simulated samples (limit 40; CI run of c047e5c); the logic bench's unknown-CMP cases keep CODE and DONE known and DONE at edge 33 (failures 0, x_outputs 0) |
| DR9 | HBM: clamp too small, Q1's base-emitter unprotected | clamp 6.6 mm; R_IN 20 ohm rppd; the line sized as a ladder (DR12) | `hbm.vin_peak_v` both polarities, `hbm.ib_q1_peak_pos_ma`, `hbm.ib_q1_peak_neg_ma` | TIA_IN held at 1.74-1.96 V at the five corners (limit 2.5; extracted sections); Q1's base still takes 84-89 mA and heats by 242-279 K at +1 kV, which no row judges |
| DR10 | operating point converges only just | starting guesses on named nets (benches/common_rx.inc, benches/guess_xrx.inc), no nodeset of a device's inner node; R_MBD (300 ohm rppd, bypassed by C_MBD, 0.5 pF) in the bleed MB's drain, so that MB's current stays near 5.5 mA at most while the gmin steps pull VBP down (it flooded Q1 into thermal runaway); the ac deck and the model's receiver deck on Sparse | design notes, Operating point: The bleed's resistor: `signoff sim ... ac --corner` five corners `--samples 6`; the dark operating point at five corners; the ac deck at the six crossings; the three faulted receivers at five corners; `rf_w_l_swapped` in the CI run | fixed: ac converges on 35 of 35 (five corners, six samples and nominal; 27 to 32 of 35 before), the dark operating point at five corners, the six crossings (fast_rcwcs_cold had failed), and every nominal deck at five corners in the clean-clone runs of 9274b4b and 8d29ffd; `rf_w_l_swapped` reaches its operating point at every corner and is caught (zt 50.92-53.76 dBohm). Still fragile: DR38's 0.2 um move reordered tia_core's extracted devices and five decks lost tt under pivrel 1e-2; each deck's setting was chosen again over every corner (design notes, Layout) |
| DR11 | hbm row refused (unpowered deck, no reason) | the locked row carries its reason; the deck prints each polarity | `hbm.vin_peak_v` measured by `signoff run` at every corner | fixed: measured at all five corners, 1.74-1.96 V (worst slow_hot, -1 kV), limit 2.5; the stretch row is met |
| DR12 | ESD line does not protect at 1 kV | sections, L1, L2 and R_IN sized as one ladder: three recorded attempts, the third kept (esd_sec1 35 NMOS + 30 PMOS pairs, esd_sec2 50 + 30, narrow drains, L1 1.5 nH, L2 2.0 nH, R_IN 20 ohm) | `hbm.vin_peak_v` both polarities with Q1's base current and heating; the attempts and the trade table in the design notes (ESD network) | met: 1.74-1.96 V with the sections extracted, 1.93-2.26 V on the schematic (`signoff sim ... hbm --schematic`, five corners); Q1 still carries 84-99 mA and heats by 240-340 K at +1 kV, which no row judges |
| DR13 | Zt doublet and group-delay spread | the doublet came from R_LS with its bypass C_LS (pole 190 MHz, zero 220 MHz), not from R_M with C_M: C_LS 5.4 pF to 24.8 pF (33 pF until DR36) moves it to 41-48 MHz, under PRBS7's lowest line | `ac.zt1g_dbohm`, `ac.peaking_db`, `ac.gd_spread_ps` | mended: Zt from 100 MHz to 1 GHz moves by 0.05 dB or less at the five corners in the run of 9e8438e (1.1 dB at 5.4 pF); peaking 0.06 dB at tt (0.03-1.96, the largest at fast_cold) and group-delay spread 23.0 ps at tt (19.1-36.3 ps) are the line's and the loop's (design notes, ESD network) |
| DR14 | parallel netlisting fails from an empty HOME | each xschem run gets a HOME of its own under build/ | 16 fresh clones, `make -j8 netlists` each from an empty HOME, `env -i` | fixed: 16 of 16 built all ten netlists |
| DR15 | the ESD line is limited by bandwidth at slow_hot | the line sized for the Rin the TIA presents (`ac.rin_ohm`: 51.5, 62.0 and 75.6 ohm at fast_cold, tt and slow_hot) | ac and noise at five corners for each attempt, Rin printed; the extracted run | met: bw at slow_hot 9.19 GHz with the drawn cells extracted, 8.73 GHz on the schematic (5.5 required there) |
| DR16 | CI time exceeds 30 minutes once the cal bench runs | the co-simulated cal runs stop at DONE plus the light window, the clock only over the search and straight from its 50 ohm source (no kit buffer), KLU, at most 5 ns a step; a ledger of core-seconds that CI prints | the ledger of the clean-clone `.ci/run` of 9274b4b and 8d29ffd (design notes, CI within its bound: Two clean-clone runs) | met: "CI took 864 s" and "CI took 848 s" on eight cores in the runs of 9274b4b and 8d29ffd, cal 2,795 and 2,607 core-seconds for 30 runs (84-101 s and 66-107 s a run, 93 and 87 s on average, against the planned 90 s) |
| DR17 | a trim made dark moves by about 2 mV in light | post-amp tail MT, an hv NMOS mirror of VBN (2500/1 um), in place of the rppd tail | `cal.offset_shift_mv` on every sample at every corner | fixed: -0.34 to -0.07 mV on all 30 samples (was up to 0.79 mV with the rppd tail) |
| DR18 | the ESD line rings above the band (14-15 GHz mode, group delay 370-400 ps, 3.6 dB of peaking at fast_cold) | L1 0.7 nH and L2 1.6 nH, esd_sec1 30 NMOS + 22 PMOS pairs and esd_sec2 50 + 15 (201 and 271 fF on the schematic), chosen with a nodal model calibrated on the extracted receiver and three recorded attempts (design notes, ESD line for both rates) | `ac.peaking_db`, `ac.gd_max_ps` and `ac.gd_max_ghz` (largest group delay over 1-20 GHz) with RATE low, `ac25.peaking25_db`, `ac25.gd25_max_ps` with RATE high, at five corners | fixed: in the clean-clone CI run of 832e66d the largest group delay over 1-20 GHz is 90-163 ps at 7.7-9.9 GHz with RATE low (was 370-400 ps at 14-15 GHz), Zt's peaking 0.05-2.07 dB (was up to 3.63 dB); with RATE high the boost peaks Zt by 4.4-7.3 dB near 10 GHz, the largest group delay 95-171 ps |
| DR19 | a fixed kit path in the cal deck | benches/cal.sp includes the kit's standard cells through $PDK_ROOT | the deck run by hand with plain ngspice and PDK_ROOT at a link to the kit elsewhere (design notes, 25 Gb/s benches, eye records and CI time) | fixed: the hand run printed done_cycles 33, residual_mv 1.035 and exited 0 (tt, no mismatch, before the ctle existed) |
| DR20 | CI on two cores | superseded by the budget of DR30 (10,000 core-seconds for every configuration together) | the ledger that `.ci/run` prints | met under DR30: 5,585 core-seconds for every configuration in the clean-clone run of 9274b4b (the receiver's rows 5,052 of them, the faults 498, the drawn cells' configurations 37; the receiver's rows took 11,903-15,567 in the runs of 6f85417, decfa67 and f86768f) |
| DR21 | the VCE list is written by hand | one list, benches/hbt_vce.inc, used by both eye decks; the ctle's pair and common-mode pair added with the cell | a scratch copy of the ac deck's run folder with CTN held at 2.0 V (design notes, The 25 Gb/s mode joined) | fixed: vce_max_v 1.706 V reported with the forced bias, 1.231 V without |
| DR22 | smaller inductors fail the 10 Gb/s rows at slow_hot | the line chosen from ac and noise at five corners, slow_hot first; noise held through the section split, not the loop gain | ac, noise and hbm at five corners for each of three attempts (design notes, ESD line for both rates) | met for the 10 Gb/s rows: noise 0.823 uA at slow_hot with the ctle in (0.807 with the line alone), bw 10.20 GHz worst, hbm 2.40 V worst (stretch, met); hf25 missed at slow_hot and slow_cold (pending) |
| DR23 | the ctle cannot hold the postamp's input window | the ctle's output common mode held equal to REF's level by a common-mode loop (REF is TIA_OUT low-passed, so it tracks VBE as before); VBCAS2 from 3.2 kohm instead of 4.5 kohm, because the postamp pair's VCB was already -0.29 V at slow_cold | `eye.pa_tail_min_v`, `eye.pa_vcb_min_v`, `eye.vce_max_v` and the same of eye25 at slow_cold and fast_hot; `ctle.ctle_ocm_v` against `ctle.ctle_icm_v` | partly fixed: with RATE low the post-amp pair's lowest VCB over the eye run is -0.175 V at slow_cold, with RATE high -0.224 V (eye25, slow_cold), under the plan's -0.2 V by the 25 Gb/s signal; the tail node stays at 0.257-0.279 V; the ctle's output common mode is within 0.44 mV of its input's |
| DR24 | the DAC no longer covers the offset | the ctle's pair is 8 separate Nx=1 devices a side and has no followers | `cal.dac_spare_mv` and `cal.ctle_offset_mv` on six samples at five corners | met: in the clean-clone CI run of 832e66d the untrimmed offset is -18.0 to +28.9 mV, the ctle's own offset -2.7 to +8.8 mV at its output, and the DAC reaches beyond the offset by at least 33.3 mV plus a step on all 30 samples (fast_cold sample 2); residual 0.02-2.54 mV, done at 33 cycles |
| DR25 | eye25 breaks the CI budget | both eyes over one warm-up and one measured period; the step picked by the 1 mV test (1 ps for both rates) | old and new 10 Gb/s records at tt and slow_hot (149.046 and 141.224 mV both ways); the ledger | fixed: the records agree to the printed digit; the ledger below DR20 |
| DR26 | three fifth-stage cells fail before they are drawn | not built yet (the fifth stage) | each cell's own row and DRC in its analog configuration | open: the fifth stage (every cell drawn) is not built |
| DR27 | the comparator's snap stops the solver | RGP and RGN (20 kohm) feed the cross pair's gates from O3P and O3N, so the latch regenerates in 4.8-12.9 ns (five corners) instead of about 1-1.7 ns, slower than half the cal deck's longest step rather than in picoseconds (design notes, Comparator: The hysteresis snap); the latch's nodes carry their wire estimates; the cal deck at 5 ns steps with no gmin and no clock buffer | the cmp bench at five corners and six samples; `signoff sim ... hbm --schematic` at five corners; the cal deck at XSPICE's trtol of 7 (design notes, CI within its bound: The cal deck's settings and the clock) | partly fixed: resolve_ns 6.72-9.81 ns (five corners; 19.5 ns on tt sample 6, whose offset leaves the 1 mV step 0.2 mV of overdrive), hyst_mv 0.054-0.164, offset kept; the cal deck runs 30 of 30 samples at 5 ns steps in the clean-clone runs of 9274b4b and 8d29ffd, but at trtol 7 two of 30 stop (slow_hot samples 2 and 3, in S2 with the kit's self-heated HBTs); hbm on the schematic runs at tt, fast_cold and fast_hot (2.359, 2.125, 2.241 V) and stops at slow_cold (20.6 ns) and slow_hot (17.9 ns) when Q1 reaches 532 K at +1 kV, with either comparator (Q1's heating, DR29); with tia_core extracted hbm runs at five corners; cmp-snap in `signoff/pending` |
| DR28 | the line, not the equalizer, stops 25 Gb/s at slow_hot | not built yet: R_IN bypassed by C_IN, L2 near 0.8 nH (architecture, Both rates at every corner) | ac, ac25 and noise at five corners with the block-by-block breakdown | open: hf25 -8.35 dB and eye25 40.38 mV at slow_hot in the run of 9e8438e (pending) |
| DR29 | Q1 is the ESD device at +1 kV | not built yet: R_IN of about 55 ohm bypassed by C_IN; the row q1_zap | hbm.ib_q1_peak_ma at five corners | open: Q1's base takes 114.7 mA at tt and 130 mA and 533 K on the schematic at slow_hot; no q1_zap row yet |
| DR30 | sign-off exceeds CI's bound on two cores | merged fingers (DR32), the eye at 2 ps and hbm at 0.5 ns steps, the cal and startup decks at 5 ns, the cal clock without its kit buffer (each chosen against a tighter run, design notes, CI within its bound); the ledger in `.ci/run` from its own run folders (scripts/ci_ledger.py) | the ledger that `.ci/run` printed in two clean-clone runs (design notes, CI within its bound: Two clean-clone runs) | open: 11,037 and 11,097 core-seconds in the runs of c362304 and 66bf546 (1639 and 1665 s on eight cores), over 10,000, as the host slowed (pending ci-time); 9,060 in the run of 9e8438e an hour before with the same figures (7,670 at 1e8645d; 5,142, 5,585 and 5,495 in the runs of 00f360e, 9274b4b and 8d29ffd) |
| DR31 | R_IN fuses at +1 kV | not built yet: R_IN wide and long (about 40 by 8 um); the row rin_heat with sw_et = 1 on R_IN | rin_heat at five corners | open: R_IN is 10 by 0.5 um; no rin_heat row yet |
| DR32 | the budget's levers were sized in simulated time | the profile in iterations first; then each drawn device's fingers merged into one instance with their capacitance kept (scripts/merge_fingers.py, `extracted =` in every configuration) | the profile of one cal and one eye run at tt; the merged against Magic's fingers at tt and slow_hot; the ledger (design notes, Merged extracted netlists; CI within its bound) | fixed: the figures equal to the last printed digit with and without merging; an eye iteration 2.85 ms against 4.95 ms; the cal run's power-up 26% of its iterations and the search 45% |
| DR33 | the RATE-low response with R_IN bypassed | not built yet (with DR28) | the ac deck's RATE-low peaking and 1-10 GHz dip at five corners | open |
| DR34 | Q1's base-emitter junction reversed at -1 kV | not built yet: gate-off hv NMOS drains from TIA_IN to VSS behind R_IN; the row q1_vbe_rev | q1_vbe_rev at five corners | open |
| DR35 | drawing the other cells doubles every receiver deck | the merged extracted netlist of DR32, in place for the three drawn cells before any further cell is drawn | each deck's iterations and seconds with merged and unmerged cells (design notes, Merged extracted netlists: Receiver and cells) | fixed for the three drawn cells (noise at slow_hot 1,380 against 6,542 iterations, the eye 26,877 points either way at 2.85 against 4.95 ms an iteration); the six cells still to draw (DR26) take it up as they are drawn |
| DR36 | the TIA loop's last unity crossing, near 10 GHz, had 43.9 deg at slow_hot | C_LS 24.8 pF in three devices, not four; every crossing judged (scripts/loop_pm.py) | `loop.pm_deg` at five corners | fixed: 46.94-56.74 deg, slow_hot the worst, run of 00f360e; 46.79-56.82 deg with the receiver's loads (DR37), run of 9e8438e |
| DR37 | the loop bench left out the DAC on VBN; 44.1 deg at crossing slow_rcbcs_hot | loop opened inside rx_top; Q2 Nx 6 | `stability_crossings` (signoff/crossings.toml), `loop.pm_deg` | fixed: 45.63 deg at slow_rcbcs_hot, 46.79 at slow_hot, run of 9e8438e |
| DR38 | CC2's and CLS's Metal5 plates, both wider than 10 um, 0.4 um apart against Mn.f's 0.6 um; the kit's deck reports no error there | CLS placed 0.6 um clear of CC2's plate (layout/tia_core.py) | `signoff run signoff/tia_core.toml` (DRC, LVS); the receiver's decks at every corner | fixed: 0.6 um, DRC 0, LVS match, 22,859 um2; CI run of 9e8438e |
