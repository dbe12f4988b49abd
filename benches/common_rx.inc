* Bench surroundings shared by the receiver's decks: supplies, the bench
* reference, the photodiode's capacitance and the output load.
* Supplies from the corner: {vdd} analog, {vddl} logic.
vdd vdd 0 {vdd}
vddl vddl 0 {vddl}
* photodiode cathode bias, and its 100 fF between cathode and anode (the pad)
vpd vpd 0 {vdd}
cpd vpd pad 100f
* bench reference: 100 uA with 10 Mohm of output resistance
iref vdd iref dc 100u
rref vdd iref 10meg
* 100 ohm differential load (the next chip's termination)
rload outp outn 100
* Starting guess for the operating point (it moves no solution). From the
* all-zero start the first Newton step put IREF, fed by 100 uA into
* 10 Mohm, near 1 kV; the kit's MOS models step without limits, so the
* mirrors drove the HBTs far from any operating point, the self-heating
* HBTs returned a NaN temperature and the solve failed on some corners,
* sections and mismatch samples (docs/design-notes.md, Operating point).
* Here the nets that every deck including this file has at its top: IREF
* (MN0's gate, about 1 V at 100 uA) and the output common mode (VDD less
* 6 mA in 50 ohm). benches/guess_xrx.inc adds the receiver's inner nets
* for the decks that instantiate it as xrx; the loop deck guesses them
* under its own names.
.nodeset v(iref)=1 v(outp)={vdd-0.35} v(outn)={vdd-0.35}
