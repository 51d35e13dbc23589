`timescale 1ns / 1ps

// Divider ratio (4 m + a) on every fdiv edge once the modulator runs, from a preset start,
// for the comparison with the budget's own modulator.
module skilo_mash_tb;

  parameter int NINT  = 15;
  parameter int FRAC  = 349525;
  parameter int EDGES = 4096;

  logic ref_clk = 1'b0;
  logic fdiv    = 1'b0;
  logic rst_n   = 1'b0;
  logic sclk    = 1'b0;
  logic sen     = 1'b0;
  logic sdi     = 1'b0;
  logic preset  = 1'b1;
  logic vlo     = 1'b0;
  logic vhi     = 1'b0;

  logic       sdo, lock, en, rstb, hold, clrb;
  logic [3:0] m;
  logic [1:0] a;
  logic [6:0] t;
  logic [2:0] b;
  logic [2:0] icp;

  skilo_ctrl #(
    .NINT_RESET (5'(NINT)),
    .FRAC_RESET (20'(FRAC))
  ) dut (.*);

  always #(5.208) ref_clk = ~ref_clk;

  initial begin
    #3.0;
    forever #(5.175) fdiv = ~fdiv;
  end

  initial begin
    #50 rst_n = 1'b1;
    wait (dut.mash_on);
    repeat (EDGES) begin
      @(posedge fdiv);
      #1;
      $display("ratio %0d", 4 * m + a);
    end
    $finish;
  end

endmodule
