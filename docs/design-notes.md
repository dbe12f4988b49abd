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
