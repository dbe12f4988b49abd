* cal (second stage, before the calibration logic exists): the untrimmed
* offset, the DAC's end points, and the offset at mid-code in light.
* Laser dark, a power-up to the operating point (supplies ramped in 2 us),
* then from T0 = 5 us the code from bench sources (the architecture,
* Measurements and Offset in light); times below are after T0:
*   0-20 ns      code 100000 (mid-scale), dark
*   20-40 ns     code 000000
*   40-60 ns     code 111111
*   60 ns        code 100000 again
*   70 ns        25 uA DC through the photodiode model, held to 600 ns
* Figures (means of OUTP-OUTN):
*   offset_pre_mv   mid-code, dark, 15-20 ns
*   dac_low_mv      code 000000, 35-40 ns
*   dac_high_mv     code 111111, 55-60 ns
*   dac_step_mv     (dac_high_mv - dac_low_mv) / 63
*   dac_spare_mv    min(-dac_low_mv, dac_high_mv) - dac_step_mv: the code
*                   that cancels the offset lies inside the range with a
*                   step to spare when this is >= 0 (design review DR5)
*   offset_light_mv mid-code, 25 uA DC, 550-600 ns
*   offset_shift_mv offset_light_mv - offset_pre_mv (design review DR17)
* The light case comes from the same operating point: the reference
* low-pass (about 2.3 MHz) settles with a 52 ns constant at tt in this
* deck's waveform (about 20% more with wcs passives), within 0.01 mV by
* 500 ns. A second operating point at 25 uA failed on every tt sample
* tried (design notes, Mismatch and offset).
.include spice/rx_top.spice
* The receiver powers up in the deck itself: supplies, the bench reference
* and the photodiode's cathode ramp from 0 in 2 us (uic), and the code
* sequence starts at T0 = 5 us, once the rail clamp's trigger (tau about
* 0.5 us) has let go. A power-up reaches the dark operating point on every
* sample where the solver's operating point did not (design notes,
* Operating point).
.param t0=5u
vdd vdd 0 pwl(0 0 2u {vdd})
vddl vddl 0 pwl(0 0 2u {vddl})
vpd vpd 0 pwl(0 0 2u {vdd})
cpd vpd pad 100f
* bench reference: 100 uA with 10 Mohm of output resistance, ramped
iref vdd iref pwl(0 0 2u 100u)
rref vdd iref 10meg
* 100 ohm differential load (the next chip's termination)
rload outp outn 100
* photodiode: DC photocurrent from VPD into the pad (anode), 0 then 25 uA
ipd vpd pad pwl(0 0 {t0+70n} 0 {t0+70.1n} 25u)
* CMP drives one logic input: 5 fF of gate and wire
ccmp cmp 0 5f
* DAC code at VDDL levels: PWL sources with 100 ps edges through 300 ohm
* (a logic driver's output resistance) into the level shifters' inputs.
* D5: 1 (ramping with VDDL), 0 (T0+20 to T0+40 ns), 1 (from T0+40 ns);
* D4..D0: 0, 1 (T0+40 to T0+60 ns), 0.
vd5 s5 0 pwl(0 0 2u {vddl} {t0+20n} {vddl} {t0+20.1n} 0 {t0+40n} 0 {t0+40.1n} {vddl})
vd4 s4 0 pwl(0 0 {t0+40n} 0 {t0+40.1n} {vddl} {t0+60n} {vddl} {t0+60.1n} 0)
vd3 s3 0 pwl(0 0 {t0+40n} 0 {t0+40.1n} {vddl} {t0+60n} {vddl} {t0+60.1n} 0)
vd2 s2 0 pwl(0 0 {t0+40n} 0 {t0+40.1n} {vddl} {t0+60n} {vddl} {t0+60.1n} 0)
vd1 s1 0 pwl(0 0 {t0+40n} 0 {t0+40.1n} {vddl} {t0+60n} {vddl} {t0+60.1n} 0)
vd0 s0 0 pwl(0 0 {t0+40n} 0 {t0+40.1n} {vddl} {t0+60n} {vddl} {t0+60.1n} 0)
rd5 s5 d5 300
rd4 s4 d4 300
rd3 s3 d3 300
rd2 s2 d2 300
rd1 s1 d1 300
rd0 s0 d0 300
xrx pad outp outn cmp d5 d4 d3 d2 d1 d0 iref vdd vddl 0 rx_top
* trapezoidal integration with reltol 1e-4, as the cmp deck: gear (reltol
* 1e-4) and trapezoidal with the default reltol each stopped on one sample
* at the comparator's hysteresis snap when the code crossed the offset
* (design notes, Mismatch and offset)
.option reltol=1e-4
.control
save v(outp) v(outn)
* one transient from zero (uic): the power-up, then the code sequence from
* T0 = 5 us (the windows below are T0 + 15-20 ns, T0 + 35-40 ns, T0 +
* 55-60 ns and T0 + 550-600 ns); at most 1 ns a step, shorter at the PWL
* edges
tran 10p 5.6u 0 1n uic
let vd = v(outp) - v(outn)
meas tran vpre avg vd from=5.015u to=5.020u
meas tran vlow avg vd from=5.035u to=5.040u
meas tran vhigh avg vd from=5.055u to=5.060u
meas tran vlight avg vd from=5.550u to=5.600u
let pre = vpre*1e3
let low = vlow*1e3
let high = vhigh*1e3
let step = (high - low)/63
let spare = -low
if high < spare
  let spare = high
end
let spare = spare - step
let light = vlight*1e3
let shift = light - pre
echo "offset_pre_mv = $&pre"
echo "dac_low_mv = $&low"
echo "dac_high_mv = $&high"
echo "dac_step_mv = $&step"
echo "dac_spare_mv = $&spare"
echo "offset_light_mv = $&light"
echo "offset_shift_mv = $&shift"
.endc
.end
