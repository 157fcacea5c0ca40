//---------------------------------------------------------------------------------------------
// err_count.sv: 16-bit error counter, saturating at 0xFFFF
//---------------------------------------------------------------------------------------------
// Counts CK edges with inc high; holds at 0xFFFF; cleared only by reset (the CK domain's
// synchronised reset, tmode.sv). full is registered as the count reaches 0xFFFF, so that the
// 16-input compare is not in the increment's path (the slow corner's 4 ns).
`timescale 1ns / 1ps
module err_count (
    input  logic        ck,     // decision clock, 250 MHz
    input  logic        rst_n,  // reset, asserted asynchronously, released on CK
    input  logic        inc,    // one error this bit
    output logic [15:0] count   // errors counted since reset
);
  logic full;  // count is 0xFFFF

  always_ff @(posedge ck or negedge rst_n)
    if (!rst_n) begin
      count <= 16'd0;
      full <= 1'b0;
    end else if (inc && !full) begin
      count <= count + 16'd1;
      full <= (count == 16'hfffe);
    end
endmodule
