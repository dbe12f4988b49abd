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
