# Design notes

Each design failure met on the way, with its cause and fix; each attempt at a
missed limit, with what was tried and the figure it gave. Figures name the run
that made them and whether they come from the schematic, an extracted layout
or the model.

## Receiver (tia_core, ref_lpf, postamp, offset_dac, lvl_shift, bias_tree, rx_top)

- **VBN at 0 V in the first bias tree.** Cause: IREF fed a node that no
  device's gate shared: the reference diode was drawn on VBN, not on IREF.
  Fix: the diode MN0 sits on IREF, and VBN is IREF through an RC filter
  (5.2 kohm, 0.6 pF). Scratch operating point, schematic, tt.
- **Ic1 of 6.7 mA and then 76 dBohm of peaking at 17 GHz.** Cause: X is
  pinned by the loop (X = VBE1 + V_LS + VBE2), so RC alone sets the current
  through it: RC = 65 ohm gave 6.3 mA; RC = 400 ohm with the 1.9 mA bleed
  gave a loop gain near 35 and a resonance of the input capacitance with
  the loop. Fix: RC = 270 ohm (loop gain 17 at tt, 12.6-21 over the
  corners) and C_F = 10 fF across R_F. Scratch AC sweeps, schematic, tt:
  peaking gone, bandwidth 11.8 GHz with stand-in 65 fF sections.
- **No place to open the TIA loop for Tian's method.** Cause: the whole loop
  (Q1, Q1C, Q2, R_LS, R_F) lay inside tia_core, and a deck can't insert a
  probe inside a cell. Fix: tia_core has a port FB, the far end of the
  feedback network; rx_top joins OUT and FB on TIA_OUT, and the loop bench
  puts its probe between them.
- **The loop bench's operating point failed.** Cause: CMP left floating in a
  bench without the comparator (singular matrix). Fix: CMP's load is each
  receiver deck's own, not the shared bench surroundings.
- **ngspice read `(vce > m)` as a redirection.** Fix: `gt` in the eye deck.
- **The receiver's operating point failed once the comparator was in.**
  First reading: the comparator's hysteresis pair makes a bistable node
  pair. `rshunt=1e9` in the configuration's [spice] options let ac and
  noise run at tt (71.43 dBohm, 0.408 uA), but the full `signoff run` then
  failed the operating point at slow_cold (ac, noise, eye) and elsewhere.
  Cause, found in scratch operating points of the ac deck (schematic):
  the hysteresis pair shrunk to w = 0.5 um still failed at slow_cold; every
  HBT with self-heating off (selft = 0) converged at tt in 2 s; self-heating
  kept in Q1 alone failed, kept in the comparator, bias tree, post-amp, Q1C
  or Q2 alone converged. So the solver loses Q1's thermal node inside the
  TIA loop when it starts from 0 K; rshunt only moved which corner failed
  (without it slow_cold converged and tt did not). Tried: a 3 ohm emitter
  resistor on Q1 (converged at tt, slow_cold, fast_hot, tt only through
  source stepping; not taken, it costs loop gain); a trickle of 4.5 uA into
  the bias stack (no change). Fix: a `.nodeset` of Q1's temperature rise
  (6 K, its value at tt) in the decks' shared surroundings, which moves no
  solution; rshunt removed. Scratch operating points then converged at all
  five corners.

## Benches

- **The loop bench's t100_db was the linear loop gain at 25 MHz.** Cause:
  point 40 of a sweep of 100 points a decade from 10 MHz, with no dB.
  Fix: point 100 (100 MHz), in dB: 24.7 dB at tt (`signoff sim ... loop
  --corner tt`, schematic). The loop-gain figures of 12.6-21 quoted above
  came from the old line (linear, 25 MHz); the gain is flat there.

## Planted faults (tests/faults/)

- **rf_w_l_swapped was not caught.** With RF's w and l exchanged zt fell to
  56.0-57.8 dBohm at four corners, but at slow_hot the faulted receiver had
  no operating point in ngspice (gmin, source stepping and transient op
  failed; scratch runs with Q1's thermal nodeset at 3, 6, 10 and 15 K
  failed too; without it gmin and source stepping failed and the scratch
  run was stopped during the transient op), so zt gave no value there and
  signoff found no
  item of spec:zt going from pass to fail (`.ci/run` on a clean clone,
  schematic). It stays in as a listed miss in `signoff/pending`. Added:
  cf_decimal_slip (C_F typed at 26 um for 2.6 um), which leaves the
  operating point alone: bw 0.188 GHz at slow_hot (`signoff sim ... ac` on
  a patched clone, schematic), zt still met.

## Comparator (comparator, the cmp bench)

- **The cmp bench stopped at the trip point** (tt, 4.13 us, "timestep too
  small" in an input HBT, Q1P[127]) with `method=gear reltol=1e-4`. Scratch
  runs of the same deck (schematic, tt): every comparator HBT with
  self-heating off ran through (diagnosis only); trapezoidal integration
  with reltol 1e-4 ran through; gear with the default reltol ran through;
  50 fF more on O3P/O3N ran through (resolve 7.2 ns instead of 6.9). First
  fix: the deck uses trapezoidal integration (`signoff sim ... cmp --corner
  tt`, schematic: resolve_ns 6.91, hyst_mv 0.279, offset_mv 0.0004 with no
  mismatch, idd_ma 0.83).
- **The startup bench stopped at fast_cold** (10.1 us, just after the ramp,
  "timestep too small" in the comparator's Q3N, gear, reltol 1e-4), and
  printed a settle time from the part it had run. Scratch runs of that deck
  (schematic, fast_cold): trapezoidal integration gave settle_us 0.070;
  50 fF ideal capacitors on O3P and O3N with gear gave 0.071. Likely cause:
  the hysteresis snap of
  S3 (5 fF on O3P/O3N) is faster than the solver follows with the HBTs'
  self-heating. Tried: (1) CHP and CHN, 50 fF MIM (cap_cmim) on O3P and
  O3N: the cmp bench ran (resolve_ns 7.24, tt) but startup still stopped
  at fast_cold at 10.1 us; (2) the startup deck integrating trapezoidally:
  fast_cold ran (settle_us 0.070) but slow_cold then stopped at 10.14 us.
  A scratch matrix of the startup deck cut at 10.6 us (schematic, five
  corners, trapezoidal and gear): the comparator as it was stopped at
  slow_cold (trapezoidal) and fast_cold (gear); the MIM pair stopped at
  fast_cold (gear); ideal 50 fF and the hysteresis pair at half width
  ran all ten. Fix: MHP and MHN at w = 20 um (gm x R3 still above 1):
  hysteresis 0.10 mV at the input instead of 0.28, resolve_ns 6.37 (cmp
  deck, trapezoidal, tt, scratch); the startup deck keeps gear and prints
  startup_stop_us instead of figures when a run stops.

## PRBS7 and eye measurement (scripts/)

- **Phase printed as 262.99999 ps.** Cause: latency x 1e12 in floating
  point. Fix: the phase is rounded to the 1 ps grid.
- **A swapped-polarity test gave 179 wrong bits, not 254.** Cause: on an
  inverted signal the best phase falls near a crossing. Fix: the test uses a
  flat-top stimulus, whose best phase is the bit's flat top, plus a separate
  test that the eye stays negative.

## ESD network (esd_sec1, esd_sec2, rail_clamp) and the hbm bench

Scratch runs on the schematics; hbm at tt on the whole receiver.

- **Gate-off MOS sections weak under HBM.** Cause: the kit's MOS model puts
  about 400 ohm per 10 um of width in series with each drain junction, with
  no instance parameter to reach it. Tried: pairs of ng=2 copies at minimum
  L (sec1 72.8 fF, sec2 60.8 fF at 0.9 V, tt). Figure: at -1 kV TIA_IN
  follows N2 to about -9 V (8.5-9.4 V over the corners). A scratch copy of
  the model without those resistances gave +1.54 V / -0.99 V, so the cells
  are not the limit; with the kit's model 2.5 V needs about 420 fF per
  section, against the 50-80 fF budget of the bandwidth row. Stretch row
  hbm stays pending.
- **+1 kV zap: Q1 (and the comparator's Q3N) self-heating runs away and the
  solver stops at about 6.2 ns.** Cause: N2 near 6 V drives about 0.2 A
  through R_IN into Q1's base. R_IN at 20 ohm did not stop it. The deck
  withholds vin_peak_v when a run stops early.
- **Clamp at 6.0 mm gave VDD 1.54 V at 0.67 A (tt).** Fix: 6.6 mm gives
  1.49 V at tt; still 1.57 V (slow_cold) and 1.65 V (slow_hot), which would
  need about 9 mm (8.6 mm gave 1.515 V).
- **VDD reached 2.0 V in the first ns of a 0.67 A edge.** Cause: a 200 um
  inverter PMOS is too weak while VDD is still low. Fix: 600 um, 1.72 V.
- **sec1 80.4 fF at slow_hot with 6 PMOS pairs.** Fix: 5 pairs, 76 fF.
- **+1 kV zap over the corners (`signoff sim ... hbm`, schematic, cells as
  they stand, R_IN 10u/0.5u).** The +1 kV run stops at every corner with
  Q1's thermal node 523-531 K above ambient; the solver names the
  comparator's Q3N, but with Q1's self-heating off (diagnosis only) both
  runs complete. A run can also complete while Q1 heats by hundreds of
  kelvin, so the deck now prints q1_dtemp_peak as well.

  | corner | +1 kV stops at | ib_q1_peak_ma | q1_dtemp_peak | vin_peak_neg_v | vdd_peak_v |
  |---|---|---|---|---|---|
  | tt | 6.16 ns | 215 | 523 | 8.78 | 1.26 |
  | slow_cold | 5.77 ns | 215 | 524 | 9.14 | 1.37 |
  | slow_hot | 5.69 ns | 214 | 531 | 9.23 | 1.31 |
  | fast_cold | 6.65 ns | 223 | 529 | 8.32 | 1.18 |
  | fast_hot | 6.38 ns | 223 | 527 | 8.53 | 1.12 |

- **A larger R_IN trades Q1's base current against the bandwidth row.**
  Cause: R_IN adds to the TIA's input resistance, R_IN + RF/(A+1), which
  terminates the input line. Scratch, schematic, tt, sections as they
  stand; hbm +1 kV run alone, ac and noise decks (R_IN with rppd's contact
  resistance, 35 ohm um at each end):

  | R_IN (w/l) | +1 kV run | Ib peak | Q1 rise | bw_ghz | irn_ua |
  |---|---|---|---|---|---|
  | 20 ohm (10u/0.5u) | stops 6.2 ns | 216 mA | 530 K | 11.39 | 0.408 |
  | 40 ohm (10u/1.27u) | stops 9.2 ns | 173 mA | 524 K | 9.80 | 0.449 |
  | 59 ohm (10u/2.0u) | stops 15.6 ns | 141 mA | 530 K | | |
  | 75 ohm (10u/2.6u) | | | | 5.02 | 0.517 |
  | 80 ohm (10u/2.8u) | completes | 114 mA | 415 K | | |
  | 101 ohm (10u/3.6u) | | | | 3.46 | 0.566 |
  | 126 ohm (2u/0.7u) | completes | 78 mA | 228 K | 2.77 | 0.607 |
  | 330 ohm (1u/1u) | completes | 32 mA | 71 K | 1.17 | 0.933 |

  30 mA needs about 330 ohm (N2 then peaks at 12.0 V), where the bandwidth
  is 1.2 GHz. The ac and noise operating points failed in scratch with R_IN
  at 59 ohm and above ("timestep too small" in the bias tree's QB2); the
  figures at 75-126 ohm come from runs started from nodesets taken from the
  tt operating point of the cells as they stand. R_IN stays 10u/0.5u.
- **Sections rebalanced toward the PMOS diode, with narrower drains.**
  Cause of N2 at 6-12 V: the kit's hv MOS model cards set the drain
  junction's series resistance to 5000 l/w ohm (about 200 ohm a 10 um
  pair at l = 0.4 um), so a section's current per fF is fixed by the kit
  and by the drain's capacitance per um alone. Narrowing the drain stripe
  from 0.8 um to the kit's 0.38 um inner diffusion (ad 1.9p, pd 10.76u)
  takes a pair from 6.0 to 4.5 fF (NMOS) and from 4.2 to 3.0 fF (PMOS) at
  0.9 V (scratch, tt). Tried (scratch, schematic):
  - sec2 with 4 NMOS and 12 PMOS pairs (wide drains), R_IN 80 ohm, tt: N2
    9.1 V, Ib 91 mA, Q1 +284 K; -1 kV 9.10 V on TIA_IN.
  - both sections 8 NMOS and 12 PMOS narrow pairs, 77.9 fF each at
    slow_hot (74.4 at fast_cold). R_IN 20 ohm, tt: the +1 kV run stops at
    10.7 ns (163 mA, N2 6.1 V); -1 kV 8.15 V; bw 11.71 GHz, irn 0.418 uA.
    R_IN 40 ohm: the +1 kV run completes at all five corners with 118-123 mA
    and Q1 at +404 to +515 K, which the silicon would not survive (-1 kV:
    7.58-8.46 V on TIA_IN, Ib under 0.7 mA); bw 9.93
    GHz (tt), 6.55 (slow_cold), 6.26 (slow_hot), so the 7 GHz stretch is
    lost; irn 0.463 (tt), 0.470 (slow_cold), 0.547 uA (slow_hot); the
    fast_hot operating point failed in scratch. R_IN 80 ohm, tt: N2 7.5 V,
    73 mA, +203 K; -1 kV 7.77 V.

  Result: within 50-80 fF a section and the bandwidth row, Q1's base
  current stays above about 70 mA. 30 mA through 40 ohm would need N2 at
  about 2.5 V while 0.67 A flows; N2 cannot fall below VDD (1.1-1.5 V) plus
  a diode drop, which leaves under 1 ohm for the whole network: about
  2 mm of PMOS junction with this model (about 2200 ohm um, from the
  80 ohm run), some 650 fF even with narrow drains.
  Cells unchanged; the hbm row stays pending and the +1 kV run stops.

## Layout (esd_sec1, esd_sec2, tia_core; layout/*.py)

Drawn with the kit's PCells by `make layout`; checked with `signoff run
signoff/esd_sec1.toml` (and esd_sec2, tia_core): zero DRC errors in the
kit's deck and an LVS match for all three. Figures below are from those
runs and from `signoff sim`, on the extracted layout unless marked
schematic.

- **Guard rings drawn beside the arrays, not round them (first DRC run of
  esd_sec1: 20 rule groups).** Cause: the array routine returned its box as
  (x1, x2, y1, y2) and the ring routine read (x1, y1, x2, y2). Fix: one box
  order; the rings' four tap PCells overlap at the corners, with lengths
  of 0.32 + 0.34 n um so that their contacts coincide there.
- **Min. area of Metal2-Metal4 (M2.d, M3.d, M4.d) under the stacks to
  TopMetal1, and Via2 off the 5 nm grid.** Cause: one via a level gave
  pads under 0.144 um2; stacks centred in boxes with half-grid centres
  (the npn13G2's emitter strap). Fix: 2 x 2 vias below TopVia1, every
  metal of a stack drawn over its box, placements snapped to 5 nm.
- **NBL.b (nBuLay notch) at MB's ntap bus.** Cause: the N-well drawn over
  MB and its tap stopped 0.07 um short of the PCell's own well, and the
  deck grows an nBuLay from the well (shrunk 1.495, grown 0.495 um), which
  then had a notch against the ntap1's drawn nBuLay. Fix: well and thick
  oxide take the PCell's extent.
- **M1.b and M2.b notches.** Cause: the ptap bus metal 0.07 um narrower
  than the ptap1's own; C_F's TopMetal1 stack pad hanging below the TAP
  trunk between MT's drain straps. Fix: the bus metal matches the tap's;
  the stack moved beside C_F onto its own Metal2 column.
- **TM1.a at C_F.** Cause: the TopMetal1 arm from C_F's upper plate met the
  plate below its top edge, a neck under 1.64 um. Fix: the arm spans the
  plate's top 1.64 um.
- **The rf_w_l_swapped fault's layout shorted OUT to FB.** Cause: R_LS was
  placed at RF's height, so with RF 1 um long its FB stack landed on Q2's
  emitter strap (found with the patched copy's `signoff run ... --only
  drc,lvs`). Fix: R_LS sits on the TAP trunk, C_F at a fixed place, RF and
  R_IN to its left; both circuit faults' layouts are DRC-clean and match
  their patched schematics.
- **Wiring against the old estimates.** The sections' IO carries 23 fF of
  wiring in esd_sec1 (Magic: 7.5 fF to VDD, 15.1 fF to VSS) and 19 fF in
  esd_sec2, against the 4 fF once estimated; the drain metal (0.8 um stripes, Metal2 straps, a
  3 um Metal2/Metal3 bus) is kept for the HBM current. Section capacitance
  at 0.9 V (cap bench, five corners): esd_sec1 74.9-80.8 fF (77.6 at tt),
  esd_sec2 61.5-66.5 fF (63.8 at tt); the schematics without wire loads
  give 66.5-71.7 and 54.9-59.2 fF. The extracted figure is less than
  schematic plus wiring; not resolved here: the extracted devices carry
  pre_layout = 0, which shortens the kit model's gate overlap (lov), a
  likely part of it.
  esd_sec1 at slow_hot is 0.8 fF over the 80 fF figure in its schematic's
  budget text. tia_core (Magic, total to all nets): TIA_IN 6.1 fF
  (estimate 8), X 6.2 fF (10), C1 38.6 fF (5: MB's drain straps beside its
  source straps and gates), TAP 84 fF (5: MT's 20 drain straps; TAP also
  carries CLS, 5.4 pF).
- **Core's transimpedance (zt bench: 50 ohm AC-coupled source, bias_tree,
  OUT loaded by ref_lpf and the post-amp).** 61.0-62.4 dBohm over the five
  corners, schematic and extracted within 0.02 dB.
- **Receiver at tt with the three cells extracted** (`signoff sim
  signoff/cutoffset_tia.toml ac|noise --corner tt`; the other cells
  schematic): zt 71.44 dBohm, bw 11.59 GHz, irn 0.410 uA. All schematic,
  without the removed wire estimates: 71.43 dBohm, 11.61 GHz, 0.400 uA.
  Other corners not run here.
- **Q1's thermal nodeset in the tia_core bench.** With the extracted core,
  signoff writes `.nodeset v(xtia.xq1.t)` as `v(xtia.xq1_t)`, which
  ngspice ignores (a warning); the operating point converged at all five
  corners without it. In the receiver's decks the name
  `xrx.xtia.xq1.t` was kept.
