// Two-cycle path monitor: ref_clk, rst_n, dut and the task path_failure come from the includer

// The constraints give nint, frac and measured two ref cycles into the search decision,
// and nint and frac two cycles into the read multiplexer. A value that changed at the
// edge before a capture had one cycle only, so the capture fails. Ages count the ref
// edges since each source last changed, sampled at each edge before the flops update.
localparam int AGE_LIMIT = 1000000;

int          measured_age = AGE_LIMIT;
int          nint_age = AGE_LIMIT;
int          frac_age = AGE_LIMIT;
logic [11:0] measured_before;
logic [4:0]  nint_before;
logic [19:0] frac_before;
int          decide_captures = 0;
int          readback_captures = 0;
int          decide_measured_age = AGE_LIMIT;
int          decide_word_age = AGE_LIMIT;
int          readback_age = AGE_LIMIT;

function automatic int aged(input int age, input bit changed);
  if (changed)
    aged = 1;
  else
    aged = age < AGE_LIMIT ? age + 1 : AGE_LIMIT;
endfunction

always @(posedge ref_clk) begin
  measured_age    = aged(measured_age, dut.measured !== measured_before);
  nint_age        = aged(nint_age, dut.nint !== nint_before);
  frac_age        = aged(frac_age, dut.frac !== frac_before);
  measured_before = dut.measured;
  nint_before     = dut.nint;
  frac_before     = dut.frac;

  // Search decision
  if (rst_n === 1'b1 && dut.state == dut.DECIDE) begin
    decide_captures++;
    if (measured_age < decide_measured_age)
      decide_measured_age = measured_age;
    if (nint_age < decide_word_age)
      decide_word_age = nint_age;
    if (frac_age < decide_word_age)
      decide_word_age = frac_age;
    if (measured_age < 2 || nint_age < 2 || frac_age < 2)
      path_failure($sformatf("DECIDE at %0.1f ns reads measured, nint and frac changed %0d, %0d and %0d edges before",
                             $realtime, measured_age, nint_age, frac_age));
  end

  // Read multiplexer into the shift register
  if (rst_n === 1'b1 && dut.header_done && dut.shift_in[6]) begin
    if (dut.header_address == dut.ADDR_NINT) begin
      readback_captures++;
      if (nint_age < readback_age)
        readback_age = nint_age;
      if (nint_age < 2)
        path_failure($sformatf("read of nint at %0.1f ns, changed %0d edge before", $realtime, nint_age));
    end else if (dut.header_address == dut.ADDR_FRAC_H || dut.header_address == dut.ADDR_FRAC_M
                 || dut.header_address == dut.ADDR_FRAC_L) begin
      readback_captures++;
      if (frac_age < readback_age)
        readback_age = frac_age;
      if (frac_age < 2)
        path_failure($sformatf("read of frac at %0.1f ns, changed %0d edge before", $realtime, frac_age));
    end
  end
end
