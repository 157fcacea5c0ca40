//---------------------------------------------------------------------------------------------
// channel.sv: real-number model of the receiver, IN to DOUT
//---------------------------------------------------------------------------------------------
// Hand-written. Currents in uA (positive into IN, as light), voltages in mV, times in ns.
//
//   i_in(t)  = Ipp light(t) + Ileg (td & ten)(t) - Idac(trim) + Ioff          input current
//   v_tia    = Zt w1^2 / (s^2 + s w1/Q1 + w1^2) i_in                         TIA, OUTR - OUTM
//   v_lin    = Apa w2^2 / (s^2 + s w2/Q2 + w2^2) v_tia                       post-amplifier
//   v_dec    = Vlim tanh(v_lin / Vlim)                                        its limiting
//   at CK's rising edge: v = v_dec(t_ck - T_SAMPLE_NS) + n - Vos,  n ~ N(0, sigma Zt Apa)
//     dout = (v > 0) where |v| >= X/2, else dout keeps its last decision
// Vos is the flip-flop's own input offset (benches/ff_offset.sp: it reads 1 above v = Vos).
//
// The biquads are bilinear-transform difference equations at the step DT_NS, prewarped at
// their own w; Zt, w1, Q1 and Apa, w2, Q2 are fits of the transistors' AC response, Vlim of
// their DC transfer. light and td each switch their current with a linear edge of EDGE_NS. n is a
// seeded Gaussian sequence, one draw a decision (sigma: postamp2's output noise over its whole
// band, referred to IN by the DC transimpedance, L8). The defaults are the tt figures of
// `signoff sim signoff/wigdec.toml model --corner tt` (schematic cells, extracted flip-flop,
// build/signoff/model_tt, 2026-12-25);
// benches/model.tcl overrides them per corner through a generated parameter file
// (channel_params.svh, the instance's parameter list in benches/model_tb.sv).
// Plusargs: +ipp_ua=A (amplitude of light), +seed=N (noise seed).
`timescale 1ns / 1ps
module channel #(
    parameter real DT_NS       = 0.01,      // time step of the difference equations
    parameter real EDGE_NS     = 0.5,       // 0-100 % edge of the light and leg currents
    parameter real ZT_KOHM     = 3.4,       // TIA DC transimpedance, OUTR - OUTM over i(IN)
    parameter real F1_GHZ      = 0.995,     // TIA natural frequency (fit of its AC response)
    parameter real Q1          = 0.4083,    // TIA quality factor
    parameter real APA         = 9.051,     // post-amplifier DC gain, differential
    parameter real F2_GHZ      = 0.8032,    // post-amplifier natural frequency
    parameter real Q2          = 0.4926,    // post-amplifier quality factor
    parameter real VLIM_MV     = 650.1,     // limiting level at the flip-flop input, differential
    parameter real IOFF_UA     = 0.000213,  // input offset, as a current into IN
    parameter real SIGMA_UA    = 0.1699,    // rms noise at the decision, referred to IN
    parameter real X_MV        = 8,         // the flip-flop's decision voltage, peak-to-peak
    parameter real VOS_MV      = 0.0,       // the flip-flop's input offset at its decision
    parameter real T_SAMPLE_NS = 1.0,       // sampling instant before CK's edge (frame 2.5 ns)
    parameter real LATENCY_NS  = 0.9743,    // td edge to the zero crossing at the FF input
    parameter real IPP_UA      = 10.0,      // light's amplitude unless +ipp_ua= is given
    parameter real ILEG_UA     = 13.21,     // the test leg's current into IN (16 Iu)
    parameter integer SEED     = 1,         // noise seed unless +seed= is given
    // Idac(code): the DAC's current sunk from IN less that sunk from INR, (2 code - 31) Iu
    parameter real IDAC_00 = -26.443, parameter real IDAC_01 = -24.733,
    parameter real IDAC_02 = -23.026, parameter real IDAC_03 = -21.316,
    parameter real IDAC_04 = -19.615, parameter real IDAC_05 = -17.905,
    parameter real IDAC_06 = -16.198, parameter real IDAC_07 = -14.488,
    parameter real IDAC_08 = -12.804, parameter real IDAC_09 = -11.094,
    parameter real IDAC_10 =  -9.387, parameter real IDAC_11 =  -7.677,
    parameter real IDAC_12 =  -5.976, parameter real IDAC_13 =  -4.266,
    parameter real IDAC_14 =  -2.559, parameter real IDAC_15 =  -0.848,
    parameter real IDAC_16 =   0.848, parameter real IDAC_17 =   2.559,
    parameter real IDAC_18 =   4.266, parameter real IDAC_19 =   5.976,
    parameter real IDAC_20 =   7.677, parameter real IDAC_21 =   9.387,
    parameter real IDAC_22 =  11.094, parameter real IDAC_23 =  12.804,
    parameter real IDAC_24 =  14.488, parameter real IDAC_25 =  16.198,
    parameter real IDAC_26 =  17.905, parameter real IDAC_27 =  19.615,
    parameter real IDAC_28 =  21.316, parameter real IDAC_29 =  23.026,
    parameter real IDAC_30 =  24.733, parameter real IDAC_31 =  26.443
) (
    input  logic       ck,     // decision clock CK, 250 MHz, rising edge at 3.5 ns of the frame
    input  logic       td,     // test data: the test leg sources 16 Iu into IN while td & ten
    input  logic       ten,    // test enable
    input  logic       light,  // optical data: photocurrent Ipp into IN while 1, 0 while 0
    input  logic [4:0] trim,   // trim code T4..T0, offset binary
    output logic       dout    // the flip-flop's decision, updated just after ck's rising edge
);
  localparam real PI = 3.141592653589793;
  localparam integer NHIST = 1024;        // v_dec history, longer than T_SAMPLE_NS / DT_NS

  real ipp_ua;                  // light's amplitude
  integer seed;
  real i_ext_ua = 0.0;          // a bench's probe current into IN (0 in use; benches/model_tb.sv)
  real i_light, i_leg, i_in;    // uA
  real v_tia, v_lin, v_dec;     // mV
  real v_lin_s, v_dec_s, v_s;   // at the last sampling instant, and with its noise draw
  real hist_lin [0:NHIST-1];
  real hist_dec [0:NHIST-1];
  integer nsamp, wp;

  function automatic real idac(input logic [4:0] c);
    case (c)
      5'd0:  return IDAC_00;  5'd1:  return IDAC_01;  5'd2:  return IDAC_02;  5'd3:  return IDAC_03;
      5'd4:  return IDAC_04;  5'd5:  return IDAC_05;  5'd6:  return IDAC_06;  5'd7:  return IDAC_07;
      5'd8:  return IDAC_08;  5'd9:  return IDAC_09;  5'd10: return IDAC_10;  5'd11: return IDAC_11;
      5'd12: return IDAC_12;  5'd13: return IDAC_13;  5'd14: return IDAC_14;  5'd15: return IDAC_15;
      5'd16: return IDAC_16;  5'd17: return IDAC_17;  5'd18: return IDAC_18;  5'd19: return IDAC_19;
      5'd20: return IDAC_20;  5'd21: return IDAC_21;  5'd22: return IDAC_22;  5'd23: return IDAC_23;
      5'd24: return IDAC_24;  5'd25: return IDAC_25;  5'd26: return IDAC_26;  5'd27: return IDAC_27;
      5'd28: return IDAC_28;  5'd29: return IDAC_29;  5'd30: return IDAC_30;  default: return IDAC_31;
    endcase
  endfunction

  // Bilinear transform of w^2 / (s^2 + s w/Q + w^2), prewarped at w: y = b (x + 2 x1 + x2) - a1 y1 - a2 y2.
  real k1, b1, a11, a12, k2, b2, a21, a22;
  real x1a, x2a, y1a, y2a, x1b, x2b, y1b, y2b;
  task automatic coeffs(input real f_ghz, input real q, output real b, output real a1, output real a2);
    real k, d;
    k = 1.0 / $tan(PI * f_ghz * DT_NS);   // s -> k (1 - z^-1)/(1 + z^-1), in units of w
    d = k * k + k / q + 1.0;
    b = 1.0 / d;
    a1 = 2.0 * (1.0 - k * k) / d;
    a2 = (k * k - k / q + 1.0) / d;
  endtask

  // Gaussian draw by Box-Muller from two uniform draws of the seeded generator.
  function automatic real gauss();
    real u1, u2;
    u1 = ($unsigned($random(seed)) % 2147483647 + 1.0) / 2147483648.0;
    u2 = ($unsigned($random(seed)) % 2147483647 + 0.5) / 2147483648.0;
    return $sqrt(-2.0 * $ln(u1)) * $cos(2.0 * PI * u2);
  endfunction

  // One step of an edge: move toward the target by at most full-scale DT / EDGE.
  function automatic real slew(input real now, input real target, input real full);
    real dmax;
    dmax = (full > 0.0 ? full : -full) * DT_NS / EDGE_NS + 1e-12;
    if (target - now > dmax) return now + dmax;
    if (now - target > dmax) return now - dmax;
    return target;
  endfunction

  initial begin
    if (!$value$plusargs("ipp_ua=%f", ipp_ua)) ipp_ua = IPP_UA;
    if (!$value$plusargs("seed=%d", seed)) seed = SEED;
    if (T_SAMPLE_NS / DT_NS >= NHIST - 2) $fatal(1, "channel: T_SAMPLE_NS longer than the history");
    coeffs(F1_GHZ, Q1, b1, a11, a12);
    coeffs(F2_GHZ, Q2, b2, a21, a22);
    i_light = 0.0; i_leg = 0.0;
    // Start in the steady state of the inputs at time 0.
    i_in = (light === 1'b1 ? ipp_ua : 0.0) - idac(trim) + IOFF_UA;
    x1a = ZT_KOHM * i_in; x2a = x1a; y1a = x1a; y2a = x1a;
    x1b = APA * y1a; x2b = x1b; y1b = x1b; y2b = x1b;
    v_tia = y1a; v_lin = y1b; v_dec = VLIM_MV * $tanh(v_lin / VLIM_MV);
    for (wp = 0; wp < NHIST; wp = wp + 1) begin hist_lin[wp] = v_lin; hist_dec[wp] = v_dec; end
    wp = 0;
    dout = 1'b0;
    v_lin_s = 0.0; v_dec_s = 0.0; v_s = 0.0;
  end

  // The continuous part, one step every DT_NS.
  always #(DT_NS) begin
    real x;
    i_light = slew(i_light, light === 1'b1 ? ipp_ua : 0.0, ipp_ua);
    i_leg   = slew(i_leg, (td === 1'b1 && ten === 1'b1) ? ILEG_UA : 0.0, ILEG_UA);
    i_in = i_light + i_leg - idac(trim) + IOFF_UA + i_ext_ua;
    x = ZT_KOHM * i_in;
    v_tia = b1 * (x + 2.0 * x1a + x2a) - a11 * y1a - a12 * y2a;
    x2a = x1a; x1a = x; y2a = y1a; y1a = v_tia;
    x = APA * v_tia;
    v_lin = b2 * (x + 2.0 * x1b + x2b) - a21 * y1b - a22 * y2b;
    x2b = x1b; x1b = x; y2b = y1b; y1b = v_lin;
    v_dec = VLIM_MV * $tanh(v_lin / VLIM_MV);
    wp = (wp + 1) % NHIST;
    hist_lin[wp] = v_lin;
    hist_dec[wp] = v_dec;
  end

  // The flip-flop: the decision at its sampling instant, T_SAMPLE_NS before CK's edge.
  always @(posedge ck) begin
    nsamp = $rtoi(T_SAMPLE_NS / DT_NS + 0.5);
    v_lin_s = hist_lin[(wp - nsamp + NHIST) % NHIST];
    v_dec_s = hist_dec[(wp - nsamp + NHIST) % NHIST];
    v_s = v_dec_s + SIGMA_UA * ZT_KOHM * APA * gauss() - VOS_MV;
    if (v_s >= X_MV / 2.0) dout <= #0.05 1'b1;
    else if (v_s <= -X_MV / 2.0) dout <= #0.05 1'b0;
  end
endmodule
