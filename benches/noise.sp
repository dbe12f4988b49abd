* noise: integrated input-referred noise current of the whole receiver
* .noise from 10 MHz to 5 GHz, input the photodiode current source, output
* V(OUTP,OUTN) into 100 ohm differential; irn_ua = sqrt of the integrated
* input-referred spectrum (the architecture, Measurements).
.include spice/rx_top.spice
.include benches/common_rx.inc
.include benches/guess_xrx.inc
ipd vpd pad dc 25u ac 1
* CMP drives one logic input: 5 fF of gate and wire
ccmp cmp 0 5f
xrx pad outp outn cmp vddl 0 0 0 0 0 0 iref vdd vddl 0 rx_top
* Sparse's relative pivot threshold 5e-3 (default 1e-3), and gmin stepping
* with no direct iteration first: with the present netlists it reaches
* this deck, noise25, ac25 (nominal and with the ctle fault), the model's
* receiver deck and the ctle bench at every corner, where 1e-2 lost tt
* (design notes, Layout). The solver's path follows the order of the
* extracted devices, so a layout change that reorders them needs these
* decks rerun at every corner. The ac and loop decks take 2e-2 (their
* notes).
.option pivrel=5e-3 noopiter
.control
op
noise v(outp,outn) ipd dec 40 1e7 5e9 1
* the input-referred density (A/sqrt(Hz)) for the datasheet's plot
setplot noise1
wrdata noise_density.dat inoise_spectrum
setplot noise2
let irn = inoise_total*1e6
let orn = onoise_total*1e3
echo "irn_ua = $&irn"
echo "onoise_mv = $&orn"
.endc
.end
