//---------------------------------------------------------------------------------------------
// prbs7_gen_tb.sv: prints prbs7_gen's first 300 bits after reset
//---------------------------------------------------------------------------------------------
// One bit a line, sampled just before each CKT edge; an unknown output prints "X".
`timescale 1ns / 1ps
module prbs7_gen_tb;
  logic ckt = 0, rst_n = 0;
  wire td;
  prbs7_gen dut (.ckt(ckt), .rst_n(rst_n), .td(td));
  always #2 ckt = ~ckt;
  integer i;
  initial begin
    #9 rst_n = 1;            // released between edges
    @(posedge ckt); @(posedge ckt);   // the synchroniser's two edges
    for (i = 0; i < 300; i = i + 1) begin
      #3.9;                  // just before the next rising edge
      if (td !== 1'b0 && td !== 1'b1) $display("X"); else $display("%0d", td);
      @(posedge ckt);
    end
    $finish;
  end
endmodule
