* cmp: the comparator alone - resolve time, offset, hysteresis, supply current
*
* Inputs: INP and INN through 25 ohm a side (the post-amplifier's source
* impedance) from a common mode of VDD - 0.36 V, with a differential
* stimulus vd (INP - INN = vd). VBN from the receiver's reference diode
* (hv NMOS w=20u l=1u ng=4) fed by 100 uA with 1 Mohm across the source.
* Load: one standard cell input (sg13g2_buf_1) at VDDL.
*
* Stimulus (fixed PWL, no noise):
*   0-300 ns    vd = -10 mV: OUT settles low; idd_ma is averaged 200-300 ns
*   300-500 ns  vd = -1 mV
*   500 ns      step to +1 mV (20 ps): resolve_ns = OUT crossing VDDL/2 - 500 ns,
*               valid only if it comes before 700 ns
*   700-900 ns  vd = -10 mV again, then -3 mV
*   1.0-7.0 us  ramp -3 mV -> +3 mV (1 mV/us): trip point up
*   7.2-13.2 us ramp +3 mV -> -3 mV: trip point down
*   offset_mv = mean of the two trip points, hyst_mv = up - down
* At 1 mV/us a 10 ns decision lag moves each trip point by 0.01 mV.
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

VDD vdd 0 {vdd}
VDDL vddl 0 {vddl}

* bias: 100 uA into the reference diode, 1 Mohm source impedance
IREF 0 vbn 100u
RREF vbn 0 1meg
XMREF vbn vbn 0 0 sg13_hv_nmos w=20u l=1u ng=4 m=1

* inputs
VCM cm 0 {vdd-0.36}
VD vd 0 pwl(0 -10m 300n -10m 300.02n -1m 500n -1m 500.02n 1m 700n 1m 700.02n -10m
+ 900n -10m 900.02n -3m 1u -3m 7u 3m 7.2u 3m 13.2u -3m 13.4u -3m)
EP sp cm vd 0 0.5
EN sn cm vd 0 -0.5
RSP sp inp 25
RSN sn inn 25

XDUT inp inn out vdd vddl 0 vbn comparator
XLOAD y out vddl 0 sg13g2_buf_1

* trapezoidal, not gear: with gear and reltol 1e-4 the run stopped at the
* trip point (timestep too small in an input HBT, tt); see docs/design-notes.md
.option reltol=1e-4

.control
save v(out) v(vd) i(vdd) v(vddl)
* max step 2 ns: with 10 ns steps through the slow ramp the hysteresis
* snap can stop the run ("timestep too small")
tran 0.1n 13.4u 0 2n
let vhalf = 0.5*v(vddl)[0]
meas tran idd avg i(vdd) from=200n to=300n
meas tran tres when v(out)=$&vhalf rise=1 td=500n
meas tran tup when v(out)=$&vhalf rise=1 td=1u
meas tran vup find v(vd) at=tup
meas tran tdn when v(out)=$&vhalf fall=1 td=7.2u
meas tran vdn find v(vd) at=tdn
let idd_ma = -idd*1e3
echo "idd_ma = $&idd_ma"
if tres < 700n
  let resolve_ns = (tres - 500.02n)*1e9
  echo "resolve_ns = $&resolve_ns"
end
if tup < 7u
  if tdn < 13.2u
    let offset_mv = (vup + vdn)/2*1e3
    let hyst_mv = (vup - vdn)*1e3
    echo "offset_mv = $&offset_mv"
    echo "hyst_mv = $&hyst_mv"
  end
end
.endc
.end
