* noise25: integrated input-referred noise current of the whole receiver, RATE high
* .noise from 10 MHz to 12.5 GHz, input the photodiode current source, output
* V(OUTP,OUTN) into 100 ohm differential; irn25_ua = sqrt of the integrated
* input-referred spectrum. As benches/noise.sp, with RATE tied to VDDL (a
* deck of its own for the reason given in benches/ac25.sp).
.include spice/rx_top.spice
.include benches/common_rx.inc
.include benches/guess_xrx.inc
ipd vpd pad dc 25u ac 1
* CMP drives one logic input: 5 fF of gate and wire
ccmp cmp 0 5f
* DAC code 100000 (mid-scale); RATE high
xrx pad outp outn cmp vddl 0 0 0 0 0 vddl iref vdd vddl 0 rx_top
* solver settings as the noise deck (benches/noise.sp)
.option pivrel=5e-3 noopiter
.control
op
noise v(outp,outn) ipd dec 40 1e7 12.5e9 1
* the input-referred density (A/sqrt(Hz)) for the datasheet's plot
setplot noise1
wrdata noise25_density.dat inoise_spectrum
setplot noise2
let irn25 = inoise_total*1e6
let orn25 = onoise_total*1e3
echo "irn25_ua = $&irn25"
echo "onoise25_mv = $&orn25"
.endc
.end
