* hbm: 1 kV human-body-model zap into the pad of the unpowered receiver, both polarities
*
* The HBM network: 100 pF charged to +1 kV (first run) and -1 kV (second run),
* discharged through 1.5 kohm and 7.5 uH into PAD at t = 0. The receiver is
* unpowered: every node starts at 0 V (uic), VDD and VDDL float with only
* their on-chip capacitance (1 Gohm to VSS gives the solver a DC path and
* nothing else). Outputs into the 100 ohm differential load; the DAC code
* inputs, IREF and CMP to VSS through 1 Mohm.
*
* Prints, over both runs:
*   vin_peak_v      largest |V(TIA_IN) - V(VSS)|, TIA_IN being Q1's base
*   vin_peak_pos_v  the same in the +1 kV run, vin_peak_neg_v in the -1 kV run
*   vdd_peak_v      largest |V(VDD)|
*   ib_q1_peak_ma   largest |base current| of Q1, over both runs
*   ib_q1_peak_pos_ma, ib_q1_peak_neg_ma   the same in the +1 kV and the -1 kV run
*   q1_dtemp_peak   largest temperature rise of Q1 in kelvin (its thermal node),
*                   over both runs: a run can complete while Q1 heats by
*                   hundreds of kelvin, which the silicon would not survive
*   q1_dtemp_pos, q1_dtemp_neg   the same in the +1 kV and the -1 kV run
* A run that stops before its end (the solver gives up) is reported as
* hbm_stop_pos_ns or hbm_stop_neg_ns; its figures then cover only the time
* simulated, so vin_peak_v is not printed.

.include spice/rx_top.spice
.param vhbm=1000
* KLU as the linear solver, as the eye decks (design notes, CI time with the
* 25 Gb/s mode)
.option method=gear reltol=1e-4 klu

chbm HBM 0 100p ic={vhbm}
rhbm HBM H1 1.5k
lhbm H1 PAD 7.5u

xrx PAD OUTP OUTN CMP D5 D4 D3 D2 D1 D0 RATE IREF VDD VDDL 0 rx_top

rvdd VDD 0 1g
rvddl VDDL 0 1g
rload OUTP OUTN 100
rd5 D5 0 1meg
rd4 D4 0 1meg
rd3 D3 0 1meg
rd2 D2 0 1meg
rd1 D1 0 1meg
rd0 D0 0 1meg
rrate RATE 0 1meg
riref IREF 0 1meg
rcmp CMP 0 1meg

.control
set tstop = 400e-9
save v(pad) v(vdd) v(xrx.xtia.tia_in) @q.xrx.xtia.xq1.qnpn13g2[ib] v(xrx.xtia.xq1.t)
let complete = 1

* --- +1 kV
* at most 0.5 ns a step: against 0.2 ns, vin_peak_v moved by 0.3 mV and
* ib_q1_peak_ma by 0.03 mA at tt and slow_hot (design notes, CI within
* its bound)
tran 50p 400n 0 0.5n uic
let tend = time[length(time)-1]
if tend < 0.999*$tstop
  let stopns = tend*1e9
  echo "hbm_stop_pos_ns = $&stopns"
  echo "hbm: the +1 kV run stopped at $&stopns ns; its figures cover only the time simulated"
  let complete = 0
end
let a = vecmax(abs(v(xrx.xtia.tia_in)))
set vin_pos = "$&a"
let a = vecmax(abs(v(vdd)))
set vdd_pos = "$&a"
let a = vecmax(abs(@q.xrx.xtia.xq1.qnpn13g2[ib]))*1e3
set ib_pos = "$&a"
let a = vecmax(v(xrx.xtia.xq1.t))
set dt_pos = "$&a"
set complete_pos = "$&complete"

* --- -1 kV
alterparam vhbm=-1000
reset
save v(pad) v(vdd) v(xrx.xtia.tia_in) @q.xrx.xtia.xq1.qnpn13g2[ib] v(xrx.xtia.xq1.t)
tran 50p 400n 0 0.5n uic
let complete = $complete_pos
let tend = time[length(time)-1]
if tend < 0.999*$tstop
  let stopns = tend*1e9
  echo "hbm_stop_neg_ns = $&stopns"
  echo "hbm: the -1 kV run stopped at $&stopns ns; its figures cover only the time simulated"
  let complete = 0
end
let vin_neg = vecmax(abs(v(xrx.xtia.tia_in)))
let vdd_neg = vecmax(abs(v(vdd)))
let ib_neg = vecmax(abs(@q.xrx.xtia.xq1.qnpn13g2[ib]))*1e3
let dt_neg = vecmax(v(xrx.xtia.xq1.t))

let vin_pos = $vin_pos
let vdd_pos = $vdd_pos
let ib_pos = $ib_pos
let dt_pos = $dt_pos
let vin_peak = vin_pos
if vin_neg > vin_pos
  let vin_peak = vin_neg
end
let vdd_peak = vdd_pos
if vdd_neg > vdd_pos
  let vdd_peak = vdd_neg
end
let ib_peak = ib_pos
if ib_neg > ib_pos
  let ib_peak = ib_neg
end

let dt_peak = dt_pos
if dt_neg > dt_pos
  let dt_peak = dt_neg
end

if complete > 0.5
  echo "vin_peak_v = $&vin_peak"
end
echo "vin_peak_pos_v = $&vin_pos"
echo "vin_peak_neg_v = $&vin_neg"
echo "vdd_peak_v = $&vdd_peak"
echo "ib_q1_peak_ma = $&ib_peak"
echo "ib_q1_peak_pos_ma = $&ib_pos"
echo "ib_q1_peak_neg_ma = $&ib_neg"
echo "q1_dtemp_peak = $&dt_peak"
echo "q1_dtemp_pos = $&dt_pos"
echo "q1_dtemp_neg = $&dt_neg"
.endc
.end
