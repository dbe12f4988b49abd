* ac25: transimpedance of the whole receiver with RATE high (25 Gb/s, DAC at mid-code)
* As benches/ac.sp, with RATE tied to VDDL from the start. An alter of RATE
* after the RATE-low sweep in one deck lost the second operating point at
* slow_hot, which would have voided the RATE-low figures as well (design
* notes, 25 Gb/s benches). Figures:
*   zt25_dbohm    Zt at 100 MHz
*   zt25_rel_db   Zt at 12.5 GHz less Zt at 100 MHz
*   bw25_ghz      the first -3 dB crossing above 100 MHz (none printed if Zt
*                 stays within 3 dB up to 30 GHz)
*   peaking25_db  the largest Zt above 100 MHz less Zt at 100 MHz (0 or more)
*   gd25_max_ps, gd25_max_ghz   the largest group delay of V(OUTP)-V(OUTN)
*                 over 1-20 GHz and its frequency
.include spice/rx_top.spice
.include benches/common_rx.inc
.include benches/guess_xrx.inc
* photodiode: 1 A AC at the mean photocurrent, anode on the pad
ipd vpd pad dc 25u ac 1
* CMP drives one logic input: 5 fF of gate and wire
ccmp cmp 0 5f
* DAC code 100000 (mid-scale); RATE high
xrx pad outp outn cmp vddl 0 0 0 0 0 vddl iref vdd vddl 0 rx_top
* the noise deck's solver settings (its note)
.option pivrel=5e-3 noopiter
.control
op
ac dec 100 1e7 3e10
let zt25 = db(v(outp)-v(outn))
* Zt against frequency (complex, ohm) for the datasheet's plot
let ztc25 = v(outp)-v(outn)
wrdata zt25.dat ztc25
meas ac zt25lf find zt25 at=1e8
meas ac zt25hf find zt25 at=12.5e9
let ztrel = zt25hf - zt25lf
echo "zt25_dbohm = $&zt25lf"
echo "zt25_rel_db = $&ztrel"
* a failed meas keeps the value it had: with no -3 dB crossing up to
* 30 GHz bw25 stays 0 (may_fail) and no figure is printed
let bw25 = 0
let zt25m3 = zt25lf - 3
meas ac bw25 when zt25=zt25m3 cross=1 from=1e8
if bw25 gt 0
  let bw25g = bw25/1e9
  echo "bw25_ghz = $&bw25g"
else
  echo "ac25: no -3 dB crossing up to 30 GHz"
end
meas ac zt25max max zt25 from=1e8 to=3e10
let pk25 = zt25max - zt25lf
if pk25 < 0
  let pk25 = 0
end
echo "peaking25_db = $&pk25"
* group delay from the unwrapped phase, in ps; its largest value over
* 1-20 GHz and the highest frequency where it occurs
let ph25 = cph(v(outp)-v(outn))
let gd25 = -deriv(ph25)/(2*pi)*1e12
let f25 = real(frequency)
let inband25 = (f25 ge 1e9)*(f25 le 20e9)
let gdband25 = gd25*inband25 - 1e6*(1 - inband25)
let gd25pk = vecmax(gdband25)
let gd25pkf = vecmax(f25*(gdband25 eq gd25pk))/1e9
echo "gd25_max_ps = $&gd25pk"
echo "gd25_max_ghz = $&gd25pkf"
.endc
.end
