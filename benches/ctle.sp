* ctle: gain and boost in both modes, in the whole receiver as the ac deck builds it
.include spice/rx_top.spice
.include benches/common_rx.inc
.include benches/guess_xrx.inc
ipd vpd pad dc 25u ac 1
ccmp cmp 0 5f
vrate rate 0 0
xrx pad outp outn cmp vddl 0 0 0 0 0 rate iref vdd vddl 0 rx_top
* the noise deck's solver settings (its note)
.option pivrel=5e-3 noopiter
.control
op
* RATE's high level is the corner's VDDL: kept as a variable, since the op
* plot's vectors are gone once the ac plot is the current one
let vl = v(vddl)
set vlogic = "$&vl"
let vsupply = v(vdd)
let ocm = (v(xrx.ctp)+v(xrx.ctn))/2
let icm = (v(xrx.ref)+v(xrx.sig))/2
let pat = v(xrx.xpa.t)
* supply current of the ctle: its five PMOS sources are all it draws from VDD
let ictle = @n.xrx.xctle.xmps.nsg13_hv_pmos[ids] + @n.xrx.xctle.xmpb.nsg13_hv_pmos[ids] + @n.xrx.xctle.xmpt.nsg13_hv_pmos[ids] + @n.xrx.xctle.xmpd.nsg13_hv_pmos[ids] + @n.xrx.xctle.xmpo.nsg13_hv_pmos[ids]
let pctle = ictle*vsupply*1e3
echo "ctle_ocm_v = $&ocm"
echo "ctle_icm_v = $&icm"
echo "pa_tail_v = $&pat"
echo "ctle_power_mw = $&pctle"

* RATE low
ac dec 50 1e8 2.5e10
let g = db((v(xrx.ctp)-v(xrx.ctn))/(v(xrx.ref)-v(xrx.sig)))
let zt = db(v(outp)-v(outn))
wrdata ctle_lo.dat g zt
meas ac g100 find g at=1e8
meas ac g1g find g at=1e9
meas ac g5g find g at=5e9
meas ac g10g find g at=1e10
meas ac g12g find g at=1.25e10
meas ac g20g find g at=2e10
meas ac gmax max g from=1e8 to=1e10
meas ac gmin min g from=1e8 to=1e10
meas ac zt100 find zt at=1e8
meas ac zt12g find zt at=1.25e10
let up = gmax - g100
let down = g100 - gmin
let flat = up
if down > up
  let flat = down
end
let lo1 = g1g - g100
let lo5 = g5g - g100
let lo10 = g10g - g100
let lo12 = g12g - g100
let lo20 = g20g - g100
let ztrel = zt12g - zt100
echo "ctle_gain_db = $&g100"
echo "ctle_flat_db = $&flat"
echo "ctle_lo_1g_db = $&lo1"
echo "ctle_lo_5g_db = $&lo5"
echo "ctle_lo_10g_db = $&lo10"
echo "ctle_lo_12g5_db = $&lo12"
echo "ctle_lo_20g_db = $&lo20"
echo "zt10_dbohm = $&zt100"
echo "zt10_rel_db = $&ztrel"

* RATE high
alter vrate dc = $vlogic
op
ac dec 50 1e8 2.5e10
let g = db((v(xrx.ctp)-v(xrx.ctn))/(v(xrx.ref)-v(xrx.sig)))
let zt = db(v(outp)-v(outn))
wrdata ctle_hi.dat g zt
meas ac h100 find g at=1e8
meas ac h1g find g at=1e9
meas ac h5g find g at=5e9
meas ac h10g find g at=1e10
meas ac h12g find g at=1.25e10
meas ac h20g find g at=2e10
meas ac zh100 find zt at=1e8
meas ac zh12g find zt at=1.25e10
let hi1 = h1g - h100
let hi5 = h5g - h100
let hi10 = h10g - h100
let boost = h12g - h100
let hi20 = h20g - h100
let zhrel = zh12g - zh100
echo "ctle_gain25_db = $&h100"
echo "ctle_hi_1g_db = $&hi1"
echo "ctle_hi_5g_db = $&hi5"
echo "ctle_hi_10g_db = $&hi10"
echo "ctle_boost_db = $&boost"
echo "ctle_hi_20g_db = $&hi20"
echo "zt25_dbohm = $&zh100"
echo "zt25_rel_db = $&zhrel"
.endc
.end
