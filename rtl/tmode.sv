//---------------------------------------------------------------------------------------------
// tmode.sv: test-mode logic, PRBS7 generator, checker and error counter
//---------------------------------------------------------------------------------------------
// Two clock domains and nothing between them: prbs7_gen on CKT drives TD (to the test leg);
// prbs7_check and err_count on CK read DIN (the flip-flop's DOUT behind its buffer). RST_N is
// asynchronous; each domain releases it through its own two-flop synchroniser (the CKT one is
// inside prbs7_gen). Reset seeds the generator with all ones, clears the counter and unlocks
// the checker.
`timescale 1ns / 1ps
module tmode (
    input  logic        CKT,     // test-pattern clock, 250 MHz
    input  logic        CK,      // decision clock, 250 MHz
    input  logic        RST_N,   // asynchronous reset, active low
    input  logic        DIN,     // received data, sampled on CK's rising edge
    output logic        TD,      // PRBS7 test data
    output logic [15:0] ERRCNT,  // errors counted while locked, saturating
    output logic        LOCK     // the checker follows the received PRBS7
);
  logic [1:0] rst_sync_ck;
  logic       err;

  always_ff @(posedge CK or negedge RST_N)
    if (!RST_N) rst_sync_ck <= 2'b00;
    else rst_sync_ck <= {rst_sync_ck[0], 1'b1};

  prbs7_gen u_gen (.ckt(CKT), .rst_n(RST_N), .td(TD));
  prbs7_check u_check (.ck(CK), .rst_n(rst_sync_ck[1]), .din(DIN), .err(err), .lock(LOCK));
  err_count u_count (.ck(CK), .rst_n(rst_sync_ck[1]), .inc(err), .count(ERRCNT));
endmodule
