`timescale 1ns / 1ps

// Divider ratio (4 m + a) on every fdiv edge from a preset start, for the comparison with
// the budget's own modulator. fdiv starts 1.3 ns after rstb rises, as the divider does,
// and the first edge's ratio, one LO cycle long for the detector's offset, is left out.
module skilo_mash_tb;

  parameter int NINT  = 15;
  parameter int FRAC  = 349525;
  parameter int EDGES = 4096;

  logic ref_clk = 1'b0;
  logic fdiv    = 1'b0;
  logic rst_n   = 1'b1;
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
    wait (rstb);
    #1.3;
    forever begin
      fdiv = 1'b1;
      #(5.175) fdiv = 1'b0;
      #(5.175);
    end
  end

  // A falling rst_n resets the divider side, whose clock is stopped
  initial begin
    #1 rst_n = 1'b0;
    #49 rst_n = 1'b1;
    @(posedge fdiv);
    repeat (EDGES) begin
      @(posedge fdiv);
      #1;
      $display("ratio %0d", 4 * m + a);
    end
    $finish;
  end

endmodule
