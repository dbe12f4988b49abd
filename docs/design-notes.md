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
