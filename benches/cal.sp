* cal: the power-up offset calibration, cal_fsm co-simulated with the receiver
*
* rtl/cal_fsm.sv runs in Icarus through ngspice's d_cosim (ivlng), under the
* bench's top benches/cosim/cal_cosim.sv (built by `make cosim` into
* build/cosim/cal_cosim.vvp). Between the bridges and the transistors stand
* kit standard cells at VDDL (sg13g2_stdcell): the code and DONE leave the
* co-simulation through dac bridges into sg13g2_buf_1, whose outputs drive
* the level shifters' inputs D5..D0; CMP reaches it through sg13g2_buf_1 and
* an adc bridge; RST_N is a source with a finite edge behind a source
* resistance into a kit buffer, the clock a source with finite edges behind
* a source resistance into cal_fsm's clock pins, each then an adc bridge.
* Every adc bridge has
* its two thresholds at VDDL/2 (no undefined band: design review DR8).
*
* Laser dark, a power-up to the operating point (supplies ramped in 2 us),
* then, times after T0 = 5 us:
*   -25 ns           the 100 MHz clock starts (rising edges at T0 - 25 + 10k ns)
*   -100 to -80 ns   cal_fsm in reset, code 100000: offset_pre_mv
*   -80 to -50 ns    bench stimulus, code 000000: dac_low_mv (-65 to -50 ns)
*   -50 to -20 ns    bench stimulus, code 111111: dac_high_mv (-35 to -20 ns)
*   -20 ns           cal_fsm's reset code 100000 again
*   +20 ns           RST_N released; the search runs; DONE at the 33rd
*                    rising clock edge after the release (about +345 ns)
*   DONE + 10-30 ns  residual_mv
*   +375 ns          the clock's last rising edge (41 periods)
*   +380 to +415 ns  RATE high (25 Gb/s): rate_shift_mv from +395 to +415 ns,
*                    against RATE low at +355 to +375 and +435 to +455 ns
*   +460 ns          25 uA DC through the photodiode model
*   +940 to +990 ns  residual_light_mv; the run ends at +990 ns
* Figures:
*   offset_pre_mv      mean of OUTP-OUTN at code 100000, before the search
*   dac_low_mv, dac_high_mv   the same at codes 000000 and 111111
*   dac_step_mv        (dac_high_mv - dac_low_mv) / 63
*   dac_spare_mv       min(-dac_low_mv, dac_high_mv) - dac_step_mv: the code
*                      that cancels the offset lies inside the range with a
*                      step to spare when this is >= 0 (design review DR5)
*   done_cycles        rising edges of CLK (at cal_fsm's clock pins)
*                      after RST_N's release (the kit buffer's output
*                      crossing VDDL/2) up to and including the one that
*                      raised DONE (its kit buffer's output crossing VDDL/2)
*   cal_code           the final code (decimal), read at DONE + 30 ns from
*                      the kit buffers' outputs at D5..D0
*   residual_mv        |mean of OUTP-OUTN| over DONE + 10 to DONE + 30 ns
*   residual_light_mv  |mean of OUTP-OUTN| in 25 uA, 480-530 ns after the step
*   offset_shift_mv    signed mean in light less signed mean after DONE,
*                      dark (design review DR17)
*   rate_shift_mv      |mean of OUTP-OUTN with RATE high less the mean of
*                      the RATE-low windows before and after it|, dark, the
*                      trimmed code held; the two sides cancel the tail
*                      that the search's last code edge leaves on REF
*   ctle_offset_mv     mean of CTP-CTN less mean of REF-SIG at code 100000,
*                      before the search: the ctle's own offset at its output
* The light part needs the reference low-pass (about 2.3 MHz) to settle:
* in the second-stage deck's waveform it settled with a 52 ns constant at tt
* (about 20% more with wcs passives), within 0.01 mV by 500 ns after the
* step; the mean is taken 480-530 ns after it, as there (design notes,
* Mismatch and offset). A second operating point at 25 uA is not used: it
* failed on every tt sample tried.
.include spice/rx_top.spice
* The kit's standard cells, found through PDK_ROOT (ngspice expands it) for
* hand runs. signoff drops this include and supplies the cells itself (a
* run's run.sp has no such line, and its cells.spice holds sg13g2_buf_1 as
* the kit's netlist gives it).
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
* The receiver powers up in the deck itself: supplies, the bench reference
* and the photodiode's cathode ramp from 0 in 2 us (uic), and the bench
* sequence starts near T0 = 5 us, once the rail clamp's trigger (tau about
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
* photodiode: DC photocurrent from VPD into the pad (anode), dark, then
* 25 uA from T0 + 460 ns (after the RATE window)
ipd vpd pad pwl(0 0 {t0+460n} 0 {t0+460.1n} 25u)
xrx pad outp outn cmp d5 d4 d3 d2 d1 d0 rate iref vdd vddl 0 rx_top

* --- clock and reset: sources with finite edges behind a source resistance.
* The clock drives cal_fsm's clock pins alone, with no kit buffer between:
* the buffer's two edges a period cost 85 of the search's 126 time points
* a period and touched no figure (design notes, CI within its bound).
* 100 MHz, 100 ps edges, 50 ohm (a clock line
* from a 50 ohm driver). It runs for 41 periods from T0 - 25 ns: four
* rising edges in reset, none within 5 ns of RST_N's release, the last at
* T0 + 375 ns (DONE + 30 ns). In the light part the logic only holds its
* code, and a clock period costs about 90 time steps (below), so the clock
* runs only while the logic works. Loads:
* cal_fsm's 17 flip-flops, about 2.8 fF a clock pin (sg13g2_dfrbp_1 in the
* kit's typical Liberty) and about 2 fF a reset pin, as the kit's
* wire-load capacitor.
vclk clks 0 pulse(0 {vddl} {t0-25n} 100p 100p 4.9n 10n 41)
rclk clks clk 50
xcclk clk 0 cparasitic c=48f
* RST_N: low through the power-up, released at T0 + 20 ns (100 ps edge),
* from a logic driver's 300 ohm. The co-simulation sees no falling edge of
* a net that is low from the start, so the bench's top gives cal_fsm one at
* 1 ns (benches/cosim/cal_cosim.sv); cal_fsm is in reset from then on.
vrst rsts 0 pwl(0 0 {t0+20n} 0 {t0+20.1n} {vddl})
rrst rsts rsta 300
xbrst rstn rsta vddl 0 sg13g2_buf_1
xcrst rstn 0 cparasitic c=34f

* --- RATE: high from T0 + 380 to T0 + 415 ns, after DONE + 30 ns, from a
* logic driver's 300 ohm into a kit buffer at VDDL (100 ps edges), as the
* code reaches the level shifters. It returns low before the light, so the
* light part is measured at 10 Gb/s like every locked row.
vrate rates 0 pwl(0 0 {t0+380n} 0 {t0+380.1n} {vddl} {t0+415n} {vddl} {t0+415.1n} 0)
rrate rates ratea 300
xbrate rate ratea vddl 0 sg13g2_buf_1

* --- CMP: the comparator's output into a kit buffer at VDDL (its load), then
* the adc bridge; the buffer's output carries the synchroniser's first D pin
* (about 1.5 fF)
xbcmp cmpl cmp vddl 0 sg13g2_buf_1
xccmp cmpl 0 cparasitic c=2f

* --- bridges into the co-simulation: thresholds both at VDDL/2 (DR8),
* 10 ps delays (the kit cells carry the real edges)
.model adcb adc_bridge in_low={vddl/2} in_high={vddl/2} rise_delay=10p fall_delay=10p
abclk [clk rstn cmpl] [dclk drstn dcmp] adcb
* Bench stimulus, not product signals: SEQ_LOW and SEQ_HIGH make the bench's
* top send codes 000000 and 111111 while cal_fsm is held in reset
* (benches/cosim/cal_cosim.sv); both are low from T0 - 20 ns on.
vseql seql 0 pwl(0 0 {t0-80n} 0 {t0-79.9n} 1 {t0-50n} 1 {t0-49.9n} 0)
vseqh seqh 0 pwl(0 0 {t0-50n} 0 {t0-49.9n} 1 {t0-20n} 1 {t0-19.9n} 0)
.model adcseq adc_bridge in_low=0.5 in_high=0.5 rise_delay=10p fall_delay=10p
abseq [seql seqh] [dseql dseqh] adcseq

* --- the co-simulation: cal_fsm under the bench's top, compiled by Icarus.
* Outputs 1 ns after the input event (d_cosim's default, kept: it stands for
* cal_fsm's clock-to-output, a tenth of the clock period). With 10 ps the
* Icarus shim reported "time reversal" on all six tt samples: ngspice
* rejected a time step after the logic had already advanced to it.
.model calcosim d_cosim simulation="ivlng" delay=1n
+ sim_args=["$ROOT/build/cosim/cal_cosim.vvp"]
acal [dclk drstn dcmp dseql dseqh] [dd5 dd4 dd3 dd2 dd1 dd0 ddone] calcosim

* --- out of the co-simulation: dac bridges (50 ps edges: XSPICE's default
* is 1 ns) into kit buffers at VDDL, which drive the level shifters' inputs
* (rx_top's D5..D0, their load) and DONE (one logic input, about 2 fF)
.model dacb dac_bridge out_low=0 out_high={vddl} out_undef={vddl/2} t_rise=50p t_fall=50p
about [dd5 dd4 dd3 dd2 dd1 dd0 ddone] [ad5 ad4 ad3 ad2 ad1 ad0 adone] dacb
xbd5 d5 ad5 vddl 0 sg13g2_buf_1
xbd4 d4 ad4 vddl 0 sg13g2_buf_1
xbd3 d3 ad3 vddl 0 sg13g2_buf_1
xbd2 d2 ad2 vddl 0 sg13g2_buf_1
xbd1 d1 ad1 vddl 0 sg13g2_buf_1
xbd0 d0 ad0 vddl 0 sg13g2_buf_1
xbdone done adone vddl 0 sg13g2_buf_1
xcdone done 0 cparasitic c=2f

* trapezoidal integration with reltol 1e-4, as the cmp deck: gear (reltol
* 1e-4) and trapezoidal with the default reltol each stopped on one sample
* at the comparator's hysteresis snap when the code crossed the offset
* (design notes, Mismatch and offset). KLU: the same figures as the default
* solver in three quarters of the time (tt sample 6, 3 ns steps, scratch,
* one thread each: residual_mv 2.18867 both, residual_light_mv 2.39365 and
* 2.39364; 143 s and 189 s).
.option reltol=1e-4 klu
.control
save v(outp) v(outn) v(clk) v(rstn) v(done) v(vddl) v(rate)
+ v(xrx.ctp) v(xrx.ctn) v(xrx.ref) v(xrx.sig)
+ v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
* one transient from zero (uic): the power-up, then the bench sequence and
* the search; points are kept from T0 - 120 ns on. At most 5 ns a step,
* half the fastest regeneration time of the comparator's latch (4.8 ns at
* slow_cold): a longer step can land it on the wrong side, and at 10 ns
* slow_cold sample 4 stopped in the power-up. Against 2 ns steps on six
* samples at tt, slow_hot and fast_cold the figures moved by at most
* 0.032 mV (design notes, Comparator). Clock and code edges take far
* shorter steps anyway.
* XSPICE lowers trtol from 7 to 1 for the whole circuit once an A device
* is in it, and it stays so. A clock period costs about 90 time steps at
* trtol 1 (60 at 7), from the clock's edges.
tran 10p 5.99u 4.88u 5n uic
let vd = v(outp) - v(outn)
* VDDL as the corner sets it (the logic threshold is half of it)
meas tran vlogic find v(vddl) at=4.95u
let vth = vlogic/2
* the code at the level shifters' inputs as a number, and DONE at VDDL = 1
let code = 32*(v(d5) gt vth) + 16*(v(d4) gt vth) + 8*(v(d3) gt vth)
+ + 4*(v(d2) gt vth) + 2*(v(d1) gt vth) + (v(d0) gt vth)
let dne = v(done)/vlogic
* a small data file for the trace plot (scripts/cal_trace_plot.py), also
* from a run that stopped: time, OUTP-OUTN, the code and DONE
set wr_singlescale
set wr_vecnames
wrdata cal.dat vd code dne
* Figures only from a run that reached its end: a transient that stopped
* early ("timestep too small") gives none, and exits 1.
let tend = time[length(time) - 1]
if tend lt 5.989u
  echo "cal: the transient stopped at $&tend s"
  quit 1
end
meas tran vpre avg vd from=4.900u to=4.920u
let vctle = v(xrx.ctp) - v(xrx.ctn) - v(xrx.ref) + v(xrx.sig)
meas tran vctos avg vctle from=4.900u to=4.920u
meas tran vlow avg vd from=4.935u to=4.950u
meas tran vhigh avg vd from=4.965u to=4.980u
* RST_N's release and DONE's rise at the kit buffers' outputs
meas tran trst when v(rstn)=$&vth rise=1
meas tran tdone when v(done)=$&vth rise=1
* rising edges of CLK in (trst, tdone]: a point
* is high above VDDL/2; an edge is a high point after a low one
let clkhi = v(clk) gt vth
let nlast = length(clkhi) - 1
let nprev = nlast - 1
let hinow = clkhi[1,$&nlast]
let hiprev = clkhi[0,$&nprev]
let tnow = time[1,$&nlast]
let rising = hinow*(1 - hiprev)*(tnow gt trst)*(tnow le tdone)
let ncyc = floor(mean(rising)*length(rising) + 0.5)
* the windows after DONE: dark 10-30 ns after it, RATE high 15-35 ns
* after its rise (the switch's kick settled), then the light
let tr1 = tdone + 10n
let tr2 = tdone + 30n
meas tran vres avg vd from=$&tr1 to=$&tr2
meas tran vrate avg vd from=5.395u to=5.415u
meas tran vbefore avg vd from=5.355u to=5.375u
meas tran vafter avg vd from=5.435u to=5.455u
meas tran vlight avg vd from=5.940u to=5.990u
meas tran codef find code at=$&tr2
let pre = vpre*1e3
let low = vlow*1e3
let high = vhigh*1e3
let step = (high - low)/63
let spare = -low
if high lt spare
  let spare = high
end
let spare = spare - step
let res = abs(vres)*1e3
let resl = abs(vlight)*1e3
let shift = (vlight - vres)*1e3
let rshift = abs(vrate - (vbefore + vafter)/2)*1e3
echo "offset_pre_mv = $&pre"
echo "dac_low_mv = $&low"
echo "dac_high_mv = $&high"
echo "dac_step_mv = $&step"
echo "dac_spare_mv = $&spare"
let ctos = vctos*1e3
echo "ctle_offset_mv = $&ctos"
* The search's figures only if DONE rose after the release and the dark
* window ends before RATE rises (T0 + 380 ns); else the run gives no
* done_cycles or residual_mv, and the rows fail.
if trst lt tdone
  echo "done_cycles = $&ncyc"
  if tr2 lt 5.380u
    echo "cal_code = $&codef"
    echo "residual_mv = $&res"
    echo "residual_light_mv = $&resl"
    echo "offset_shift_mv = $&shift"
    echo "rate_shift_mv = $&rshift"
  else
    echo "cal: DONE too late for the dark window before RATE rises"
  end
else
  echo "cal: DONE did not rise after RST_N's release"
end
.endc
.end
