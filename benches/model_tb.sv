//---------------------------------------------------------------------------------------------
// model_tb.sv: records of the channel model for benches/model.tcl
//---------------------------------------------------------------------------------------------
// Hand-written. The channel's parameters come from channel_params.svh, which benches/model.tcl
// writes per corner into the run folder (`define CHANNEL_PARAMS); without it, the defaults.
// Clocks as in rx_prbs: CK rises at 3.5 ns of the frame (t = 0 at a data crossing at the
// flip-flop input); the pattern is launched on CKT, which rises LATENCY_NS before a crossing.
// Modes (+mode=):
//   lat    td steps 0 -> 1 -> 0 with ten = 1, light = 0, trim +trim=; prints
//          "lat DIR NS": td edge to v_dec's zero crossing (DIR r or f)
//   codes  td = PRBS7 with ten = 1, light = 0; for trim = +code_lo= .. +code_hi=, 8 bits to
//          settle, the test-mode checker (rtl/tmode.sv on DOUT) reset and given a 64-bit
//          preamble, then +nbits= decisions, each "bit CODE J SENT DOUT VLIN_MV", and
//          "chk CODE LOCK ERRCNT", the checker's pins at the record's end
//   light  light = PRBS7 at +ipp_ua=, ten = 0, trim = +trim=; the same lines (CODE = trim)
//   ac     a sine of 1 uA into IN (the channel's probe i_ext_ua) at +nf= frequencies from
//          +f_lo_mhz= to +f_hi_mhz=, geometric; "ac F_HZ AMP_MV" of the TIA's output v_tia
// A line "done" closes a record that ran to its end.
`timescale 1ns / 1ps
`ifdef CHANNEL_PARAMS_FILE
`include "channel_params.svh"
`endif
module model_tb;
  logic ck = 1'b0, ckt = 1'b0, td = 1'b1, ten = 1'b1, light = 1'b0, dout;
  logic [4:0] trim = 5'd19;
`ifdef CHANNEL_PARAMS
  channel #(`CHANNEL_PARAMS) dut (.ck(ck), .td(td), .ten(ten), .light(light), .trim(trim), .dout(dout));
`else
  channel dut (.ck(ck), .td(td), .ten(ten), .light(light), .trim(trim), .dout(dout));
`endif

  localparam real T = 4.0;
  real lat, t_ckt0;
  integer mode_lat, code_lo, code_hi, nbits, itrim, nf, i;
  reg [8*8-1:0] mode;
  logic [6:0] lfsr = 7'h7f;
  logic sent [0:65535];         // launched bits, by launch number
  integer nlaunch = 0;
  integer record_code = -1, nrec = 0;

  // CK: rising at 3.5 ns + 4 n. CKT: rising at CK's edge - 3.5 - LATENCY_NS (modulo 4 ns).
  always begin #1.5 ck = 1'b0; #2.0 ck = 1'b1; #0.5 ck = 1'b1; end
  initial begin
    lat = dut.LATENCY_NS;
    t_ckt0 = 3.5 - 3.5 - lat;
    while (t_ckt0 < 0.5) t_ckt0 = t_ckt0 + T;
    #(t_ckt0 + 0.001);
    forever begin ckt = 1'b1; #(T / 2); ckt = 1'b0; #(T / 2); end
  end

  // PRBS7 (x^7 + x^6 + 1) from all ones, oldest bit out, as rtl/prbs7_gen.sv and meas::prbs7.
  logic pattern_on = 1'b0, pattern_to_light = 1'b0;
  always @(posedge ckt) if (pattern_on) begin
    sent[nlaunch] = lfsr[6];
    if (pattern_to_light) light = lfsr[6]; else td = lfsr[6];
    lfsr = {lfsr[5:0], lfsr[6] ^ lfsr[5]};
    nlaunch = nlaunch + 1;
  end

  // At each CK edge, the bit whose crossing at the flip-flop input was 3.5 ns before: launched
  // at CK - 3.5 - LATENCY_NS.
  always @(posedge ck) if (record_code >= 0) begin
    integer m;
    m = $rtoi(($realtime - 3.5 - lat - t_ckt0 - 0.001) / T + 100.5) - 100;
    #0.1;
    if (m >= 0 && m < nlaunch && nrec < nbits) begin
      $display("bit %0d %0d %0d %0d %.6f", record_code, nrec, sent[m], dout, dut.v_lin_s);
      nrec = nrec + 1;
    end
  end

  // The test-mode logic's checker and counter on DOUT, as a tester reads them at the pins
  // (its own generator's TD is left open: the bench's PRBS7 above drives td).
  logic chk_rst_n = 1'b0, chk_lock, chk_td;
  logic [15:0] chk_cnt;
  tmode chk (.CKT(ckt), .CK(ck), .RST_N(chk_rst_n), .DIN(dout), .TD(chk_td), .ERRCNT(chk_cnt), .LOCK(chk_lock));

  task automatic run_record(input integer code);
    trim = code[4:0];
    repeat (8) @(posedge ck);
    if (pattern_to_light == 1'b0) begin
      chk_rst_n = 1'b0;
      repeat (2) @(posedge ck);
      chk_rst_n = 1'b1;
      repeat (64) @(posedge ck);
    end
    nrec = 0;
    record_code = code;
    wait (nrec == nbits);
    record_code = -1;
    if (pattern_to_light == 1'b0) $display("chk %0d %b %0d", code, chk_lock, chk_cnt);
  endtask

  // The zero crossing of v_dec after time t0, interpolated within a step.
  task automatic crossing_after(input real t0, output real tc);
    real vp, tp;
    if ($realtime < t0) #(t0 - $realtime);
    vp = dut.v_dec; tp = $realtime;
    forever begin
      #(dut.DT_NS);
      if ((vp < 0.0) != (dut.v_dec < 0.0)) begin
        tc = tp + (0.0 - vp) / (dut.v_dec - vp) * ($realtime - tp);
        return;
      end
      vp = dut.v_dec; tp = $realtime;
      if ($realtime > t0 + 20.0) begin $display("no crossing within 20 ns of %f", t0); $finish; end
    end
  endtask

  initial begin
    real f, amp, vmax, vmin, per, tc, flo, fhi;
    if (!$value$plusargs("mode=%s", mode)) begin $display("no +mode="); $finish; end
    if (!$value$plusargs("trim=%d", itrim)) itrim = 19;
    if (!$value$plusargs("nbits=%d", nbits)) nbits = 127;
    if (!$value$plusargs("code_lo=%d", code_lo)) code_lo = 0;
    if (!$value$plusargs("code_hi=%d", code_hi)) code_hi = 31;
    trim = itrim[4:0];
    if (mode == "lat") begin
      ten = 1'b1; td = 1'b0; light = 1'b0;
      #40.0 td = 1'b1;
      crossing_after(40.0, tc); $display("lat r %.6f", tc - 40.0);
      #(80.0 - $realtime) td = 1'b0;
      crossing_after(80.0, tc); $display("lat f %.6f", tc - 80.0);
    end else if (mode == "codes") begin
      ten = 1'b1; light = 1'b0; pattern_on = 1'b1;
      for (i = code_lo; i <= code_hi; i = i + 1) run_record(i);
    end else if (mode == "light") begin
      ten = 1'b0; td = 1'b0; pattern_to_light = 1'b1; pattern_on = 1'b1;
      run_record(itrim);
    end else if (mode == "ac") begin
      if (!$value$plusargs("nf=%d", nf)) nf = 40;
      if (!$value$plusargs("f_lo_mhz=%f", flo)) flo = 10.0;
      if (!$value$plusargs("f_hi_mhz=%f", fhi)) fhi = 3000.0;
      ten = 1'b0; td = 1'b0; light = 1'b0;
      #20.0;
      for (i = 0; i < nf; i = i + 1) begin
        f = flo * 1e6 * $pow(fhi / flo, i / (nf - 1.0));
        per = 1e9 / f;
        vmax = -1e30; vmin = 1e30;
        // 20 ns and a period to settle (the poles are above 300 MHz), then a period measured
        amp = $realtime;
        while ($realtime - amp < 20.0 + 2.0 * per) begin
          dut.i_ext_ua = $sin(2.0 * 3.141592653589793 * ($realtime - amp) / per);
          if ($realtime - amp > 20.0 + per) begin
            if (dut.v_tia > vmax) vmax = dut.v_tia;
            if (dut.v_tia < vmin) vmin = dut.v_tia;
          end
          #(dut.DT_NS);
        end
        dut.i_ext_ua = 0.0;
        $display("ac %.6e %.6e", f, (vmax - vmin) / 2.0);
      end
    end else begin
      $display("unknown +mode=%0s", mode); $finish;
    end
    $display("done");
    $finish;
  end
endmodule
