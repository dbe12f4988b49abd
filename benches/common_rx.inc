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
* Starting guess for the operating point (it moves no solution): Q1's
* temperature rise, about 6 K at 3.9 mA (its thermal node, in kelvin).
* From 0 K, gmin and source stepping lost Q1's self-heating inside the
* TIA loop at some corners (see docs/design-notes.md).
.nodeset v(xrx.xtia.xq1.t)=6
