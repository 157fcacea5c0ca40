//---------------------------------------------------------------------------------------------
// logic_reset.sv: outputs of the synthesised tmode left unknown after reset
//---------------------------------------------------------------------------------------------
// Runs Yosys's netlist of tmode on the kit's cell models (FUNCTIONAL, unit delay on the flops).
// Every flop starts unknown; both clocks run throughout; RST_N is low for 10 CK cycles. From
// the third CK edge of reset to 200 bits after release, each output bit (TD, LOCK, ERRCNT[15:0])
// is sampled mid-bit; one that is ever X or Z counts once. DIN is the logic's own TD, retimed
// by one bench stage, so the checker runs and locks. Prints "x_outputs = N".
`timescale 1ns / 1ps
`default_nettype wire
module logic_reset;
  localparam real T = 4.0;
  logic ck = 1'b0, ckt = 1'b0, rst_n = 1'b0, din = 1'b0;
  wire td, lock;
  wire [15:0] errcnt;
  initial begin #3.5; forever begin ck = 1'b1; #(T / 2); ck = 1'b0; #(T / 2); end end
  initial begin #3.25; forever begin ckt = 1'b1; #(T / 2); ckt = 1'b0; #(T / 2); end end

  tmode dut (.CKT(ckt), .CK(ck), .RST_N(rst_n), .DIN(din), .TD(td), .ERRCNT(errcnt), .LOCK(lock));

  // DIN: TD sampled mid-bit, a known 0 until TD is known.
  always @(negedge ck) din <= (td === 1'b1);

  logic [17:0] ever_x = '0;
  int lock_at = -1;
  initial begin
    repeat (3) @(negedge ck);
    for (int i = 0; i < 7 + 200; i++) begin
      if (i == 7) rst_n = 1'b1;
      if ($isunknown(td)) ever_x[17] = 1'b1;
      if ($isunknown(lock)) ever_x[16] = 1'b1;
      for (int b = 0; b < 16; b++) if ($isunknown(errcnt[b])) ever_x[b] = 1'b1;
      if (lock === 1'b1 && lock_at < 0) lock_at = i - 7;
      @(negedge ck);
    end
    $display("gate-level LOCK first seen %0d bits after release (-1: never)", lock_at);
    $display("x_outputs = %0d", $countones(ever_x));
    $finish;
  end
endmodule
