* esd_sec2 alone: its capacitance on IO at 0.9 V (AC, 100 MHz)
* IO is held at 0.9 V and driven through 50 ohm; C = Im(I/V(io)) / (2 pi f),
* with I the current into IO. VDD from the corner, VSS at 0.
vdd vdd 0 {vdd}
vsrc src 0 dc 0.9 ac 1
rsrc src io 50
xdut io vdd 0 esd_sec2
.control
op
ac lin 1 1e8 1e8
let y = (v(src)-v(io))/50/v(io)
let cap = imag(y)/(2*pi*1e8)*1e15
echo "cap_ff = $&cap"
.endc
.end
