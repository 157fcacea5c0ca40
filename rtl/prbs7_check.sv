//---------------------------------------------------------------------------------------------
// prbs7_check.sv: PRBS7 checker that locks on the received data
//---------------------------------------------------------------------------------------------
// One received bit a CK edge, taken into a flop first (d), so that no path runs from the DIN
// port deeper than one flop. The checker loads seven received bits as the seed of its own
// LFSR (x^7 + x^6 + 1), refusing the all-zero seed (the window of seven then slides on), and
// then predicts each next bit from its own register, so one flipped bit costs one error.
// While unlocked, a wrong prediction restarts the load with that bit as the first seed bit;
// 32 correct predictions in a row set LOCK. While locked, err flags each wrong prediction, and
// 8 errors within the last 32 bits drop LOCK and restart the load. No seven-zeros rule: a
// stuck input fails the running LFSR's predictions instead. rst_n is the CK domain's
// synchronised reset (tmode.sv).
`timescale 1ns / 1ps
module prbs7_check (
    input  logic ck,     // decision clock, 250 MHz
    input  logic rst_n,  // reset, asserted asynchronously, released on CK
    input  logic din,    // received bit, stable at CK's rising edge
    output logic err,    // the last bit was predicted wrong while locked (the counter's enable)
    output logic lock    // 32 correct predictions in a row seen, fewer than 8 errors in 32 since
);
  localparam int unsigned LOCK_RUN = 32;  // correct predictions in a row that set LOCK
  localparam int unsigned WIN = 32;       // loss-of-lock window, bits
  localparam int unsigned WIN_ERRS = 8;   // errors within the window that drop LOCK

  logic       d;         // the received bit, one CK cycle late
  logic [6:0] sr;        // seed while loading, then the checker's own LFSR
  logic [2:0] nload;     // seed bits loaded, 0..7 (7: a whole seed, running)
  logic [5:0] ngood;     // correct predictions in a row while unlocked, 0..32
  logic [WIN-2:0] ewin;  // errors of the 31 bits before this one while locked, newest in bit 0
  logic [3:0] nwin;      // ones in ewin, 0..7

  logic       pred;      // sr[6] ^ sr[5], the next bit of the sequence, kept in its own flop
                         // so that a wrong bit is one XOR2 from two flops (slow corner, 4 ns)
  wire        run = (nload == 3'd7);               // a seed is loaded: predicting
  wire        wrong = run && (d != pred);
  wire  [6:0] seed = {sr[5:0], d};                 // the last seven bits, this one included
  wire        lost = lock && wrong && (nwin == WIN_ERRS - 1);  // the 8th in this bit's window

  // The input flop, and the error flag registered for the counter (which so counts a CK cycle
  // after the wrong bit: its carry chain gets a whole cycle).
  always_ff @(posedge ck or negedge rst_n)
    if (!rst_n) begin
      d <= 1'b0;
      err <= 1'b0;
    end else begin
      d <= din;
      err <= lock && wrong;
    end

  always_ff @(posedge ck or negedge rst_n)
    if (!rst_n) begin
      sr <= 7'd0;
      pred <= 1'b0;
      nload <= 3'd0;
      ngood <= 6'd0;
      lock <= 1'b0;
      ewin <= '0;
      nwin <= 4'd0;
    end else if (!run) begin
      // Loading: shift the bit in; the seventh completes the seed unless all seven are zero.
      sr <= seed;
      pred <= sr[5] ^ sr[4];
      if (nload < 3'd6) nload <= nload + 3'd1;
      else if (seed != 7'd0) nload <= 3'd7;
    end else if (!lock) begin
      // Hunting for LOCK: any wrong prediction restarts the load with this bit.
      if (wrong) begin
        sr <= {6'd0, d};
        pred <= 1'b0;
        nload <= 3'd1;
        ngood <= 6'd0;
      end else begin
        sr <= {sr[5:0], pred};
        pred <= sr[5] ^ sr[4];
        ngood <= ngood + 6'd1;
        if (ngood == LOCK_RUN - 1) lock <= 1'b1;
      end
    end else if (lost) begin
      // The eighth error within 32 bits: unlock and load again, this bit first.
      sr <= {6'd0, d};
      pred <= 1'b0;
      nload <= 3'd1;
      ngood <= 6'd0;
      lock <= 1'b0;
      ewin <= '0;
      nwin <= 4'd0;
    end else begin
      // Locked: run on the checker's own prediction, whatever was received.
      sr <= {sr[5:0], pred};
      pred <= sr[5] ^ sr[4];
      ewin <= {ewin[WIN-3:0], wrong};
      nwin <= nwin + {3'd0, wrong} - {3'd0, ewin[WIN-2]};
    end
endmodule
