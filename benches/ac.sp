* ac: transimpedance and -3 dB bandwidth of the whole receiver (DAC at mid-code)
* Zt = |V(OUTP)-V(OUTN)| / I_pd into 100 ohm differential: zt_dbohm at 100 MHz,
* bw_ghz the first -3 dB crossing above it (the architecture, Measurements).
* RATE low (10 Gb/s); benches/ac25.sp has RATE high.
* Datasheet figures (no row of their own):
*   rin_ohm       the TIA's input resistance at 100 MHz as the line sees it at
*                 N2. The current that reaches N2 from the line is the current
*                 of L2 (an ideal inductor of rx_line, in series with its Q
*                 resistor), so I_L2 / V(N2) is the admittance of everything
*                 on N2: tia_core's input and esd_sec2. rin_ohm = 1 / its real
*                 part: esd_sec2 is a junction capacitance whose only loss is
*                 the kit's junction series resistance, under 1e-5 of the
*                 TIA's conductance at 100 MHz, and the TIA's input
*                 capacitance adds only to the imaginary part.
*   zt1g_dbohm    Zt at 1 GHz
*   peaking_db    the largest Zt above 100 MHz less Zt at 100 MHz (0 or more)
*   gd_spread_ps  largest less smallest group delay of V(OUTP)-V(OUTN),
*                 -d(phase)/d(omega), over 1-8 GHz
*   gd_max_ps, gd_max_ghz   the largest group delay over 1-20 GHz and its
*                 frequency (the line's ringing, design review DR18)
.include spice/rx_top.spice
.include benches/common_rx.inc
.include benches/guess_xrx.inc
* photodiode: 1 A AC at the mean photocurrent, anode on the pad
ipd vpd pad dc 25u ac 1
* CMP drives one logic input: 5 fF of gate and wire
ccmp cmp 0 5f
xrx pad outp outn cmp vddl 0 0 0 0 0 0 iref vdd vddl 0 rx_top
* Sparse, ngspice's default solver, as the noise deck: with KLU the operating
* point at tt failed, nominal and with RF's w and l exchanged, where Sparse
* converges (design notes, Operating point: The bleed's resistor)
* Sparse's relative pivot threshold 2e-2 (default 1e-3), and gmin stepping
* with no direct iteration first. The loop deck takes this setting too,
* the other Sparse decks 5e-3 (benches/noise.sp, its note); with 1e-2 here
* the faulted receiver of
* rf_w_l_swapped lost its operating point at slow_hot once Q2 of tia_core
* had six emitters, and 2e-2 was one of two settings of nine under which the
* nominal and the three faulted ac decks all reached their figures at five
* corners (design notes, TIA loop with the receiver's loads)
.option pivrel=2e-2 noopiter
.control
op
ac dec 100 1e7 3e10
let zt = db(v(outp)-v(outn))
* Zt against frequency (complex, ohm) for the datasheet's plot
let ztc = v(outp)-v(outn)
wrdata zt.dat ztc
meas ac zt100 find zt at=1e8
let zt3 = zt100 - 3
meas ac bw when zt=zt3 cross=1 from=1e8
let bwg = bw/1e9
echo "zt_dbohm = $&zt100"
echo "bw_ghz = $&bwg"
* input resistance at N2 (see above)
let yn2 = i(l.xrx.xline.l2)/v(xrx.n2)
let rin = 1/real(yn2)
meas ac rin100 find rin at=1e8
echo "rin_ohm = $&rin100"
meas ac zt1g find zt at=1e9
echo "zt1g_dbohm = $&zt1g"
meas ac ztmax max zt from=1e8 to=3e10
let pk = ztmax - zt100
if pk < 0
  let pk = 0
end
echo "peaking_db = $&pk"
* group delay from the unwrapped phase, in ps
let ph = cph(v(outp)-v(outn))
let gd = -deriv(ph)/(2*pi)*1e12
meas ac gdmax max gd from=1e9 to=8e9
meas ac gdmin min gd from=1e9 to=8e9
let gds = gdmax - gdmin
echo "gd_spread_ps = $&gds"
* largest group delay over 1-20 GHz and where: the points outside the band
* are pushed far down, and the frequency is the highest point at the maximum
let f = real(frequency)
let inband = (f ge 1e9)*(f le 20e9)
let gdband = gd*inband - 1e6*(1 - inband)
let gdpk = vecmax(gdband)
let gdpkf = vecmax(f*(gdband eq gdpk))/1e9
echo "gd_max_ps = $&gdpk"
echo "gd_max_ghz = $&gdpkf"
.endc
.end
