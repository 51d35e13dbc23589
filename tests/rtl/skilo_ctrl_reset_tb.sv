`timescale 1ns / 1ps

// Reset test of skilo_ctrl in Icarus. Every input starts unknown and rst_n is then
// asserted; from that moment no output bit may be x or z, in reset, after the release
// and through a start of the sequencer. Prints each bit found unknown and their count.
module skilo_ctrl_reset_tb;

  parameter int PRESET = 0;

  localparam real REF_HALF  = 5.208;
  localparam real FDIV_HALF = 5.175;
  localparam real SCLK_HALF = 50.0;

  logic ref_clk, fdiv, rst_n, sclk, sen, sdi, preset, vlo, vhi;
  logic       sdo, lock, en, rstb, hold, clrb;
  logic [3:0] m;
  logic [1:0] a;
  logic [6:0] t;
  logic [2:0] b;
  logic [2:0] icp;

  skilo_ctrl dut (.*);

  // Output bits in the order of the d_cosim vector
  wire [24:0] outputs = {sdo, lock, en, rstb, hold, clrb, m, a, t, b, icp};
  logic [24:0] seen = '0;

  function automatic string bit_name(input int index);
    if (index == 24) return "sdo";
    if (index == 23) return "lock";
    if (index == 22) return "en";
    if (index == 21) return "rstb";
    if (index == 20) return "hold";
    if (index == 19) return "clrb";
    if (index >= 15) return $sformatf("m%0d", index - 15);
    if (index >= 13) return $sformatf("a%0d", index - 13);
    if (index >= 6) return $sformatf("t%0d", index - 6);
    if (index >= 3) return $sformatf("b%0d", index - 3);
    return $sformatf("icp%0d", index);
  endfunction

  task automatic sample();
    for (int i = 0; i < 25; i++) begin
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1 && !seen[i]) begin
        seen[i] = 1'b1;
        $display("unknown %s at %0.1f ns: %b", bit_name(i), $realtime, outputs[i]);
      end
    end
  endtask

  // Clocks start once reset is asserted
  initial begin
    #5.0;
    ref_clk = 1'b0;
    forever #(REF_HALF) ref_clk = ~ref_clk;
  end

  initial begin
    #7.0;
    fdiv = 1'b0;
    forever #(FDIV_HALF) fdiv = ~fdiv;
  end

  always @(posedge ref_clk) begin
    #1.0;
    if (rst_n === 1'b0 || rst_n === 1'b1)
      sample();
  end

  `include "serial_frame.svh"

  initial begin
    int count;

    // Reset with every other input unknown
    #1.0;
    rst_n = 1'b0;
    #1.0;
    sample();

    // Inputs settle, then the release away from a ref edge
    #18.0;
    sclk   = 1'b0;
    sen    = 1'b0;
    sdi    = 1'b0;
    preset = PRESET[0];
    vlo    = 1'b0;
    vhi    = 1'b0;
    #80.0;
    @(negedge ref_clk);
    rst_n = 1'b1;
    repeat (3000) @(posedge ref_clk);

    // A start of the sequencer
    write_register(0, 8'h0f);
    repeat (3000) @(posedge ref_clk);
    #2.0;
    sample();

    count = 0;
    for (int i = 0; i < 25; i++)
      count += int'(seen[i]);
    $display("reset_unknowns = %0d", count);
    $finish;
  end

endmodule
