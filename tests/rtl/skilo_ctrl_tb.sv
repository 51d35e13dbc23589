`timescale 1ns / 1ps

// Self-checking testbench of skilo_ctrl in Icarus: reset and preset start, the serial
// port, the thermometer decoder and the modulator's average ratio. fdiv runs free here,
// so the band search runs once only, to exercise the two-cycle monitor, and every other
// start after the preset one uses manual_band to skip it.
module skilo_ctrl_tb;

  parameter int NINT    = 15;
  parameter int FRAC    = 349525;
  parameter int CTRL    = 5'b01110;
  parameter int BAND    = 32;
  parameter int ICP     = 1;
  parameter int SEED    = 1;
  parameter int PRESET  = 1;
  parameter int NINT2   = 16;
  parameter int FRAC2   = 786432;
  parameter int CYCLES  = 16384;

  localparam real REF_HALF  = 5.208;
  localparam real FDIV_HALF = 5.175;
  localparam real SCLK_HALF = 50.0;

  logic ref_clk = 1'b0;
  logic fdiv    = 1'b0;
  logic rst_n   = 1'b0;
  logic sclk    = 1'b0;
  logic sen     = 1'b0;
  logic sdi     = 1'b0;
  logic preset  = PRESET[0];
  logic vlo     = 1'b0;
  logic vhi     = 1'b0;

  logic       sdo, lock, en, rstb, hold, clrb;
  logic [3:0] m;
  logic [1:0] a;
  logic [6:0] t;
  logic [2:0] b;
  logic [2:0] icp;

  skilo_ctrl #(
    .CTRL_RESET (5'(CTRL)),
    .NINT_RESET (5'(NINT)),
    .FRAC_RESET (20'(FRAC)),
    .ICP_RESET  (3'(ICP)),
    .BAND_RESET (6'(BAND)),
    .DITHER_SEED(23'(SEED))
  ) dut (.*);

  // Clocks
  always #(REF_HALF) ref_clk = ~ref_clk;

  initial begin
    #3.0;
    forever #(FDIV_HALF) fdiv = ~fdiv;
  end

  // Checks
  int checks = 0;
  int errors = 0;

  task automatic check(input logic ok, input string what);
    checks++;
    if (ok !== 1'b1) begin
      errors++;
      $display("FAIL at %0.1f ns: %s", $realtime, what);
    end
  endtask

  function automatic int ones(input logic [6:0] bits);
    ones = 0;
    for (int i = 0; i < 7; i++)
      ones += bits[i];
  endfunction

  function automatic logic [6:0] segments(input int code);
    segments = 7'((8'd1 << (code / 8)) - 8'd1);
  endfunction

  // Serial frames
  `include "serial_frame.svh"

  // Two-cycle paths
  task automatic path_failure(input string message);
    check(1'b0, message);
  endtask

  `include "multicycle_monitor.svh"

  // Noise transfer identity
  // A MASH 1-1-1 must give 2^20 y[n] = x[n-3] - (1 - 1/z)^3 s3[n-1], where x is the
  // input word with its dither bit and s3 the third residue (the core adds one
  // cycle of latency to both). This is checked on every fdiv edge from the core's
  // own nets, so a slip in the cancellation network fails here even when the
  // average ratio is right.
  longint word_history[4];
  longint residue_history[5];
  int     history_count = 0;
  int     identity_errors = 0;

  always @(posedge fdiv) begin
    if (!dut.mash_on || !rst_n) begin
      history_count <= 0;
    end else begin
      word_history[0] = longint'(dut.frac_sync) + longint'(dut.dither_on & dut.lfsr[22]);
      residue_history[0] = (longint'(dut.acc3) + longint'(dut.acc2)) % 1048576;
      if (history_count >= 4 &&
          1048576 * longint'(dut.y) != word_history[3] - (residue_history[1]
            - 3 * residue_history[2] + 3 * residue_history[3] - residue_history[4]))
        identity_errors++;
      for (int i = 3; i > 0; i--)
        word_history[i] = word_history[i - 1];
      for (int i = 4; i > 0; i--)
        residue_history[i] = residue_history[i - 1];
      history_count <= history_count + 1;
    end
  end

  // Modulator window
  task automatic mash_window(input int nint, input int frac, input string label);
    real sum, average, expected;
    int ratio, low, high, dither_ones;
    sum = 0.0;
    low = 99;
    high = -99;
    expected = nint + frac / 1048576.0;
    dither_ones = 0;
    repeat (16) @(posedge fdiv);
    repeat (CYCLES) begin
      @(posedge fdiv);
      dither_ones += dut.dither_on & dut.lfsr[22];
      #1;
      ratio = 4 * m + a;
      sum += ratio;
      if (ratio - nint < low) low = ratio - nint;
      if (ratio - nint > high) high = ratio - nint;
    end
    average = sum / CYCLES;
    if (CTRL[3])
      check(dither_ones > CYCLES * 0.45 && dither_ones < CYCLES * 0.55,
            $sformatf("%s: dither bit high on %0d of %0d edges", label, dither_ones, CYCLES));
    else
      check(dither_ones == 0, $sformatf("%s: dither bit high without dither_en", label));
    $display("%s: average %0.6f expected %0.6f, modulator output %0d to %0d",
             label, average, expected, low, high);
    check(low >= -3 && high <= 4, $sformatf("%s: output %0d to %0d outside -3 to +4", label, low, high));
    check((average - expected) < expected / 1000.0 && (expected - average) < expected / 1000.0,
          $sformatf("%s: average off by more than 1/1000", label));
    check((average - expected) < 8.0 / CYCLES && (expected - average) < 8.0 / CYCLES,
          $sformatf("%s: average off by more than 8 / %0d", label, CYCLES));
  endtask

  initial begin
    logic [7:0] data;
    int codes[8];
    int steady, decided;
    codes = '{0, 1, 7, 8, 9, 35, 56, 63};

    // Reset state
    #25;
    check((^{sdo, lock, en, rstb, hold, clrb, m, a, t, b, icp}) !== 1'bx, "an output is unknown in reset");
    check(en === 1'b0 && rstb === 1'b0 && hold === 1'b1 && clrb === 1'b0 && lock === 1'b0,
          "start-up outputs wrong in reset");
    check(4 * m + a == NINT, "ratio in reset is not nint");
    check(t == segments(BAND) && b == 3'(BAND), "bank code in reset is not the band register");
    check(icp == 3'(ICP), "icp in reset is not its register");

    // Release
    @(negedge ref_clk);
    rst_n = 1'b1;
    @(posedge ref_clk);
    #0.5;
    if (PRESET) begin
      check(en === 1'b1 && clrb === 1'b1 && rstb === 1'b0 && hold === 1'b1,
            "preset did not enable and clear on the first ref edge");
      @(posedge ref_clk);
      #0.5;
      check(en === 1'b1 && clrb === 1'b1 && rstb === 1'b1 && hold === 1'b0,
            "preset did not release hold on the second ref edge");
    end else begin
      repeat (20) @(posedge ref_clk);
      check(en === 1'b0 && rstb === 1'b0 && hold === 1'b1, "outputs left reset state without preset");
      write_register(0, CTRL | 17);
      check(en === 1'b1 && rstb === 1'b0 && hold === 1'b1 && clrb === 1'b0,
            "ctrl.en write did not raise en alone");
      steady = 0;
      while (hold === 1'b1 && steady < 400) begin
        @(posedge ref_clk);
        steady++;
      end
      #0.5;
      check(steady > 220 && steady < 260, $sformatf("manual band start took %0d ref cycles", steady));
      check(rstb === 1'b1 && clrb === 1'b1, "manual band start did not release the divider and clear");
    end
    check((^{sdo, lock, en, rstb, hold, clrb, m, a, t, b, icp}) !== 1'bx, "an output is unknown after release");

    // Word from the reset values
    mash_window(NINT, CTRL[2] ? FRAC : 0, "reset word");

    // Register readback
    read_register(0, data);
    check(data == 8'(PRESET ? CTRL | 1 : CTRL | 17), $sformatf("ctrl reads %02h", data));
    write_register(0, CTRL | 17);
    check(hold === 1'b0 && rstb === 1'b1, "ctrl write while running restarted the loop");
    read_register(2, data);
    check(data == 8'(FRAC >> 16), $sformatf("frac high reads %02h", data));
    read_register(4, data);
    check(data == 8'(FRAC), $sformatf("frac low reads %02h", data));

    // Status flags, each alone
    vlo = 1'b1;
    vhi = 1'b0;
    read_register(7, data);
    check(data[5:4] == 2'b01, $sformatf("status with vlo reads %02h", data));
    vlo = 1'b0;
    vhi = 1'b1;
    read_register(7, data);
    check(data[5:4] == 2'b10, $sformatf("status with vhi reads %02h", data));
    vhi = 1'b0;

    // Thermometer decoder
    foreach (codes[i]) begin
      write_register(6, codes[i]);
      check(t == segments(codes[i]) && b == 3'(codes[i]),
            $sformatf("band %0d gives t %07b b %03b", codes[i], t, b));
      check(8 * ones(t) + b == codes[i], $sformatf("band %0d decodes to code %0d", codes[i], 8 * ones(t) + b));
      read_register(6, data);
      check(data == 8'(codes[i]), $sformatf("band %0d reads back %0d", codes[i], data));
    end

    // Pump code
    write_register(5, 6);
    check(icp == 3'd6, $sformatf("icp 6 gives %0d", icp));
    write_register(5, 3);
    check(icp == 3'd3, $sformatf("icp 3 gives %0d", icp));

    // New word, committed by the low byte
    write_register(1, NINT2);
    write_register(2, FRAC2 >> 16);
    write_register(3, (FRAC2 >> 8) & 255);
    read_register(3, data);
    check(data == 8'(FRAC >> 8), "frac changed before its low byte was written");
    write_register(4, FRAC2 & 255);
    read_register(3, data);
    check(data == 8'(FRAC2 >> 8), $sformatf("frac middle reads %02h after the commit", data));
    mash_window(NINT2, CTRL[2] ? FRAC2 : 0, "written word");

    // Band search
    // The free-running divider ignores the bank, so only the search's course is checked:
    // seven decisions, each seen by the two-cycle monitor.
    write_register(0, CTRL | 1);
    decided = decide_captures;
    write_register(4, FRAC2 & 255);
    steady = 0;
    while (dut.search_done !== 1'b1 && steady < 9000) begin
      @(posedge ref_clk);
      steady++;
    end
    check(dut.search_done === 1'b1 && decide_captures - decided == 7,
          $sformatf("search: done %b after %0d ref cycles, %0d DECIDE cycles", dut.search_done, steady,
                    decide_captures - decided));

    // Modulator off
    write_register(0, CTRL & ~4 | 17);
    steady = 1;
    repeat (8) @(posedge fdiv);
    repeat (64) begin
      @(posedge fdiv);
      #1;
      if (4 * m + a != NINT2) steady = 0;
    end
    check(steady == 1, "ratio moved with mash_en low");

    // Disable
    write_register(0, CTRL & ~1);
    check(en === 1'b0 && rstb === 1'b0 && hold === 1'b1, "ctrl.en low did not return the reset state");

    check(identity_errors == 0, $sformatf("noise transfer identity broken on %0d edges", identity_errors));
    check(readback_captures > 0, "no read of nint or frac reached the monitor");
    $display("multicycle monitor: %0d DECIDE captures and %0d reads of nint or frac checked", decide_captures,
             readback_captures);
    $display("youngest sources in ref edges: measured %0d and the word %0d at a decision, the word %0d at a read",
             decide_measured_age, decide_word_age, readback_age);
    $display("checks = %0d", checks);
    $display("errors = %0d", errors);
    $finish;
  end

endmodule
