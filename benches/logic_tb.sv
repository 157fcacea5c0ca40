//---------------------------------------------------------------------------------------------
// logic_tb.sv: test-mode logic around the channel model, self-checking
//---------------------------------------------------------------------------------------------
// tmode's generator drives the channel model's test leg (ten = 1, light = 0, trim = 19); the
// channel's decision comes back to DIN through a bench stage that adds 0 to 3 CK cycles of
// latency, flips chosen bits or holds DIN stuck. Every CK edge, LOCK and ERRCNT are compared
// with a reference of the checker's rules kept in this bench; each case adds its own checks.
// A second tmode, fed its own TD through one stage on clocks of its own, runs the counter into
// saturation.
// Prints "flip_errors = N" for each of the 127 positions of a locked record and, last,
// "failures = N" (every failed check); anything that stops the bench ends in $fatal.
`timescale 1ns / 1ps
module logic_tb;
  localparam real T = 4.0;          // bit period, ns
  localparam int unsigned PRE = 64; // bits from reset to LOCK at most (rx_prbs's preamble)
  localparam int unsigned REC = 127;

  int failures = 0;
  task automatic check(input bit ok, input string what);
    if (!ok) begin
      failures++;
      if (failures <= 40) $display("FAIL at %0t ns: %s", $time, what);
    end
  endtask

  // ---- clocks: CK rises at 3.5 ns of each 4 ns frame (t = 0 at a data crossing at the flip-flop
  // input); CKT rises LATENCY_NS before that crossing, so that crossings arrive at t = 0.
  logic ck = 1'b0, ckt = 1'b0;
  real lat_ns, ckt_at;
  initial begin
    lat_ns = u_ch.LATENCY_NS;
    if (!(lat_ns >= 0.0 && lat_ns < 40.0)) $fatal(1, "channel LATENCY_NS = %f ns is not usable", lat_ns);
    ckt_at = 3.5 + 0.5 - lat_ns;
    while (ckt_at < 0.0) ckt_at = ckt_at + T;
    while (ckt_at >= T) ckt_at = ckt_at - T;
    $display("channel LATENCY_NS %.3f ns: CKT rises at %.3f ns of the frame, CK at 3.5 ns", lat_ns, ckt_at);
    fork
      begin #3.5; forever begin ck = 1'b1; #(T / 2); ck = 1'b0; #(T / 2); end end
      begin #(ckt_at); forever begin ckt = 1'b1; #(T / 2); ckt = 1'b0; #(T / 2); end end
    join
  end

  // ---- the chain: generator -> channel -> bench stage -> checker ---------------------------
  logic rst_n = 1'b0;
  logic td, dout, lock;
  logic [15:0] errcnt;
  logic [3:0] pipe = '0;        // dout sampled mid-bit (CK's falling edge), then 1..3 more cycles
  int   lat_cyc = 0;            // 0..3: cycles of latency added between dout and DIN
  logic flip = 1'b0;            // invert the bit that the checker samples at the next CK edge
  logic stuck = 1'b0, stuck_v = 1'b0;
  logic din;

  // The channel at a 50 ps step (80 a bit; 10 ps is its default): this bench needs its
  // decisions, not its fine waveform, and Icarus runs the model at about 0.1 M steps a second.
  channel #(.DT_NS(0.05)) u_ch (.ck(ck), .td(td), .ten(1'b1), .light(1'b0), .trim(5'd19), .dout(dout));
  always @(negedge ck) pipe <= {pipe[2:0], dout};
  assign din = stuck ? stuck_v : (pipe[lat_cyc] ^ flip);
  tmode dut (.CKT(ckt), .CK(ck), .RST_N(rst_n), .DIN(din), .TD(td), .ERRCNT(errcnt), .LOCK(lock));

  // Bits seen by the checker since its reset released (the CK domain's synchronised reset).
  int nbit = 0;
  always @(posedge ck) nbit <= dut.rst_sync_ck[1] ? nbit + 1 : 0;

  // ---- reference of the checker's rules -----------------------------------------------------
  // The checker takes DIN into a flop before it acts on it, and the counter counts an error
  // one CK cycle after the checker found it: the reference reads DIN one edge late (0 while in
  // reset) and its count is compared one edge late. LOAD: seven bits make a seed, an all-zero seed is refused (the window slides on). HUNT:
  // predict from the seed's LFSR (x^7 + x^6 + 1); a wrong bit restarts LOAD with that bit; 32
  // right in a row lock. LOCKED: predict, count each wrong bit (saturating at 0xFFFF); the 8th
  // wrong bit within the last 32 unlocks and restarts LOAD with that bit.
  typedef enum {R_LOAD, R_HUNT, R_LOCKED} rstate_t;
  rstate_t   r_state = R_LOAD;
  bit [6:0]  r_reg = '0;
  int        r_n = 0, r_good = 0, r_cnt = 0, r_cnt_q = 0, r_werr = 0;
  bit        r_win[$];
  bit        r_b, r_p, r_din1 = 1'b0;
  always @(posedge ck) begin
    if (!dut.rst_sync_ck[1]) begin
      r_state = R_LOAD; r_reg = '0; r_n = 0; r_good = 0; r_cnt = 0; r_cnt_q = 0; r_win = {};
      r_werr = 0; r_din1 = 1'b0;
    end else begin
      r_b = r_din1;
      r_din1 = din;
      r_cnt_q = r_cnt;
      r_p = r_reg[6] ^ r_reg[5];
      case (r_state)
        R_LOAD: begin
          r_reg = {r_reg[5:0], r_b};
          r_n++;
          if (r_n >= 7 && r_reg != 7'd0) begin r_state = R_HUNT; r_good = 0; end
        end
        R_HUNT:
          if (r_b !== r_p) begin
            r_reg = {6'd0, r_b}; r_n = 1; r_state = R_LOAD;
          end else begin
            r_reg = {r_reg[5:0], r_p}; r_good++;
            if (r_good == 32) begin r_state = R_LOCKED; r_win = {}; r_werr = 0; end
          end
        R_LOCKED: begin
          r_win.push_back(r_b !== r_p);
          r_werr += (r_b !== r_p);
          if (r_win.size() > 32) r_werr -= r_win.pop_front();
          if (r_b !== r_p && r_cnt < 16'hffff) r_cnt++;
          if (r_werr >= 8) begin
            r_reg = {6'd0, r_b}; r_n = 1; r_state = R_LOAD;
          end else r_reg = {r_reg[5:0], r_p};
        end
      endcase
    end
  end
  int ref_miss = 0;
  always @(negedge ck) if (rst_n) begin
    if (lock !== (r_state == R_LOCKED) || errcnt !== r_cnt_q[15:0]) begin
      ref_miss++;
      check(1'b0, $sformatf("reference: LOCK %b ERRCNT %0d, rules give %b %0d",
                            lock, errcnt, r_state == R_LOCKED, r_cnt_q));
    end
  end

  // LOCK falls seen since the flag was last cleared.
  int lock_falls = 0;
  always @(negedge lock) if (rst_n) lock_falls++;

  // The saturation instance's signals (below).
  logic s_rst_n = 1'b0, s_td, s_lock, s_pipe = 1'b0, s_flip = 1'b0, sat_done = 1'b0;
  logic [15:0] s_cnt;

  // ---- case steps -------------------------------------------------------------------------
  task automatic bits(input int n);
    repeat (n) @(negedge ck);
  endtask

  task automatic reset_chain(input int lat);
    @(negedge ck);
    rst_n = 1'b0; flip = 1'b0; stuck = 1'b0; lat_cyc = lat;
    bits(4);
    rst_n = 1'b1;
    lock_falls = 0;
  endtask

  // Waits for LOCK up to maxbits checker bits; returns the bit at which it was seen, or -1.
  task automatic wait_lock(input int maxbits, output int at);
    at = -1;
    for (int i = 0; i < maxbits + 4; i++) begin
      @(negedge ck);
      if (lock === 1'b1) begin at = nbit; return; end
    end
  endtask

  // A clean record after LOCK: no error counted, LOCK never falls.
  task automatic clean_record(input string name, input int n);
    int c0;
    c0 = errcnt;
    lock_falls = 0;
    bits(n);
    check(errcnt === c0[15:0], $sformatf("%s: %0d errors counted over %0d clean bits", name, errcnt - c0, n));
    check(lock_falls == 0 && lock === 1'b1, $sformatf("%s: LOCK fell during clean bits", name));
  endtask

  int at, c0, c1, nflip;
  initial begin
    wait (ck === 1'b1);

    // 1. Clean records at 0..3 cycles of added latency: LOCK within the 64-bit preamble, then
    //    no error over two records.
    for (int l = 0; l <= 3; l++) begin
      reset_chain(l);
      wait_lock(PRE, at);
      check(at > 0 && at <= PRE, $sformatf("latency %0d: LOCK at bit %0d, expected by bit %0d", l, at, PRE));
      check(errcnt === 16'd0, $sformatf("latency %0d: ERRCNT %0d at LOCK", l, errcnt));
      clean_record($sformatf("latency %0d", l), 2 * REC);
      $display("case clean, latency %0d cycles: LOCK at bit %0d, ERRCNT %0d", l, at, errcnt);
    end

    // 2. One flipped bit at each of the 127 positions of a locked record (latency 2), each in
    //    its own record followed by a clean one; the counter must move by exactly 1.
    reset_chain(2);
    wait_lock(PRE, at);
    check(at > 0, "flips: no LOCK");
    bits(10);
    for (int p = 0; p < REC; p++) begin
      c0 = errcnt;
      lock_falls = 0;
      for (int i = 0; i < 2 * REC; i++) begin
        @(negedge ck);
        flip = (i == p);
      end
      @(negedge ck);
      flip = 1'b0;
      c1 = errcnt;
      $display("flip_errors = %0d", c1 - c0);
      check(c1 - c0 == 1, $sformatf("flip at position %0d: %0d errors counted", p, c1 - c0));
      check(lock_falls == 0 && lock === 1'b1, $sformatf("flip at position %0d: LOCK fell", p));
      bits(REC - 1);  // the next record starts 2 x 127 + 127 bits on: the same PRBS phase + p + 1
    end

    // 3. Loss of lock, then a bit error inside the seed load: 8 inverted bits unlock the checker
    //    (8 errors counted), whose next seed starts with the 8th; bit j of that seed is flipped too
    //    (j = 0: the inverted 8th bit alone). It must lock again within a preamble, count nothing
    //    more, and stay clean.
    for (int j = 0; j < 7; j++) begin
      reset_chain(1);
      wait_lock(PRE, at);
      check(at > 0, $sformatf("seed error %0d: no first LOCK", j));
      bits(20);
      c0 = errcnt;
      for (int i = 0; i < 8 + j; i++) begin
        @(negedge ck);
        flip = (i < 8) || (i == 7 + j);
      end
      @(negedge ck);
      flip = 1'b0;
      bits(2);
      check(lock === 1'b0 && lock_falls == 1, $sformatf("seed error %0d: LOCK did not fall after 8 errors", j));
      check(errcnt - c0 == 8, $sformatf("seed error %0d: %0d errors counted for 8 inverted bits", j, errcnt - c0));
      c0 = nbit;
      wait_lock(PRE, at);
      check(at > 0, $sformatf("seed error %0d: no LOCK again within %0d bits", j, PRE));
      check(errcnt == 8, $sformatf("seed error %0d: ERRCNT %0d after relock, 8 expected", j, errcnt));
      clean_record($sformatf("seed error %0d", j), REC);
      $display("case seed error at seed bit %0d: relock %0d bits after the loss, ERRCNT %0d", j, at - c0, errcnt);
    end

    // 4. Stuck-at-0 and stuck-at-1 from reset: never LOCK, nothing counted.
    for (int v = 0; v <= 1; v++) begin
      reset_chain(0);
      stuck_v = v; stuck = 1'b1;
      lock_falls = 0;
      at = -1;
      for (int i = 0; i < 4 * REC; i++) begin
        @(negedge ck);
        if (lock !== 1'b0 && at < 0) at = nbit;
      end
      check(at < 0 && errcnt === 16'd0, $sformatf("stuck-at-%0d from reset: LOCK at bit %0d, ERRCNT %0d", v, at, errcnt));
      $display("case stuck-at-%0d from reset: LOCK %b over %0d bits, ERRCNT %0d", v, lock, 4 * REC, errcnt);
    end

    // 5. Stuck-at-0 and stuck-at-1 after LOCK: exactly 8 errors counted, LOCK falls and stays
    //    low while stuck; released, LOCK comes back within a preamble with nothing more counted.
    for (int v = 0; v <= 1; v++) begin
      reset_chain(3);
      wait_lock(PRE, at);
      check(at > 0, $sformatf("stuck-at-%0d after lock: no LOCK", v));
      bits(30);
      lock_falls = 0;
      stuck_v = v; stuck = 1'b1;
      c0 = 0;
      for (int i = 0; i < 4 * REC; i++) begin
        @(negedge ck);
        if (i > 40 && lock !== 1'b0) c0++;
      end
      check(c0 == 0 && lock_falls == 1, $sformatf("stuck-at-%0d after lock: LOCK high %0d bits late in the stuck run, %0d falls", v, c0, lock_falls));
      check(errcnt == 8, $sformatf("stuck-at-%0d after lock: ERRCNT %0d, 8 expected", v, errcnt));
      stuck = 1'b0;
      c1 = nbit;
      wait_lock(PRE, at);
      check(at > 0, $sformatf("stuck-at-%0d after lock: no relock within %0d bits", v, PRE));
      clean_record($sformatf("stuck-at-%0d relock", v), REC);
      check(errcnt == 8, $sformatf("stuck-at-%0d after relock: ERRCNT %0d", v, errcnt));
      $display("case stuck-at-%0d after LOCK: ERRCNT %0d, relock %0d bits after release", v, errcnt, at - c1);
    end

    wait (sat_done);
    check(ref_miss == 0, $sformatf("%0d CK edges off the reference", ref_miss));
    $display("failures = %0d", failures);
    $finish;
  end

  // ---- saturation: a second tmode reads its own TD through one stage; once locked, every
  // fifth bit is flipped (at most 7 errors in any 32 bits, so LOCK holds) until 65535 + 500
  // errors have gone in; ERRCNT must reach 0xFFFF exactly, never fall, and stay there. It needs
  // about 330,000 bits and no channel, so it runs on clocks of its own, 0.2 ns a bit (the RTL
  // has no delays): CKS rises at 0, CKTS at 0.05 ns, the stage samples TD at CKS's fall.
  localparam real TS = 0.2;
  logic cks = 1'b0, ckts = 1'b0;
  initial begin
    fork
      forever begin cks = 1'b1; #(TS / 2); cks = 1'b0; #(TS / 2); end
      begin #(TS / 4); forever begin ckts = 1'b1; #(TS / 2); ckts = 1'b0; #(TS / 2); end end
    join
  end
  always @(negedge cks) s_pipe <= s_td;
  tmode sat (.CKT(ckts), .CK(cks), .RST_N(s_rst_n), .DIN(s_pipe ^ s_flip), .TD(s_td), .ERRCNT(s_cnt), .LOCK(s_lock));
  int s_sent = 0, s_prev = 0, s_back = 0;
  initial begin
    wait (cks === 1'b1);
    repeat (4) @(negedge cks);
    s_rst_n = 1'b1;
    wait_sat_lock();
    for (int i = 0; s_sent < 65535 + 500; i++) begin
      @(negedge cks);
      if (s_flip && s_lock !== 1'b1) check(1'b0, "saturation: LOCK fell");
      s_flip = (i % 5 == 0);
      if (s_flip) s_sent++;
      if (s_cnt < s_prev) s_back++;
      s_prev = s_cnt;
    end
    @(negedge cks); s_flip = 1'b0;
    repeat (8) @(negedge cks);
    check(s_cnt === 16'hffff && s_back == 0 && s_lock === 1'b1,
          $sformatf("saturation: ERRCNT %h after %0d errors, fell %0d times, LOCK %b", s_cnt, s_sent, s_back, s_lock));
    $display("case saturation: %0d errors sent while locked, ERRCNT %h", s_sent, s_cnt);
    sat_done = 1'b1;
  end
  task automatic wait_sat_lock;
    for (int i = 0; i < PRE + 8; i++) begin
      @(negedge cks);
      if (s_lock === 1'b1) return;
    end
    check(1'b0, "saturation: no LOCK");
  endtask

  // Nothing may hang the bench: a bound by bits, far beyond the cases' own.
  initial begin
    #(T * 2000000);
    $fatal(1, "logic_tb: cases did not finish within 2,000,000 bits");
  end
endmodule
