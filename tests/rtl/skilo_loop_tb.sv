`timescale 1ns / 1fs

// Closed-loop testbench of skilo_ctrl. The controller runs against a behavioural loop
// stepped on a grid of eight points a reference cycle: the oscillator's frequency
// against code and vctrl from a vco bench table, a divider that restarts 1.3 ns after
// its reset, a tri-state detector, the pump with its bleed, hold buffer and window
// comparators, and the loop filter. Each run is one case (+case=NAME, +table=FILE)
// and checks its own outcome.
module skilo_loop_tb;

  // Loop constants
  localparam real REF_PERIOD    = 1000.0 / 96.0;
  localparam int  STEPS         = 8;
  localparam real STEP          = REF_PERIOD / STEPS;
  localparam real R1            = 15e3;
  localparam real C1            = 100e-12;
  // C2 is 1 pF; the pump's output adds about 2 pF near the middle of the window
  localparam real C2            = 3e-12;
  localparam real R3            = 5e3;
  localparam real C3            = 1.2e-12;
  localparam real PUMP_UNIT     = 200e-6;
  localparam real BLEED         = 70e-6;
  localparam real HOLD_LEVEL    = 0.85;
  localparam real HOLD_G        = 1e-3;
  localparam real HOLD_LIMIT    = 40e-6;
  localparam real WINDOW_LOW    = 0.45;
  localparam real WINDOW_HIGH   = 1.25;
  localparam real DIVIDER_START = 1.3;
  localparam real FDIV_HIGH     = 3.0;
  localparam real SCLK_HALF     = 50.0;

  // Controller
  logic ref_clk = 1'b0;
  logic fdiv    = 1'b0;
  logic rst_n;
  logic sclk    = 1'b0;
  logic sen     = 1'b0;
  logic sdi     = 1'b0;
  logic preset  = 1'b0;
  logic vlo     = 1'b0;
  logic vhi     = 1'b0;

  logic       sdo, lock, en, rstb, hold, clrb;
  logic [3:0] m;
  logic [1:0] a;
  logic [6:0] t;
  logic [2:0] b;
  logic [2:0] icp;

  skilo_ctrl dut (.*);

  // Oscillator table, MHz at vctrl 0.5 and 1.2 V
  real table_low[64];
  real table_high[64];

  function automatic real oscillator_mhz(input int code, input real volts);
    oscillator_mhz = table_low[code] + (table_high[code] - table_low[code]) * (volts - 0.5) / 0.7;
  endfunction

  function automatic int bank_code(input logic [6:0] segments, input logic [2:0] bits);
    bank_code = 0;
    for (int i = 0; i < 7; i++)
      bank_code += 8 * int'(segments[i]);
    bank_code += int'(bits);
  endfunction

  // Code that the band search ends on for a channel, by the controller's keep rule on the
  // count at the hold level, with every window's count rounded down or, round_up, up. A
  // window holds one or the other by its phase to the divider's edges.
  function automatic int search_code(input real lo_mhz, input bit round_up);
    int nint;
    longint frac, count;
    real edges;
    nint = int'($floor(lo_mhz / 96.0));
    frac = longint'($floor((lo_mhz / 96.0 - real'(nint)) * 1048576.0 + 0.5));
    search_code = 0;
    for (int i = 5; i >= 0; i--) begin
      int trial;
      trial = search_code | (1 << i);
      edges = 1024.0 * oscillator_mhz(trial, HOLD_LEVEL) / (2.0 * real'(nint) * 96.0);
      count = round_up ? longint'($ceil(edges)) : longint'($floor(edges));
      if (longint'(nint) * count * 1024 >= longint'(nint) * 1048576 + frac - 1536 * longint'(nint))
        search_code = trial;
    end
  endfunction

  function automatic real tuning_volts(input int code, input real lo_mhz);
    tuning_volts = 0.5 + 0.7 * (2.0 * lo_mhz - table_low[code]) / (table_high[code] - table_low[code]);
  endfunction

  // Loop filter, exact over one grid step for a constant current into node A
  real phi[3][3];
  real gamma_in[3];

  task automatic filter_slope(input real x0, input real x1, input real x2, input real current,
                              output real s0, output real s1, output real s2);
    s0 = (current - (x0 - x1) / R1 - (x0 - x2) / R3) / C2;
    s1 = (x0 - x1) / (R1 * C1);
    s2 = (x0 - x2) / (R3 * C3);
  endtask

  // Fourth-order Runge-Kutta over one grid step in 1000 parts
  task automatic filter_integrate(inout real x0, inout real x1, inout real x2, input real current);
    real h, a0, a1, a2, b0, b1, b2, c0, c1, c2, d0, d1, d2;
    h = STEP * 1e-9 / 1000.0;
    for (int n = 0; n < 1000; n++) begin
      filter_slope(x0, x1, x2, current, a0, a1, a2);
      filter_slope(x0 + 0.5 * h * a0, x1 + 0.5 * h * a1, x2 + 0.5 * h * a2, current, b0, b1, b2);
      filter_slope(x0 + 0.5 * h * b0, x1 + 0.5 * h * b1, x2 + 0.5 * h * b2, current, c0, c1, c2);
      filter_slope(x0 + h * c0, x1 + h * c1, x2 + h * c2, current, d0, d1, d2);
      x0 += h * (a0 + 2.0 * b0 + 2.0 * c0 + d0) / 6.0;
      x1 += h * (a1 + 2.0 * b1 + 2.0 * c1 + d1) / 6.0;
      x2 += h * (a2 + 2.0 * b2 + 2.0 * c2 + d2) / 6.0;
    end
  endtask

  task automatic filter_setup();
    real x0, x1, x2;
    for (int j = 0; j < 3; j++) begin
      x0 = j == 0 ? 1.0 : 0.0;
      x1 = j == 1 ? 1.0 : 0.0;
      x2 = j == 2 ? 1.0 : 0.0;
      filter_integrate(x0, x1, x2, 0.0);
      phi[0][j] = x0;
      phi[1][j] = x1;
      phi[2][j] = x2;
    end
    x0 = 0.0;
    x1 = 0.0;
    x2 = 0.0;
    filter_integrate(x0, x1, x2, 1.0);
    gamma_in[0] = x0;
    gamma_in[1] = x1;
    gamma_in[2] = x2;
  endtask

  // Loop state
  real    node_a = 0.0;
  real    node_c1 = 0.0;
  real    vctrl = 0.0;
  real    charge = 0.0;
  real    mark = 0.0;
  real    phase_left = 0.0;
  real    lo_rate = 1.472;
  real    lo_cycles = 0.0;
  real    fall_time = 0.0;
  real    start_time = 0.0;
  real    last_ref = 0.0;
  real    phase_error = 0.0;
  real    force_level = 0.0;
  bit     forcing = 1'b0;
  bit     up = 1'b0;
  bit     dn = 1'b0;
  bit     divider_on = 1'b0;
  bit     start_pending = 1'b0;
  bit     first_rise = 1'b0;
  bit     loop_ready = 1'b0;
  longint point = 0;

  function automatic real pump_current();
    pump_current = PUMP_UNIT * (1.0 + real'(icp)) * (real'(up) - real'(dn));
  endfunction

  // Pump charge and LO phase up to time now
  task automatic advance(input real now);
    charge     += pump_current() * (now - mark) * 1e-9;
    phase_left -= lo_rate * (now - mark);
    lo_cycles  += lo_rate * (now - mark);
    mark = now;
    if (now > $realtime)
      #(now - $realtime);
  endtask

  task automatic grid_point();
    real current, next_a, next_c1, next_c;
    current = charge / (STEP * 1e-9);
    charge = 0.0;
    if (hold) begin
      real pull;
      pull = HOLD_G * (HOLD_LEVEL - node_a);
      if (pull > HOLD_LIMIT) pull = HOLD_LIMIT;
      if (pull < -HOLD_LIMIT) pull = -HOLD_LIMIT;
      current += pull;
    end else begin
      current -= BLEED;
    end
    next_a  = phi[0][0] * node_a + phi[0][1] * node_c1 + phi[0][2] * vctrl + gamma_in[0] * current;
    next_c1 = phi[1][0] * node_a + phi[1][1] * node_c1 + phi[1][2] * vctrl + gamma_in[1] * current;
    next_c  = phi[2][0] * node_a + phi[2][1] * node_c1 + phi[2][2] * vctrl + gamma_in[2] * current;
    node_a  = next_a;
    node_c1 = next_c1;
    vctrl   = next_c;
    if (forcing) begin
      node_a  = force_level;
      node_c1 = force_level;
      vctrl   = force_level;
    end
    vlo = node_a < WINDOW_LOW;
    vhi = node_a > WINDOW_HIGH;
    lo_rate = oscillator_mhz(bank_code(t, b), vctrl) / 2.0 * 1e-3;
  endtask

  // Detector edges
  task automatic detector_ref();
    if (!clrb) return;
    if (dn) dn = 1'b0;
    else up = 1'b1;
  endtask

  task automatic detector_fdiv();
    if (!clrb) return;
    if (up) up = 1'b0;
    else dn = 1'b1;
  endtask

  // Reference modulator
  // A plain transcription of the MASH 1-1-1 and its carry delays, stepped on every
  // divider edge on which the controller's modulator runs and cleared on the others.
  // The controller leaves reset four steps on from a clear state at its reset word.
  localparam int PRIME_STEPS = 4;

  int unsigned model_acc1, model_acc2, model_acc3;
  bit [2:0]    model_c1, model_c2, model_c3;
  bit [22:0]   model_lfsr;
  int          model_steps;

  task automatic model_clear();
    model_acc1 = 0;
    model_acc2 = 0;
    model_acc3 = 0;
    model_c1 = '0;
    model_c2 = '0;
    model_c3 = '0;
    model_lfsr = 23'd1;
    model_steps = 0;
  endtask

  task automatic model_step(input int unsigned word, input bit dithered);
    int unsigned sum1, sum2, sum3;
    sum1 = model_acc1 + word + (dithered ? int'(model_lfsr[22]) : 0);
    sum2 = model_acc2 + model_acc1;
    sum3 = model_acc3 + model_acc2;
    model_acc1 = sum1 & 32'hfffff;
    model_acc2 = sum2 & 32'hfffff;
    model_acc3 = sum3 & 32'hfffff;
    model_c1 = {model_c1[1:0], sum1[20]};
    model_c2 = {model_c2[1:0], sum2[20]};
    model_c3 = {model_c3[1:0], sum3[20]};
    model_lfsr = {model_lfsr[21:0], model_lfsr[22] ^ model_lfsr[17]};
    model_steps++;
  endtask

  function automatic int model_y();
    model_y = int'(model_c1[2]) + int'(model_c2[1]) - int'(model_c2[2])
              + int'(model_c3[0]) - 2 * int'(model_c3[1]) + int'(model_c3[2]);
  endfunction

  task automatic model_reset();
    model_clear();
    repeat (PRIME_STEPS) model_step(349525, 1'b1);
  endtask

  // The first four ratios after every close, against the reference's, and the
  // reference's steps before the close (three or more fill the carry delays)
  int  closes = 0;
  int  close_ratio_failures = 0;
  int  close_ratios_left = 0;
  int  expected_ratio = 0;
  bit  ratio_pending = 1'b0;

  task automatic ratio_expected();
    bit on;
    on = dut.mash_on;
    expected_ratio = int'(dut.nint_sync) + (on ? model_y() : 0) + (first_rise ? 1 : 0);
    if (first_rise && !hold) begin
      closes++;
      close_ratios_left = 4;
      figure($sformatf("close%0d_steps", closes), real'(model_steps));
      if (model_steps < 3)
        close_ratio_failures++;
    end
    if (on)
      model_step(dut.frac_sync, dut.dither_on);
    else
      model_clear();
    ratio_pending = close_ratios_left > 0;
  endtask

  task automatic ratio_taken(input int ratio);
    if (!ratio_pending) return;
    ratio_pending = 1'b0;
    figure($sformatf("close%0d_ratio%0d", closes, 4 - close_ratios_left), real'(ratio));
    figure($sformatf("close%0d_expected%0d", closes, 4 - close_ratios_left), real'(expected_ratio));
    close_ratios_left--;
    if (ratio != expected_ratio)
      close_ratio_failures++;
  endtask

  task automatic divider_rise(input real now);
    ratio_expected();
    fdiv = 1'b1;
    fall_time = now + FDIV_HIGH;
    phase_error = now - last_ref;
    detector_fdiv();
  endtask

  // Engine
  initial begin : engine
    bit inside_step;
    wait (loop_ready);
    forever begin
      real point_time, next_time, event_time;
      point_time = real'(point) * STEP;
      next_time  = real'(point + 1) * STEP;
      advance(point_time);
      grid_point();

      if (point % STEPS == 0) begin
        ref_clk = 1'b1;
        last_ref = point_time;
        detector_ref();
        // Outputs settle a picosecond after the edge
        advance(point_time + 0.001);
        if (!clrb) begin
          up = 1'b0;
          dn = 1'b0;
        end
        if (!rstb) begin
          divider_on = 1'b0;
          start_pending = 1'b0;
          fdiv = 1'b0;
        end else if (!divider_on && !start_pending) begin
          start_pending = 1'b1;
          start_time = point_time + DIVIDER_START;
        end
      end else if (point % STEPS == STEPS / 2) begin
        ref_clk = 1'b0;
      end

      // Divider events inside this step
      inside_step = 1'b1;
      while (inside_step) begin
        real rise_time, this_fall;
        rise_time = 1e30;
        this_fall = 1e30;
        if (divider_on && !fdiv && lo_rate > 0.0)
          rise_time = mark + phase_left / lo_rate;
        if (start_pending)
          rise_time = start_time;
        if (fdiv)
          this_fall = fall_time;
        event_time = rise_time < this_fall ? rise_time : this_fall;
        if (event_time >= next_time) begin
          inside_step = 1'b0;
        end else if (this_fall <= rise_time) begin
          advance(event_time > mark ? event_time : mark);
          fdiv = 1'b0;
          phase_left += real'(4 * int'(m) + int'(a));
          ratio_taken(4 * int'(m) + int'(a));
        end else begin
          advance(event_time > mark ? event_time : mark);
          first_rise = start_pending;
          if (start_pending) begin
            start_pending = 1'b0;
            divider_on = 1'b1;
          end
          phase_left = 0.0;
          divider_rise(event_time);
        end
      end
      point++;
    end
  end

  // Checks
  string case_name;
  int    checks = 0;
  int    failures = 0;

  task automatic check(input bit ok, input string name, input string message);
    checks++;
    if (ok) begin
      $display("check %s %s ok", case_name, name);
    end else begin
      failures++;
      $display("check %s %s FAIL %s", case_name, name, message);
    end
  endtask

  task automatic figure(input string name, input real value);
    $display("figure %s %s = %0.6g", case_name, name, value);
  endtask

  // Two-cycle paths
  task automatic path_failure(input string message);
    check(1'b0, "multicycle_path", message);
  endtask

  `include "multicycle_monitor.svh"

  // Monitors on every ref edge after the reset's release
  int  unknown_samples = 0;
  int  early_clear_cycles = 0;
  int  clear_violations = 0;
  int  searches = 0;
  int  lock_rises = 0;
  int  lock_falls = 0;
  int  false_lock_cycles = 0;
  int  cycle = 0;
  bit  was_searching = 1'b0;
  bit  was_locked = 1'b0;

  real hold_fall = 0.0;
  real first_lag = 0.0;

  always @(negedge hold) begin
    hold_fall = $realtime;
    @(posedge fdiv);
    first_lag = phase_error;
  end

  always @(posedge ref_clk) begin
    if (rst_n) begin
      #0.5;
      cycle++;
      if ((^{sdo, lock, en, rstb, hold, clrb, m, a, t, b, icp}) === 1'bx)
        unknown_samples++;
      if (hold && clrb) begin
        early_clear_cycles++;
        if (early_clear_cycles > 1)
          clear_violations++;
      end else begin
        early_clear_cycles = 0;
      end
      // The fill before a close also holds vctrl with the divider running, but
      // with the modulator on, which no search has.
      if (hold && rstb && !dut.modulate && !was_searching)
        searches++;
      was_searching = hold && rstb && !dut.modulate;
      if (lock && !was_locked)
        lock_rises++;
      if (!lock && was_locked)
        lock_falls++;
      was_locked = lock;
      if (lock && !forcing && (phase_error > 6.0 || phase_error < -3.0))
        false_lock_cycles++;
    end
  end

  // Serial frames
  `include "serial_frame.svh"

  // Channels
  function automatic int channel_nint(input real lo_mhz);
    channel_nint = int'($floor(lo_mhz / 96.0));
  endfunction

  function automatic int channel_frac(input real lo_mhz);
    real ratio;
    ratio = lo_mhz / 96.0;
    channel_frac = int'($floor((ratio - $floor(ratio)) * 1048576.0 + 0.5));
    if (channel_frac > 1048575)
      channel_frac = 1048575;
  endfunction

  function automatic real word_mhz(input int nint, input int frac);
    word_mhz = 96.0 * (real'(nint) + real'(frac) / 1048576.0);
  endfunction

  task automatic write_word(input int nint, input int frac);
    write_register(1, nint);
    write_register(2, (frac >> 16) & 15);
    write_register(3, (frac >> 8) & 255);
    write_register(4, frac & 255);
  endtask

  task automatic cycles(input int count);
    repeat (count) @(posedge ref_clk);
  endtask

  // Waits for lock for at most a number of ref cycles and gives the cycles waited
  task automatic wait_lock(input int limit, output int waited);
    waited = 0;
    while (!lock && waited < limit) begin
      @(posedge ref_clk);
      waited++;
    end
  endtask

  task automatic wait_search_start(input int limit, output int waited);
    int previous;
    previous = searches;
    waited = 0;
    while (searches == previous && waited < limit) begin
      @(posedge ref_clk);
      waited++;
    end
  endtask

  // Status register bits
  task automatic read_status(output logic [7:0] status);
    read_register(7, status);
  endtask

  // Checks of a loop that should be locked on a channel at a given code
  task automatic check_locked(input string label, input real lo_mhz, input int code,
                              input bit near_hold);
    logic [7:0] data;
    real start_cycles, start_time, error_low, error_high, lo_khz;
    int drops_before, searches_before, neighbour;

    check(lock === 1'b1, {label, "_lock"}, "lock is low");
    read_status(data);
    check(data[0] && !data[3] && data[2], {label, "_status"},
          $sformatf("status %02h: lock %0d search_done %0d search_fail %0d", data, data[0], data[2], data[3]));
    read_register(6, data);
    neighbour = search_code(lo_mhz, 1'b1);
    check((int'(data) == code || int'(data) == neighbour) && bank_code(t, b) == int'(data), {label, "_code"},
          $sformatf("band register %0d, bank %0d, search code %0d or %0d", data, bank_code(t, b), code, neighbour));
    figure({label, "_code"}, real'(bank_code(t, b)));
    figure({label, "_vctrl"}, vctrl);
    if (near_hold)
      check(vctrl > HOLD_LEVEL - 0.2 && vctrl < HOLD_LEVEL + 0.2, {label, "_vctrl"},
            $sformatf("vctrl %0.3f V is more than 0.2 V from %0.2f V", vctrl, HOLD_LEVEL));
    else
      check(vctrl > WINDOW_LOW && vctrl < WINDOW_HIGH, {label, "_vctrl"},
            $sformatf("vctrl %0.3f V outside the window", vctrl));

    // LO frequency and phase over 4096 cycles
    drops_before = lock_falls;
    searches_before = searches;
    start_cycles = lo_cycles;
    start_time = $realtime;
    error_low = 1e9;
    error_high = -1e9;
    repeat (4096) begin
      @(posedge fdiv);
      if (phase_error < error_low) error_low = phase_error;
      if (phase_error > error_high) error_high = phase_error;
    end
    lo_khz = ((lo_cycles - start_cycles) / ($realtime - start_time) * 1e3 - lo_mhz) * 1e3;
    figure({label, "_lo_error_khz"}, lo_khz);
    figure({label, "_phase_low_ns"}, error_low);
    figure({label, "_phase_high_ns"}, error_high);
    check(lo_khz < 200.0 && lo_khz > -200.0, {label, "_frequency"},
          $sformatf("LO %0.1f kHz from %0.3f MHz over 4096 divider periods", lo_khz, lo_mhz));
    check(error_low > -3.0 && error_high < 6.0, {label, "_phase"},
          $sformatf("detector phase %0.2f to %0.2f ns", error_low, error_high));
    check(lock_falls == drops_before && searches == searches_before && lock === 1'b1, {label, "_holds"},
          $sformatf("lock fell %0d times and %0d searches started while locked",
                    lock_falls - drops_before, searches - searches_before));
  endtask

  // Start from reset on a channel, through the serial port
  task automatic start_channel(input real lo_mhz, input int ctrl_word);
    if (channel_nint(lo_mhz) != 15 || channel_frac(lo_mhz) != 349525)
      write_word(channel_nint(lo_mhz), channel_frac(lo_mhz));
    write_register(0, ctrl_word);
  endtask

  task automatic lock_case(input string label, input real lo_mhz, input bit near_hold, input int code);
    int waited;
    real written;
    written = $realtime;
    start_channel(lo_mhz, 8'h0f);
    wait_lock(16000, waited);
    figure({label, "_loop_closed_us"}, (hold_fall - written) * 1e-3);
    figure({label, "_lock_time_us"}, ($realtime - written) * 1e-3);
    check(lock === 1'b1 && waited < 14400, {label, "_lock_time"},
          $sformatf("no lock within %0d ref cycles of the last write", waited));
    check(searches == 1, {label, "_searches"}, $sformatf("%0d searches", searches));
    check(first_lag > 0.5 && first_lag < 2.0, {label, "_aligned_start"},
          $sformatf("first divider edge %0.2f ns after the ref edge that released hold", first_lag));
    check(closes == 1 && close_ratios_left == 0 && close_ratio_failures == 0, {label, "_first_ratios"},
          $sformatf("%0d closes, %0d of the first ratios wrong or after an unfilled modulator",
                    closes, close_ratio_failures));
    if (lock === 1'b1)
      check_locked(label, word_mhz(channel_nint(lo_mhz), channel_frac(lo_mhz)), code, near_hold);
  endtask

  // A channel the search must refuse
  task automatic refuse_case(input string label, input real lo_mhz, input int code);
    int waited;
    logic [7:0] data;
    start_channel(lo_mhz, 8'h0f);
    wait_lock(10000, waited);
    read_status(data);
    check(data[2] && data[3] && !data[0], {label, "_status"},
          $sformatf("status %02h: lock %0d search_done %0d search_fail %0d", data, data[0], data[2], data[3]));
    check(bank_code(t, b) == code, {label, "_code"},
          $sformatf("search ended on code %0d, not %0d", bank_code(t, b), code));
    check(hold === 1'b1 && clrb === 1'b0, {label, "_held"}, "vctrl is not held after the failure");
    cycles(6000);
    check(lock_rises == 0, {label, "_never_locked"}, $sformatf("lock rose %0d times", lock_rises));
    check(searches == 1, {label, "_one_search"}, $sformatf("%0d searches after a failure", searches));
  endtask

  initial begin
    string table_file;
    int channel, code, count, waited;
    real low, high, kvco, lo_mhz;
    logic [7:0] data, original[8];

    if (!$value$plusargs("case=%s", case_name) || !$value$plusargs("table=%s", table_file)) begin
      $display("error: +case=NAME and +table=FILE are needed");
      $finish;
    end
    channel = $fopen(table_file, "r");
    if (channel == 0) begin
      $display("error: cannot open %s", table_file);
      $finish;
    end
    for (int i = 0; i < 64; i++) begin
      count = $fscanf(channel, "%d %f %f %f", code, low, high, kvco);
      if (count != 4 || code != i) begin
        $display("error: table row %0d unreadable", i);
        $finish;
      end
      table_low[i] = low;
      table_high[i] = high;
    end
    $fclose(channel);
    filter_setup();

    // The filter step must keep the charge it is given
    begin
      real given, kept;
      given = STEP * 1e-9;
      kept = C2 * gamma_in[0] + C1 * gamma_in[1] + C3 * gamma_in[2];
      check(kept > 0.999 * given && kept < 1.001 * given, "filter_charge",
            $sformatf("a step keeps %0.4g C of %0.4g C", kept, given));
      kept = C2 * phi[0][0] + C1 * phi[1][0] + C3 * phi[2][0];
      check(kept > 0.999 * C2 && kept < 1.001 * C2, "filter_share",
            $sformatf("node A's charge becomes %0.4g C of %0.4g C", kept, C2));
    end

    // Reset, released away from a ref edge
    preset = case_name == "preset";
    if (case_name == "preset") begin
      lo_mhz = word_mhz(15, 349525);
      node_a  = tuning_volts(32, lo_mhz);
      node_c1 = node_a;
      vctrl   = node_a;
    end
    loop_ready = 1'b1;
    #1.0;
    rst_n = 1'b0;
    model_reset();
    #46.0;
    rst_n = 1'b1;
    #200.0;

    if (case_name == "lock_1472") begin
      lock_case("lock_1472", word_mhz(15, 349525), 1'b1, search_code(word_mhz(15, 349525), 1'b0));
    end else if (case_name == "lock_1452") begin
      lock_case("lock_1452", 1452.0, 1'b1, search_code(1452.0, 1'b0));
    end else if (case_name == "lock_1492") begin
      lock_case("lock_1492", 1492.0, 1'b1, search_code(1492.0, 1'b0));

    // Channels half a code step either side of the boundary between codes 31 and 32,
    // which is the centre of each code at the hold level
    end else if (case_name == "boundary_above") begin
      lock_case("boundary_above", oscillator_mhz(31, HOLD_LEVEL) / 2.0, 1'b1, 31);
    end else if (case_name == "boundary_below") begin
      lock_case("boundary_below", oscillator_mhz(32, HOLD_LEVEL) / 2.0, 1'b1, 32);

    // Bank ends: 3 counts beyond a code can be pulled in, 7 counts cannot
    end else if (case_name == "top_inside") begin
      lock_case("top_inside", oscillator_mhz(0, HOLD_LEVEL) / 2.0 * (1.0 + 3.0 / 1024.0), 1'b0, 0);
    end else if (case_name == "top_outside") begin
      refuse_case("top_outside", oscillator_mhz(0, HOLD_LEVEL) / 2.0 * (1.0 + 7.0 / 1024.0), 0);
    end else if (case_name == "bottom_inside") begin
      lock_case("bottom_inside", oscillator_mhz(63, HOLD_LEVEL) / 2.0 * (1.0 - 3.0 / 1024.0), 1'b0, 63);
    end else if (case_name == "bottom_outside") begin
      refuse_case("bottom_outside", oscillator_mhz(63, HOLD_LEVEL) / 2.0 * (1.0 - 7.0 / 1024.0), 63);

    end else if (case_name == "no_calibration") begin
      refuse_case("no_calibration", 1700.0, 0);
      write_register(0, 8'h0f);
      read_status(data);
      check(!data[2] && !data[3], "no_calibration_cleared",
            $sformatf("status %02h while the new search runs", data));
      cycles(8000);
      read_status(data);
      check(searches == 2 && data[2] && data[3] && lock_rises == 0, "no_calibration_rewrite",
            $sformatf("after a ctrl write: %0d searches, status %02h, %0d lock rises", searches, data, lock_rises));

    end else if (case_name == "retune") begin
      lock_case("retune_first", word_mhz(15, 349525), 1'b1, search_code(word_mhz(15, 349525), 1'b0));
      lo_mhz = 1480.0;
      write_register(1, channel_nint(lo_mhz));
      check(lock === 1'b0 && searches == 2, "retune_drop",
            $sformatf("after the nint write lock is %b with %0d searches", lock, searches));
      write_register(2, (channel_frac(lo_mhz) >> 16) & 15);
      write_register(3, (channel_frac(lo_mhz) >> 8) & 255);
      write_register(4, channel_frac(lo_mhz) & 255);
      wait_lock(16000, waited);
      check(lock === 1'b1 && lock_rises == 2, "retune_lock",
            $sformatf("lock %b, %0d lock rises, %0d cycles", lock, lock_rises, waited));
      if (lock === 1'b1)
        check_locked("retune", word_mhz(channel_nint(lo_mhz), channel_frac(lo_mhz)), search_code(lo_mhz, 1'b0), 1'b1);

    end else if (case_name == "rail_low" || case_name == "rail_high") begin
      lock_case({case_name, "_first"}, word_mhz(15, 349525), 1'b1, search_code(word_mhz(15, 349525), 1'b0));
      force_level = case_name == "rail_low" ? 0.0 : 1.8;
      forcing = 1'b1;
      waited = 0;
      while (lock && waited < 1200) begin
        @(posedge ref_clk);
        waited++;
      end
      figure("lock_drop_cycles", real'(waited));
      check(lock === 1'b0 && waited < 1100, "drop", $sformatf("lock still %b after %0d cycles at the rail", lock, waited));
      wait_search_start(40, waited);
      check(searches == 2, "search_again", $sformatf("%0d searches after the drop", searches));
      forcing = 1'b0;
      read_status(data);
      check(data[1] === 1'b1, "lol", $sformatf("status %02h has no lol", data));
      wait_lock(16000, waited);
      check(lock === 1'b1, "relock", $sformatf("no lock %0d cycles after the rail", waited));
      if (lock === 1'b1)
        check_locked(case_name, word_mhz(15, 349525), search_code(word_mhz(15, 349525), 1'b0), 1'b1);

    // A failed window before the first lock only restarts the count
    end else if (case_name == "early_rail") begin
      start_channel(word_mhz(15, 349525), 8'h0f);
      waited = 0;
      while (hold && waited < 9000) begin
        @(posedge ref_clk);
        waited++;
      end
      count = cycle;
      force_level = 0.0;
      forcing = 1'b1;
      cycles(500);
      forcing = 1'b0;
      wait_lock(16000, waited);
      figure("early_rail_windows", real'(cycle - count) / 1024.0);
      check(lock === 1'b1 && cycle - count > 4608, "restarted",
            $sformatf("lock %b %0d cycles after the loop closed", lock, cycle - count));
      read_status(data);
      check(data[0] && !data[1] && searches == 1, "no_lol",
            $sformatf("status %02h, %0d searches", data, searches));
      if (lock === 1'b1)
        check_locked("early_rail", word_mhz(15, 349525), search_code(word_mhz(15, 349525), 1'b0), 1'b1);

    end else if (case_name == "preset") begin
      check(en === 1'b1 && hold === 1'b0 && rstb === 1'b1, "started", "preset did not start the loop");
      check(first_lag > 0.5 && first_lag < 2.0, "aligned_start",
            $sformatf("first divider edge %0.2f ns after the ref edge that released hold", first_lag));
      cycles(8);
      check(closes == 1 && close_ratios_left == 0 && close_ratio_failures == 0, "first_ratios",
            $sformatf("%0d closes, %0d of the first ratios wrong or after an unfilled modulator",
                      closes, close_ratio_failures));
      wait_lock(8000, waited);
      figure("preset_lock_time_us", real'(waited) * REF_PERIOD * 1e-3);
      check(lock === 1'b1 && searches == 0 && bank_code(t, b) == 32, "lock",
            $sformatf("lock %b after %0d cycles, %0d searches, code %0d", lock, waited, searches, bank_code(t, b)));
      if (lock === 1'b1) begin
        read_status(data);
        check(data[0] && !data[2], "status", $sformatf("status %02h", data));
        check(vctrl > WINDOW_LOW && vctrl < WINDOW_HIGH, "vctrl", $sformatf("vctrl %0.3f V", vctrl));
      end

    end else if (case_name == "manual_band") begin
      code = search_code(word_mhz(15, 349525), 1'b0);
      write_register(6, code);
      write_register(0, 8'h1f);
      wait_lock(8000, waited);
      check(lock === 1'b1 && searches == 0 && bank_code(t, b) == code, "lock",
            $sformatf("lock %b after %0d cycles, %0d searches, code %0d", lock, waited, searches, bank_code(t, b)));
      read_status(data);
      check(data[0] && !data[2], "status", $sformatf("status %02h", data));

    end else if (case_name == "unused_address") begin
      lock_case("unused_first", word_mhz(15, 349525), 1'b1, search_code(word_mhz(15, 349525), 1'b0));
      for (int i = 0; i < 8; i++)
        read_register(i, original[i]);
      write_register(9, 8'hff);
      write_register(127, 8'h55);
      write_register(8, 8'h0f);
      cycles(2200);
      for (int i = 0; i < 7; i++) begin
        read_register(i, data);
        check(data == original[i], $sformatf("register_%0d", i),
              $sformatf("reads %02h, %02h before", data, original[i]));
      end
      read_register(9, data);
      check(data == 8'h00, "unused_read", $sformatf("address 9 reads %02h", data));
      check(lock === 1'b1 && lock_falls == 0 && searches == 1, "undisturbed",
            $sformatf("lock %b, %0d drops, %0d searches", lock, lock_falls, searches));

    end else if (case_name == "partial_frac") begin
      lock_case("partial_first", word_mhz(15, 349525), 1'b1, search_code(word_mhz(15, 349525), 1'b0));
      lo_mhz = 1480.0;
      write_register(2, (channel_frac(lo_mhz) >> 16) & 15);
      write_register(3, (channel_frac(lo_mhz) >> 8) & 255);
      cycles(2200);
      read_register(3, data);
      check(data == 8'((349525 >> 8) & 255), "frac_kept", $sformatf("frac middle reads %02h", data));
      check(lock === 1'b1 && lock_falls == 0 && searches == 1, "undisturbed",
            $sformatf("lock %b, %0d drops, %0d searches", lock, lock_falls, searches));
      write_register(4, channel_frac(lo_mhz) & 255);
      check(lock === 1'b0 && searches == 2, "commit_retunes",
            $sformatf("after the low byte lock is %b with %0d searches", lock, searches));
      wait_lock(16000, waited);
      if (lock === 1'b1)
        check_locked("partial", word_mhz(15, channel_frac(lo_mhz)), search_code(lo_mhz, 1'b0), 1'b1);
      else
        check(1'b0, "partial_lock", "no lock on the committed word");

    end else begin
      $display("error: unknown case %s", case_name);
      $finish;

    end

    // Checks of every case
    check(unknown_samples == 0, "no_unknowns", $sformatf("%0d ref cycles with an unknown output", unknown_samples));
    check(clear_violations == 0, "clear_with_hold",
          $sformatf("clrb high with hold for more than one cycle %0d times", clear_violations));
    check(false_lock_cycles == 0, "no_false_lock",
          $sformatf("lock high on %0d cycles with the detector off by more than the MASH span", false_lock_cycles));
    check(decide_captures == 7 * searches, "decide_count",
          $sformatf("%0d DECIDE cycles seen in %0d searches of seven decisions", decide_captures, searches));
    figure("decide_captures", real'(decide_captures));
    figure("readback_captures", real'(readback_captures));
    if (decide_captures > 0) begin
      figure("decide_measured_age", real'(decide_measured_age));
      figure("decide_word_age", real'(decide_word_age));
    end
    if (readback_captures > 0)
      figure("readback_age", real'(readback_age));
    $display("case %s checks = %0d failures = %0d", case_name, checks, failures);
    $finish;
  end

endmodule
