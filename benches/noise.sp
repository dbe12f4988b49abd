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
* with no direct iteration first. With 1e-2 the operating point at tt was
* lost in this deck, noise25, ac25, loop and the model's receiver deck once
* CLS moved 0.2 um in tia_core's layout, which reorders its extracted
* devices; 5e-3 reached this deck, noise25, ac25 (nominal and with the
* ctle fault) and the model's deck at every corner (design notes,
* Layout). The ac and loop decks take 2e-2 (their notes).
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
