`timescale 1ns / 1ps

// skilo_ctrl holds the serial register port, the start-up sequencer, the band search,
// the lock detector, the third-order MASH modulator and the bank's thermometer decoder.
// Everything but the modulator and the divider-edge counter runs on ref. The sequencer
// enables the regulator, waits, searches the bank with the divider frozen at nint, and
// then closes the loop from an aligned start and watches it in 1024-cycle windows. The
// modulator fills its pipeline before every close, and the first ratio after a release
// is one LO cycle longer, so the divider starts at the detector's lock offset.
// The registers' reset values are parameters, which lets a simulation start from any
// channel and band without a serial write.
module skilo_ctrl #(
  parameter logic [4:0]  CTRL_RESET  = 5'b01110,
  parameter logic [4:0]  NINT_RESET  = 5'd15,
  parameter logic [19:0] FRAC_RESET  = 20'd349525,
  parameter logic [2:0]  ICP_RESET   = 3'd1,
  parameter logic [5:0]  BAND_RESET  = 6'd32,
  parameter logic [22:0] DITHER_SEED = 23'd1
) (
  input  logic       ref_clk,
  input  logic       fdiv,
  input  logic       rst_n,
  input  logic       sclk,
  input  logic       sen,
  input  logic       sdi,
  input  logic       preset,
  input  logic       vlo,
  input  logic       vhi,
  output logic       sdo,
  output logic       lock,
  output logic       en,
  output logic       rstb,
  output logic       hold,
  output logic       clrb,
  output logic [3:0] m,
  output logic [1:0] a,
  output logic [6:0] t,
  output logic [2:0] b,
  output logic [2:0] icp
);

  // Register map
  localparam logic [6:0] ADDR_CTRL   = 7'd0;
  localparam logic [6:0] ADDR_NINT   = 7'd1;
  localparam logic [6:0] ADDR_FRAC_H = 7'd2;
  localparam logic [6:0] ADDR_FRAC_M = 7'd3;
  localparam logic [6:0] ADDR_FRAC_L = 7'd4;
  localparam logic [6:0] ADDR_ICP    = 7'd5;
  localparam logic [6:0] ADDR_BAND   = 7'd6;
  localparam logic [6:0] ADDR_STATUS = 7'd7;

  // ctrl bits
  localparam int CTRL_EN          = 0;
  localparam int CTRL_SEARCH_EN   = 1;
  localparam int CTRL_MASH_EN     = 2;
  localparam int CTRL_DITHER_EN   = 3;
  localparam int CTRL_MANUAL_BAND = 4;

  // Sequencer timing in ref cycles
  localparam int STARTUP_CYCLES = 256;
  localparam int SETTLE_CYCLES  = 32;
  localparam int WINDOW_CYCLES  = 1024;
  localparam int ACK_CYCLES     = 32;
  localparam int FILL_CYCLES    = 8;

  // A zero seed would stall the LFSR, so it is replaced by one.
  localparam logic [22:0] LFSR_SEED = (DITHER_SEED == 23'd0) ? 23'd1 : DITHER_SEED;

  function automatic logic [6:0] thermometer(input logic [2:0] ones);
    thermometer = 7'((8'd1 << ones) - 8'd1);
  endfunction

  localparam logic [6:0] T_RESET = thermometer(BAND_RESET[5:3]);

  // Reference clock domain

  // Input synchronisers
  logic [2:0] sclk_sync;
  logic [1:0] sen_sync;
  logic [1:0] sdi_sync;
  logic [1:0] vlo_sync;
  logic [1:0] vhi_sync;

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      sclk_sync <= '0;
      sen_sync  <= '0;
      sdi_sync  <= '0;
      vlo_sync  <= '0;
      vhi_sync  <= '0;
    end else begin
      sclk_sync <= {sclk_sync[1:0], sclk};
      sen_sync  <= {sen_sync[0], sen};
      sdi_sync  <= {sdi_sync[0], sdi};
      vlo_sync  <= {vlo_sync[0], vlo};
      vhi_sync  <= {vhi_sync[0], vhi};
    end
  end

  wire sclk_rise = sclk_sync[1] & ~sclk_sync[2];
  wire frame     = sen_sync[1];
  wire bit_in    = sdi_sync[1];

  // Frame decoder
  // A frame is 16 bits, MSB first, sampled on sclk rising edges while sen is
  // high (read flag, 7 address bits, 8 data bits). In a read, sdo gives data bit 7
  // about three ref cycles after the eighth rising edge and moves on after each
  // later one, so the master samples it on the data bits' own rising edges.
  logic [3:0] bit_count;
  logic [6:0] shift_in;
  logic       reading;
  logic [6:0] address;
  logic [7:0] shift_out;

  wire header_done = frame && sclk_rise && bit_count == 4'd7;
  wire data_done   = frame && sclk_rise && bit_count == 4'd15;
  wire write_valid = data_done && !reading;
  wire [7:0] write_data = {shift_in, bit_in};

  // Registers
  logic [4:0]  ctrl;
  logic [4:0]  nint;
  logic [19:0] frac;
  logic [11:0] frac_staged;
  logic [2:0]  icp_reg;
  logic [5:0]  band;

  // Status flags
  logic lol;
  logic search_done;
  logic search_fail;

  // Read multiplexer
  wire [6:0] header_address = {shift_in[5:0], bit_in};
  wire [7:0] frac_high      = {4'h0, frac[19:16]};
  wire [7:0] frac_middle    = frac[15:8];
  wire [7:0] frac_low       = frac[7:0];
  wire [7:0] status         = {2'b00, vhi_sync[1], vlo_sync[1], search_fail, search_done, lol, lock};
  logic [7:0] read_data;

  always_comb begin
    case (header_address)
      ADDR_CTRL:   read_data = {3'b000, ctrl};
      ADDR_NINT:   read_data = {3'b000, nint};
      ADDR_FRAC_H: read_data = frac_high;
      ADDR_FRAC_M: read_data = frac_middle;
      ADDR_FRAC_L: read_data = frac_low;
      ADDR_ICP:    read_data = {5'b00000, icp_reg};
      ADDR_BAND:   read_data = {2'b00, band};
      ADDR_STATUS: read_data = status;
      default:     read_data = 8'h00;
    endcase
  end

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      bit_count <= '0;
      shift_in  <= '0;
      reading   <= 1'b0;
      address   <= '0;
      shift_out <= '0;
    end else if (!frame) begin
      bit_count <= '0;
      shift_out <= '0;
    end else if (sclk_rise) begin
      bit_count <= bit_count + 4'd1;
      shift_in  <= {shift_in[5:0], bit_in};
      if (header_done) begin
        reading   <= shift_in[6];
        address   <= header_address;
        shift_out <= shift_in[6] ? read_data : 8'h00;
      end else begin
        shift_out <= {shift_out[6:0], 1'b0};
      end
    end
  end

  assign sdo = shift_out[7];

  wire status_read = header_done && shift_in[6] && header_address == ADDR_STATUS;
  wire ctrl_write  = write_valid && address == ADDR_CTRL;
  wire band_write  = write_valid && address == ADDR_BAND;

  // nint and the frac low byte change the channel, and so start a new search.
  wire retune = write_valid && (address == ADDR_NINT || address == ADDR_FRAC_L);

  // Register writes
  // The upper frac bits wait in frac_staged until the low byte is written, so
  // the modulator never sees half of a new word. The preset start sets ctrl.en
  // on the first ref edge after reset.
  logic started;

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      ctrl        <= CTRL_RESET;
      nint        <= NINT_RESET;
      frac        <= FRAC_RESET;
      frac_staged <= FRAC_RESET[19:8];
      icp_reg     <= ICP_RESET;
      started     <= 1'b0;
    end else begin
      started <= 1'b1;
      if (!started && preset)
        ctrl[CTRL_EN] <= 1'b1;

      if (write_valid) begin
        case (address)
          ADDR_CTRL:   ctrl <= write_data[4:0];
          ADDR_NINT:   nint <= write_data[4:0];
          ADDR_FRAC_H: frac_staged[11:8] <= write_data[3:0];
          ADDR_FRAC_M: frac_staged[7:0] <= write_data;
          ADDR_FRAC_L: frac <= {frac_staged, write_data};
          ADDR_ICP:    icp_reg <= write_data[2:0];
          default: ;
        endcase
      end
    end
  end

  // Divider-edge counter, ref side
  // A window raises count_gate for exactly WINDOW_CYCLES ref cycles. The fdiv side
  // counts its edges while it sees the gate high and answers with count_ack once
  // the gate has fallen, after which its count holds until the next gate. A
  // window only counts if the acknowledge was high at the start and fell during
  // the gate; otherwise, or if it never comes back, the window reads zero, so a
  // stopped divider fails its window instead of stalling the sequencer.
  logic        count_gate;
  logic        count_ack;
  logic [11:0] count_fdiv;
  logic [1:0]  ack_sync;
  logic        collecting;
  logic        ack_at_start;
  logic        ack_seen_low;
  logic [9:0]  window_timer;
  logic [4:0]  ack_timer;
  logic        measure_done;
  logic [11:0] measured;
  logic        window_quiet;
  logic        measure_start;
  logic        measure_abort;

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      ack_sync <= 2'b11;
    end else begin
      ack_sync <= {ack_sync[0], count_ack};
    end
  end

  wire acknowledged = ack_sync[1];
  wire counter_idle = !count_gate && !collecting && !measure_done;

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      count_gate   <= 1'b0;
      collecting   <= 1'b0;
      ack_at_start <= 1'b0;
      ack_seen_low <= 1'b0;
      window_timer <= '0;
      ack_timer    <= '0;
      measure_done <= 1'b0;
      measured     <= '0;
      window_quiet <= 1'b0;
    end else begin
      measure_done <= 1'b0;
      if (measure_abort) begin
        count_gate <= 1'b0;
        collecting <= 1'b0;
      end else if (measure_start) begin
        count_gate   <= 1'b1;
        window_timer <= '0;
        ack_at_start <= acknowledged;
        ack_seen_low <= 1'b0;
      end else if (count_gate) begin
        window_timer <= window_timer + 10'd1;
        if (!acknowledged)
          ack_seen_low <= 1'b1;
        if (window_timer == 10'(WINDOW_CYCLES - 1)) begin
          count_gate   <= 1'b0;
          collecting   <= 1'b1;
          ack_timer    <= '0;
          window_quiet <= !vlo_sync[1] && !vhi_sync[1];
        end
      end else if (collecting) begin
        ack_timer <= ack_timer + 5'd1;
        if (acknowledged && ack_at_start && ack_seen_low) begin
          collecting   <= 1'b0;
          measure_done <= 1'b1;
          measured     <= count_fdiv;
        end else if (ack_timer == 5'(ACK_CYCLES - 1)) begin
          collecting   <= 1'b0;
          measure_done <= 1'b1;
          measured     <= '0;
        end
      end
    end
  end

  // Search decisions
  // Counts are compared as divider ratio times count, in LO cycles with ten
  // fraction bits: the target is 1024 (nint + frac / 2^20) LO cycles, which is
  // nint * 2^20 + frac in this scale. A bit is kept when the count is at least
  // the target less 1.5 counts (1536 nint), which ends the search on the code
  // nearest the target. The final count fails outside 5 counts (5120 nint).
  wire [16:0] count_product = 17'(measured) * 17'(nint);
  wire [26:0] scaled_count  = {count_product, 10'b0};
  wire [26:0] target        = {2'b00, nint, 20'b0} + {7'b0, frac};
  wire [26:0] keep_margin   = 27'(nint) * 27'd1536;
  wire [26:0] pull_in       = 27'(nint) * 27'd5120;

  wire keep_bit    = scaled_count >= target - keep_margin;
  wire out_of_pull = scaled_count > target + pull_in || scaled_count + pull_in < target;
  wire window_good = measured >= 12'd1023 && measured <= 12'd1025 && window_quiet;

  // Sequencer
  // A failed search parks with vctrl held and the divider in reset until the next
  // write of ctrl, nint or frac.
  typedef enum logic [3:0] {
    IDLE,
    STARTUP,
    SETTLE,
    MEASURE,
    DECIDE,
    PARKED,
    FILL,
    ALIGN_RESET,
    ALIGN_CLEAR,
    TRACK
  } state_t;

  state_t     state;
  state_t     state_next;
  logic [7:0] timer;
  logic [2:0] step;
  logic [1:0] good_windows;
  logic       search_start;
  logic       modulate;

  wire manual = ctrl[CTRL_MANUAL_BAND];
  wire lost   = state == TRACK && measure_done && !window_good && lock;

  always_comb begin
    state_next    = state;
    search_start  = 1'b0;
    measure_start = 1'b0;
    measure_abort = 1'b0;

    case (state)
      IDLE: begin
        if (!started && preset)
          state_next = ALIGN_CLEAR;
        else if (ctrl[CTRL_EN])
          state_next = STARTUP;
      end

      STARTUP: begin
        if (timer == 8'(STARTUP_CYCLES - 1)) begin
          if (manual)
            state_next = FILL;
          else
            search_start = 1'b1;
        end
      end

      SETTLE: begin
        if (timer == 8'(SETTLE_CYCLES - 1)) begin
          measure_start = 1'b1;
          state_next    = MEASURE;
        end
      end

      MEASURE: begin
        if (measure_done)
          state_next = DECIDE;
      end

      DECIDE: begin
        if (step != 3'd6)
          state_next = SETTLE;
        else if (out_of_pull)
          state_next = PARKED;
        else
          state_next = FILL;
      end

      PARKED: begin
        if (ctrl_write && write_data[CTRL_EN]) begin
          if (write_data[CTRL_MANUAL_BAND])
            state_next = FILL;
          else
            search_start = 1'b1;
        end
      end

      // The divider runs with the modulator on and the detector cleared, so the
      // modulator's carry pipeline holds its own carries when the loop closes.
      FILL: begin
        if (timer == 8'(FILL_CYCLES - 1))
          state_next = ALIGN_RESET;
      end

      ALIGN_RESET: state_next = ALIGN_CLEAR;

      ALIGN_CLEAR: state_next = TRACK;

      TRACK: begin
        if (counter_idle)
          measure_start = 1'b1;
        if (lost && ctrl[CTRL_SEARCH_EN] && !manual)
          search_start = 1'b1;
      end

      default: state_next = IDLE;
    endcase

    // A new channel while running
    if (retune && state != IDLE && state != STARTUP) begin
      if (manual) begin
        search_start = 1'b0;
        state_next   = FILL;
      end else begin
        search_start = 1'b1;
      end
    end

    if (search_start) begin
      measure_start = 1'b0;
      state_next    = SETTLE;
    end

    if (ctrl_write && !write_data[CTRL_EN]) begin
      search_start  = 1'b0;
      measure_start = 1'b0;
      state_next    = IDLE;
    end

    if (state_next != state && (state_next == IDLE || state_next == SETTLE || state_next == FILL))
      measure_abort = 1'b1;
  end

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      state        <= IDLE;
      timer        <= '0;
      step         <= '0;
      band         <= BAND_RESET;
      good_windows <= '0;
      lock         <= 1'b0;
      lol          <= 1'b0;
      search_done  <= 1'b0;
      search_fail  <= 1'b0;
      rstb         <= 1'b0;
      hold         <= 1'b1;
      clrb         <= 1'b0;
      modulate     <= 1'b0;
    end else begin
      state <= state_next;
      timer <= (state_next != state || search_start) ? 8'd0 : timer + 8'd1;

      // Band search
      if (band_write)
        band <= write_data[5:0];
      if (search_start) begin
        band        <= 6'b100000;
        step        <= '0;
        search_done <= 1'b0;
        search_fail <= 1'b0;
      end else if (state == DECIDE) begin
        if (step != 3'd6) begin
          if (!keep_bit)
            band[3'd5 - step] <= 1'b0;
          if (step != 3'd5)
            band[3'd4 - step] <= 1'b1;
          step <= step + 3'd1;
        end else begin
          search_done <= 1'b1;
          search_fail <= out_of_pull;
        end
      end

      // Lock detector
      if (state_next != TRACK) begin
        lock         <= 1'b0;
        good_windows <= '0;
      end else if (state == TRACK && measure_done) begin
        if (!window_good) begin
          lock         <= 1'b0;
          good_windows <= '0;
        end else if (good_windows == 2'd3) begin
          lock <= 1'b1;
        end else begin
          good_windows <= good_windows + 2'd1;
        end
      end

      if (lost)
        lol <= 1'b1;
      else if (ctrl_write || status_read)
        lol <= 1'b0;

      // Outputs of the next state
      rstb     <= state_next == SETTLE || state_next == MEASURE || state_next == DECIDE
                  || state_next == FILL || state_next == TRACK;
      hold     <= state_next != TRACK;
      clrb     <= state_next == ALIGN_CLEAR || state_next == TRACK;
      modulate <= state_next == FILL || state_next == ALIGN_RESET || state_next == ALIGN_CLEAR
                  || state_next == TRACK;
    end
  end

  assign en  = ctrl[CTRL_EN];
  assign icp = icp_reg;

  // Thermometer decoder
  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      t <= T_RESET;
      b <= BAND_RESET[2:0];
    end else begin
      t <= thermometer(band[5:3]);
      b <= band[2:0];
    end
  end

  // Divider clock domain

  // Word synchronisers
  // nint and frac are static while the divider runs, so a plain two-flop
  // synchroniser on each bit is enough.
  logic [19:0] frac_meta, frac_sync;
  logic [4:0]  nint_meta, nint_sync;
  logic [1:0]  mode_meta, mode_sync;
  logic [1:0]  modulate_sync;
  logic [1:0]  gate_sync;

  localparam logic [1:0] MODE_RESET = {CTRL_RESET[CTRL_DITHER_EN], CTRL_RESET[CTRL_MASH_EN]};

  always_ff @(posedge fdiv or negedge rst_n) begin
    if (!rst_n) begin
      frac_meta <= FRAC_RESET;
      frac_sync <= FRAC_RESET;
      nint_meta <= NINT_RESET;
      nint_sync <= NINT_RESET;
      mode_meta <= MODE_RESET;
      mode_sync <= MODE_RESET;
      gate_sync <= '0;
    end else begin
      frac_meta <= frac;
      frac_sync <= frac_meta;
      nint_meta <= nint;
      nint_sync <= nint_meta;
      mode_meta <= {ctrl[CTRL_DITHER_EN], ctrl[CTRL_MASH_EN]};
      mode_sync <= mode_meta;
      gate_sync <= {gate_sync[0], count_gate};
    end
  end

  // The modulate bit is preset while the divider is held in reset, so that every
  // close, like the preset start, runs the modulator from the divider's first edge
  // instead of two edges later. fdiv is stopped while rstb is low, and its first
  // edge comes about 1.3 ns after rstb rises, well past the flops' recovery time.
  // A search releases the divider with the bit set too, and it falls two edges
  // later, inside the search's settling wait.
  wire divider_reset_n = rst_n & rstb;

  always_ff @(posedge fdiv or negedge divider_reset_n) begin
    if (!divider_reset_n)
      modulate_sync <= 2'b11;
    else
      modulate_sync <= {modulate_sync[0], modulate};
  end

  wire mash_on   = modulate_sync[1] & mode_sync[0];
  wire dither_on = mode_sync[1];

  // Divider-edge counter, fdiv side
  logic counting;

  always_ff @(posedge fdiv or negedge rst_n) begin
    if (!rst_n) begin
      counting   <= 1'b0;
      count_ack  <= 1'b1;
      count_fdiv <= '0;
    end else if (gate_sync[1]) begin
      counting  <= 1'b1;
      count_ack <= 1'b0;
      if (!counting)
        count_fdiv <= 12'd1;
      else if (count_fdiv != 12'hfff)
        count_fdiv <= count_fdiv + 12'd1;
    end else if (counting) begin
      counting  <= 1'b0;
      count_ack <= 1'b1;
    end
  end

  // MASH 1-1-1
  // Each stage adds the previous stage's registered residue, and the output sums
  // registered carries only, so no path holds more than one 20-bit adder. The
  // carries are delayed to match:
  // y[n] = c1[n-3] + c2[n-2] - c2[n-3] + c3[n-1] - 2 c3[n-2] + c3[n-3].
  // The state is {lfsr, c3_delay, c2_delay, c1_delay, acc3, acc2, acc1}, 92 bits.
  // The oldest carry of each delay leaves the line, so three input bits go unread.
  // verilator lint_off UNUSEDSIGNAL
  function automatic logic [91:0] mash_step(input logic [91:0] now, input logic [19:0] word,
                                            input logic dithered);
    logic [20:0] sum1, sum2, sum3;
    sum1 = {1'b0, now[19:0]} + {1'b0, word} + 21'(dithered & now[91]);
    sum2 = {1'b0, now[39:20]} + {1'b0, now[19:0]};
    sum3 = {1'b0, now[59:40]} + {1'b0, now[39:20]};
    return {now[90:69], now[91] ^ now[86],
            now[67:66], sum3[20], now[64:63], sum2[20], now[61:60], sum1[20],
            sum3[19:0], sum2[19:0], sum1[19:0]};
  endfunction
  // verilator lint_on UNUSEDSIGNAL

  // The preset start has no fill, so the modulator comes out of reset as if it had
  // already run PRIME_STEPS cycles on the reset word, which fills the carry delays.
  // m and a reset to nint, which is also its output on the last of those steps, and
  // the divider takes that ratio first.
  localparam int PRIME_STEPS = 4;

  function automatic logic [91:0] mash_primed();
    logic [91:0] primed;
    primed = {LFSR_SEED, 69'd0};
    for (int i = 0; i < PRIME_STEPS; i++)
      primed = mash_step(primed, FRAC_RESET, CTRL_RESET[CTRL_DITHER_EN]);
    return primed;
  endfunction

  localparam logic [91:0] MASH_PRIMED = mash_primed();
  localparam logic [91:0] MASH_CLEAR  = {LFSR_SEED, 69'd0};

  logic [19:0] acc1, acc2, acc3;
  logic [2:0]  c1_delay, c2_delay, c3_delay;
  logic [22:0] lfsr;

  wire signed [3:0] y = $signed({3'b000, c1_delay[2]})
                       + $signed({3'b000, c2_delay[1]}) - $signed({3'b000, c2_delay[2]})
                       + $signed({3'b000, c3_delay[0]}) - $signed({2'b00, c3_delay[1], 1'b0})
                       + $signed({3'b000, c3_delay[2]});

  always_ff @(posedge fdiv or negedge rst_n) begin
    if (!rst_n)
      {lfsr, c3_delay, c2_delay, c1_delay, acc3, acc2, acc1} <= MASH_PRIMED;
    else if (!mash_on)
      {lfsr, c3_delay, c2_delay, c1_delay, acc3, acc2, acc1} <= MASH_CLEAR;
    else
      {lfsr, c3_delay, c2_delay, c1_delay, acc3, acc2, acc1}
        <= mash_step({lfsr, c3_delay, c2_delay, c1_delay, acc3, acc2, acc1}, frac_sync, dither_on);
  end

  // First period after a release
  // The divider's first edge comes about 1.3 ns after the ref edge that releases
  // it, about 0.6 ns short of the lag that the bleed holds in lock, so the ratio
  // taken on that edge gets one more LO cycle.
  logic first_edge;

  always_ff @(posedge fdiv or negedge divider_reset_n) begin
    if (!divider_reset_n)
      first_edge <= 1'b1;
    else
      first_edge <= 1'b0;
  end

  // Divider ratio
  wire [5:0] ratio = {1'b0, nint_sync} + (mash_on ? 6'(y) : 6'd0) + 6'(first_edge);

  always_ff @(posedge fdiv or negedge rst_n) begin
    if (!rst_n) begin
      m <= {1'b0, NINT_RESET[4:2]};
      a <= NINT_RESET[1:0];
    end else begin
      m <= ratio[5:2];
      a <= ratio[1:0];
    end
  end

endmodule
