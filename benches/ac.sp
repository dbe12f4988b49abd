* ac: transimpedance and -3 dB bandwidth of the whole receiver (DAC at mid-code)
* Zt = |V(OUTP)-V(OUTN)| / I_pd into 100 ohm differential: zt_dbohm at 100 MHz,
* bw_ghz the first -3 dB crossing above it (the architecture, Measurements).
.include spice/rx_top.spice
.include benches/common_rx.inc
* photodiode: 1 A AC at the mean photocurrent, anode on the pad
ipd vpd pad dc 25u ac 1
* CMP drives one logic input: 5 fF of gate and wire
ccmp cmp 0 5f
xrx pad outp outn cmp vddl 0 0 0 0 0 iref vdd vddl 0 rx_top
.control
op
ac dec 40 1e7 3e10
let zt = db(v(outp)-v(outn))
meas ac zt100 find zt at=1e8
let zt3 = zt100 - 3
meas ac bw when zt=zt3 cross=1 from=1e8
let bwg = bw/1e9
echo "zt_dbohm = $&zt100"
echo "bw_ghz = $&bwg"
.endc
.end
