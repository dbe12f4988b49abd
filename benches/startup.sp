* startup: supplies from 0 to full in 10 us, laser dark, DAC code held at
* the calibration's reset code 100000. settle_us: time after the ramp until
* the supply current (both supplies) stays within 5% and OUTP-OUTN within
* 2 mV of their final values (the mean of the last 0.5 us of a 13 us run)
* (the architecture, Measurements). The run was 16 us; settle_us is at most
* 0.26 us (clean-clone run of 832e66d), so 3 us after the ramp leave the
* final window more than 2 us past the last settling (design notes, CI time
* with the 25 Gb/s mode).
.include spice/rx_top.spice
vdd vdd 0 pwl(0 0 10u {vdd})
vddl vddl 0 pwl(0 0 10u {vddl})
* photodiode, dark: its capacitance on the pad, cathode on the ramping VDD
vpd vpd 0 pwl(0 0 10u {vdd})
cpd vpd pad 100f
* bench reference: ramps with its supply, 10 Mohm of output resistance
iref vdd iref pwl(0 0 10u 100u)
rref vdd iref 10meg
rload outp outn 100
ccmp cmp 0 5f
xrx pad outp outn cmp vddl 0 0 0 0 0 0 iref vdd vddl 0 rx_top
* trapezoidal integration with reltol 1e-4, as the cmp and cal decks: with
* gear the comparator's hysteresis snap just after the ramp stopped the run
* at slow_cold on the schematic cells (docs/design-notes.md, Comparator)
* KLU as the linear solver, as the eye and cal decks (design notes, CI time
* with the 25 Gb/s mode)
.option reltol=1e-4 klu
.control
save v(outp) v(outn) vdd#branch vddl#branch
* at most 5 ns a step, half the fastest regeneration time of the
* comparator's latch, as in the cal deck: at 10 ns settle_us stayed within
* 0.01 us of 2 ns steps at all five corners, extracted and schematic, but
* slow_cold is the corner where a 10 ns step can land the latch on the
* wrong side. The earlier comparator stopped fast_cold at 10 ns (design
* notes, Comparator).
tran 1n 13u 0 5n uic
let idd = -(vdd#branch + vddl#branch)
let vd = v(outp) - v(outn)
meas tran ifin avg idd from=12.5u to=13u
meas tran vdfin avg vd from=12.5u to=13u
let bad = (abs(idd - ifin) gt 0.05*abs(ifin)) + (abs(vd - vdfin) gt 2m)
let tb = time * (bad gt 0)
let tlast = vecmax(tb)
let s = (tlast - 10u)*(tlast gt 10u)*1e6
let ima = ifin*1e3
let vdm = vdfin*1e3
* a run that stops early has no final values: it prints its stop instead
let tend = time[length(time)-1]
if tend < 12.99u
  let stopus = tend*1e6
  echo "startup_stop_us = $&stopus"
else
  echo "settle_us = $&s"
  echo "idd_final_ma = $&ima"
  echo "vd_final_mv = $&vdm"
end
.endc
.end
