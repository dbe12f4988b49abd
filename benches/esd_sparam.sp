* esd_sparam: the ESD line as a two-port, from the pad to Q1's base, in the
* receiver at its operating point (25 uA mean photocurrent, as the ac deck).
* Port 1 is the pad, port 2 is TIA_IN (Q1's base, inside tia_core behind
* R_IN): the two-port is the pad's capacitance, L1, esd_sec1, L2, esd_sec2
* and R_IN, biased by the receiver itself. The TIA's own admittance at its
* base (Q1, R_F, C_F and the loop behind them) is its load.
*
* Two AC runs inject 1 A at one port each (the photodiode's source at the
* pad, then a source at TIA_IN); each writes the voltages of PAD, N2 and
* TIA_IN. scripts/esd_sparam.py (the bench's post) solves the three-node
* network for R_IN's conductance and the TIA's admittance, removes the
* latter from the port-2 admittance, and writes the line's S-parameters
* as Touchstone (scikit-rf), printing the insertion and return loss at
* 5 and 10 GHz with the TIA's input impedance as the load.
* The photodiode's 100 fF (the source's own capacitance) is set to 1e-20 F
* for the AC runs, after the operating point, so that it is not in port 1.
* No row reads this bench: it is a datasheet view, run by `make esd-sparam`.
.include spice/rx_top.spice
.include benches/common_rx.inc
.include benches/guess_xrx.inc
* port 1: the photodiode's current source at the pad (25 uA DC)
ipd vpd pad dc 25u ac 1
* port 2: a current source into Q1's base, no DC
iport2 0 xrx.xtia.tia_in dc 0 ac 0
* CMP drives one logic input: 5 fF of gate and wire
ccmp cmp 0 5f
xrx pad outp outn cmp vddl 0 0 0 0 0 0 iref vdd vddl 0 rx_top
.control
op
print v(pad) v(xrx.n2) v(xrx.xtia.tia_in)
alter cpd=1e-20
ac lin 200 1e8 2e10
wrdata esd_port1.dat v(pad) v(xrx.n2) v(xrx.xtia.tia_in)
alter @ipd[acmag]=0
alter @iport2[acmag]=1
ac lin 200 1e8 2e10
wrdata esd_port2.dat v(pad) v(xrx.n2) v(xrx.xtia.tia_in)
.endc
.end
