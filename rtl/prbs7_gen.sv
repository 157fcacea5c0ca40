//---------------------------------------------------------------------------------------------
// prbs7_gen.sv: PRBS7 test pattern for the test leg
//---------------------------------------------------------------------------------------------
// Reset (rst_n low, asynchronous) seeds the register with all ones; its release is
// synchronised to CKT by two flops, so the first shift comes on the second CKT edge after
// release. td is the register's oldest bit, so the sequence after reset starts with seven
// ones, and it repeats every 127 bits. tools/meas.tcl (meas::prbs7) computes the same
// sequence; tests/test_rtl.tcl compares the two in Icarus.
`timescale 1ns / 1ps
module prbs7_gen (
    input  logic ckt,    // test-pattern clock, 250 MHz
    input  logic rst_n,  // asynchronous reset, active low
    output logic td      // test data to the test leg (through a kit buffer)
);
  logic [1:0] rst_sync;
  logic [6:0] lfsr;

  always_ff @(posedge ckt or negedge rst_n)
    if (!rst_n) rst_sync <= 2'b00;
    else rst_sync <= {rst_sync[0], 1'b1};

  always_ff @(posedge ckt or negedge rst_sync[1])
    if (!rst_sync[1]) lfsr <= 7'h7f;
    else lfsr <= {lfsr[5:0], lfsr[6] ^ lfsr[5]};

  assign td = lfsr[6];
endmodule
