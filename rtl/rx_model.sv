// rx_model: real-number model of the CutOffset TIA receiver front end.
//
// The receiver's small-signal chain as its equations, from the photocurrent
// at the pad to OUTP-OUTN and the comparator's sign (architecture, Block
// diagram and Budgets: Gain). All voltages are deviations from the dark
// operating point (i_pd = 0 gives v_out = v_os at mid-code); the untrimmed
// output offset comes in on v_os. The gains and poles are the blocks'
// small-signal figures at the 25 uA mean photocurrent (the model bench).
//
//   1.-2. Input network and shunt-feedback TIA: TIA_OUT falls with light,
//        v_tia = -RF_OHM A/(1+A) H(s) i_pd,
//        H(s)  = wt^2 / (s^2 + s wt/Qt + wt^2),  wt = 2 pi TIA_F0_HZ, Qt = TIA_Q.
//      RF_OHM is the feedback network's transresistance as the loop sees
//      it, A = TIA_A0 the loop gain (Tian) at low frequency; H(s) is the
//      TIA with its input network (pad, photodiode, L1, esd_sec1, L2,
//      esd_sec2, R_IN) as two closed-loop poles. The loop gain alone has a
//      dominant pole near 100 MHz and crosses 1 near 3 GHz; the ladder lifts
//      the closed loop to about 10 GHz, so the line and the loop are one
//      section here: the -3 dB point and the peaking of the TIA block's own
//      closed-loop response. Left out: below about 50 MHz the block's
//      gain rises as C_LS stops bypassing R_LS (17% above its 100 MHz value
//      at 10 MHz at tt); the model keeps its 100 MHz value there.
//   3. Reference low-pass (ref_lpf, loaded by the post-amp's inputs):
//        v_sig = LPF_KSIG v_tia,  v_ref = LPF_KREF / (1 + s/pr) v_tia,
//        pr = 2 pi LPF_F_HZ; the post-amp sees INP - INN = v_ref - v_sig,
//      so the mean photocurrent cancels below about LPF_F_HZ. LPF_KSIG is
//      the SIG path's gain at 100 MHz, kept flat; at low frequency the
//      circuit's SIG path has REF's gain (equal resistors), so the model
//      leaks (LPF_KREF - LPF_KSIG) of the mean's TIA swing: about -2 mV at
//      the output for a 25 uA mean at tt. Dark (calibration) it is zero.
//   4. ctle (RATE low), loaded by the post-amp, and the post-amplifier
//      into its load (50 ohm a side on chip, 100 ohm differential, the DAC
//      and comparator inputs), one output pole and the pair's limit:
//        v_ct = CTLE_GAIN (v_ref - v_sig),
//        v_pa = 1/(1 + s/pp) PA_VSAT_V tanh(PA_GAIN v_ct / PA_VSAT_V),
//        pp = 2 pi PA_F_HZ.
//   5. Offset DAC, offset binary, 100000 at mid-scale, its current into the
//      same loads (through the same output pole):
//        v_out = v_pa + 1/(1 + s/pp) (v_os + (code - 32) DAC_STEP_V).
//   6. Comparator: an RC input filter, then the sign with hysteresis,
//        v_c = 1/(1 + s/pc) v_out,  pc = 2 pi CMP_F_HZ,
//        the decision rises when v_c > +CMP_HYST_V/2 and falls when
//        v_c < -CMP_HYST_V/2, and cmp follows it after CMP_TRES_NS.
//
// Polarity (architecture, Block diagram): light makes v_out positive, a
// higher code makes it more positive, cmp is 1 when v_out > 0.
//
// Integration: a fixed step of DT_NS = 1 ps, trapezoidal (bilinear) for
// every pole. The fast poles of the chain are the TIA's closed loop near
// 7.6 GHz and the output pole near 46 GHz (time constants 21 and 3.4 ps
// at tt); the trapezoidal rule is stable at any step and its frequency
// warping at 1 ps is 0.03% at 10 GHz and under 1e-6 at 100 MHz; 1 ps is also 100 steps a bit at 10 Gb/s, so an eye has a
// sampling phase every 1 ps. A fixed step keeps every run repeatable.
//
// Parameter defaults: the typical corner (tt), from the model bench's run
// `signoff sim signoff/cutoffset_tia.toml model --corner tt --out
// build/model/sim_tt` (scripts/model_bench.py, rx_model_params.svh of that
// run): tia_core, esd_sec1 and esd_sec2 extracted from their layouts, the
// other blocks schematic, every block at the 25 uA mean photocurrent. The
// comparator's come from the cmp deck (tt, schematic), not from the model
// bench.
`timescale 1ns / 1ps
module rx_model #(
  // --- offset DAC (model bench, offset_dac into the post-amp loads) ---
  parameter real DAC_STEP_V = 2.0878e-3,  // the DAC step at OUTP-OUTN, V (V(111111)-V(000000))/63
  // --- comparator (cmp deck, tt, schematic; design notes, comparator) ---
  parameter real CMP_HYST_V = 0.1e-3,  // the comparator's hysteresis, V
  parameter real CMP_F_HZ   = 110e6,   // its input RC filter (rppd 4/7.43 um, about
                                       // 483 ohm; cap_cmim 44.7 um square, 3.0 pF)
  parameter real CMP_TRES_NS = 5.4,    // resolve time after the filter: 6.37 ns
                                       // (-1 to +1 mV step) less the filter's
                                       // 1.0 ns to cross zero (tau ln 2)
  // --- TIA with its input network (model bench, tia_core with rx_line) ---
  parameter real RF_OHM     = 1077.3,  // feedback transresistance (asymptotic gain, 100 MHz)
  parameter real TIA_A0     = 22.75,   // loop gain at low frequency (Tian, fitted 50 MHz-2 GHz)
  parameter real TIA_F0_HZ  = 7.574e9, // closed-loop poles: natural frequency
  parameter real TIA_Q      = 1.008,   // closed-loop poles: quality factor
  // --- reference low-pass (model bench, ref_lpf loaded by the post-amp) ---
  parameter real LPF_KSIG   = 0.9582,  // SIG / TIA_OUT at 100 MHz
  parameter real LPF_KREF   = 0.9814,  // REF / TIA_OUT at 1 kHz
  parameter real LPF_F_HZ   = 2.735e6, // REF's corner
  // --- ctle (model bench, ctle loaded by the post-amp, RATE low) ---
  parameter real CTLE_GAIN  = 1.0,     // (CTP-CTN)/(INP-INN) at 100 MHz
  // --- post-amplifier (model bench, postamp into its load) ---
  parameter real PA_GAIN    = 3.433,   // (OUTP-OUTN)/(INP-INN) at 100 MHz
  parameter real PA_F_HZ    = 46.25e9, // output pole
  parameter real PA_VSAT_V  = 0.3010,  // output limit of the pair, V
  // --- integration ---
  parameter real DT_NS      = 0.001    // fixed step, ns (1 ps, see above)
) (
  input  real       i_pd,   // photocurrent into the pad, A (0 = dark)
  input  real       v_os,   // untrimmed output offset, OUTP-OUTN at code 100000, V
  input  wire [5:0] code,   // offset DAC code, offset binary, 100000 = mid-scale
  output real       v_out,  // OUTP-OUTN, V
  output wire       cmp     // the comparator: 1 when OUTP-OUTN > 0 (with hysteresis and a resolve time)
);
  localparam real PI = 3.141592653589793;
  localparam real H = DT_NS * 1e-9;             // step, s

  // pole frequencies, rad/s
  localparam real WT = 2.0 * PI * TIA_F0_HZ;
  localparam real PR = 2.0 * PI * LPF_F_HZ;
  localparam real PP = 2.0 * PI * PA_F_HZ;
  localparam real PC = 2.0 * PI * CMP_F_HZ;
  localparam real TK = TIA_A0 / (1.0 + TIA_A0);   // A/(1+A)

  // Trapezoidal step coefficients, one set a section:
  //   first order y = k/(1 + s/p) u:
  //     y1 = ((1 - hp/2) y0 + (hp/2) k (u0 + u1)) / (1 + hp/2)
  //        = C1 y0 + C2 k (u0 + u1)
  //   second order y = k w^2/(s^2 + s w/q + w^2) u, as y' = z,
  //   z' = w^2 (k u - y) - (w/q) z:
  //     z1 = ((1 - a) z0 + (h w^2/2) (k (u0 + u1) - 2 y0)) / (1 + a),
  //     a = h w/(2 q) + h^2 w^2/4;  y1 = y0 + h (z0 + z1)/2
  localparam real RA = 0.5 * H * PR, PP_A = 0.5 * H * PP, PC_A = 0.5 * H * PC;
  localparam real R_C1 = (1.0 - RA) / (1.0 + RA), R_C2 = RA / (1.0 + RA);
  localparam real P_C1 = (1.0 - PP_A) / (1.0 + PP_A), P_C2 = PP_A / (1.0 + PP_A);
  localparam real C_C1 = (1.0 - PC_A) / (1.0 + PC_A), C_C2 = PC_A / (1.0 + PC_A);
  localparam real T_A = 0.5 * H * WT / TIA_Q + 0.25 * H * H * WT * WT;
  localparam real T_C1 = (1.0 - T_A) / (1.0 + T_A), T_C2 = 0.5 * H * WT * WT / (1.0 + T_A);

  // states
  real y_t = 0.0, dy_t = 0.0;          // 1.-2. A/(1+A) H(s) i_pd and its slope
  real v_tia = 0.0, v_sig = 0.0, v_ref = 0.0;
  real v_lim = 0.0, v_pa = 0.0;        // 4. the pair's limited output, after the pole
  real u_dac = 0.0, v_dac = 0.0;       // 5. offset and DAC level, after the pole
  real v_c = 0.0, v_out_r = 0.0;       // 6. comparator's filtered input; OUTP-OUTN
  real i_pd0 = 0.0, v_tia0 = 0.0, v_lim0 = 0.0, u_dac0 = 0.0, v_out0 = 0.0;
  real z1, e;
  reg  decision = 1'b0;
  reg  cmp_r = 1'b0;

  assign v_out = v_out_r;

  // 5. the DAC level follows the code (offset binary); an unknown code
  // holds the last level
  always @(code or v_os)
    if (!$isunknown(code)) u_dac = v_os + ($itor(code) - 32.0) * DAC_STEP_V;

  // tanh of the pair, limited where exp would overflow
  function real tanh_r(input real x);
    if (x > 20.0) tanh_r = 1.0;
    else if (x < -20.0) tanh_r = -1.0;
    else begin
      e = $exp(2.0 * x);
      tanh_r = (e - 1.0) / (e + 1.0);
    end
  endfunction

  // one fixed step through the chain, in the order of the signal
  always begin
    #(DT_NS);
    // 1.-2. input network and TIA in closed loop, TIA_OUT falls with light
    z1 = T_C1 * dy_t + T_C2 * (TK * (i_pd0 + i_pd) - 2.0 * y_t);
    y_t = y_t + 0.5 * H * (dy_t + z1);
    dy_t = z1;
    i_pd0 = i_pd;
    v_tia = -RF_OHM * y_t;
    // 3. reference low-pass and the signal path
    v_ref = R_C1 * v_ref + R_C2 * LPF_KREF * (v_tia0 + v_tia);
    v_sig = LPF_KSIG * v_tia;
    v_tia0 = v_tia;
    // 4. post-amplifier: the pair's limit, then the output pole
    v_lim = PA_VSAT_V * tanh_r(PA_GAIN * CTLE_GAIN * (v_ref - v_sig) / PA_VSAT_V);
    v_pa = P_C1 * v_pa + P_C2 * (v_lim0 + v_lim);
    v_lim0 = v_lim;
    // 5. offset and DAC into the same loads
    v_dac = P_C1 * v_dac + P_C2 * (u_dac0 + u_dac);
    u_dac0 = u_dac;
    v_out_r = v_pa + v_dac;
    // 6. comparator: input filter, sign with hysteresis
    v_c = C_C1 * v_c + C_C2 * (v_out0 + v_out_r);
    v_out0 = v_out_r;
    if (v_c > 0.5 * CMP_HYST_V) decision = 1'b1;
    else if (v_c < -0.5 * CMP_HYST_V) decision = 1'b0;
  end

  // the resolve time: a transport delay, every decision kept
  always @(decision) cmp_r <= #(CMP_TRES_NS) decision;
  assign cmp = cmp_r;

  // start in the steady state of the inputs at time 0: the photocurrent's
  // level as the mean that REF has settled to, the offset and the code
  initial begin
    #0;
    i_pd0 = i_pd;
    y_t = TK * i_pd;
    v_tia = -RF_OHM * y_t;
    v_tia0 = v_tia;
    v_ref = LPF_KREF * v_tia;
    v_sig = LPF_KSIG * v_tia;
    v_lim = PA_VSAT_V * tanh_r(PA_GAIN * CTLE_GAIN * (v_ref - v_sig) / PA_VSAT_V);
    v_lim0 = v_lim;
    v_pa = v_lim;
    if (!$isunknown(code)) u_dac = v_os + ($itor(code) - 32.0) * DAC_STEP_V;
    else u_dac = v_os;
    u_dac0 = u_dac;
    v_dac = u_dac;
    v_out_r = v_pa + v_dac;
    v_out0 = v_out_r;
    v_c = v_out_r;
    decision = (v_c > 0.0);
    cmp_r = decision;
  end
endmodule
