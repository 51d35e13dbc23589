`timescale 1ns / 1ps

// skilo_ctrl holds the serial register port, the preset start, the third-order MASH
// modulator and the bank's thermometer decoder. The register port and the start-up
// outputs run on ref, and the modulator runs on fdiv. At every fdiv rising edge the
// modulator registers a new ratio N = nint + y, with y from -3 to +4, as m = N / 4 and
// a = N mod 4, so each value holds for exactly one divider period. The registers'
// reset values are parameters, which lets a simulation start from any channel and band
// without a serial write.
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
  localparam int CTRL_EN        = 0;
  localparam int CTRL_MASH_EN   = 2;
  localparam int CTRL_DITHER_EN = 3;

  // A zero seed would stall the LFSR, so it is replaced by one.
  localparam logic [22:0] LFSR_SEED = (DITHER_SEED == 23'd0) ? 23'd1 : DITHER_SEED;

  function automatic logic [6:0] thermometer(input logic [2:0] ones);
    thermometer = 7'((8'd1 << ones) - 8'd1);
  endfunction

  localparam logic [6:0] T_RESET = thermometer(BAND_RESET[5:3]);

  // Reference clock domain

  // Serial port synchronisers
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

  // Read multiplexer
  wire [6:0] header_address = {shift_in[5:0], bit_in};
  wire [7:0] frac_high      = {4'h0, frac[19:16]};
  wire [7:0] frac_middle    = frac[15:8];
  wire [7:0] frac_low       = frac[7:0];
  wire [7:0] status         = {6'b000000, vhi_sync[1], vlo_sync[1]};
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

  // Register writes and preset start
  // The upper frac bits wait in frac_staged until the low byte is written, so
  // the modulator never sees half of a new word. With preset high the first ref
  // rising edge after reset enables everything and releases the detector's
  // clear, and the second releases hold and the divider reset, so the detector
  // sees a reference edge first. rst_n has no synchroniser here, so a bench must
  // release it away from a ref rising edge.
  logic started;
  logic armed;
  logic running;

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      ctrl        <= CTRL_RESET;
      nint        <= NINT_RESET;
      frac        <= FRAC_RESET;
      frac_staged <= FRAC_RESET[19:8];
      icp_reg     <= ICP_RESET;
      band        <= BAND_RESET;
      started     <= 1'b0;
      armed       <= 1'b0;
      running     <= 1'b0;
    end else begin
      started <= 1'b1;

      if (!started && preset) begin
        ctrl[CTRL_EN] <= 1'b1;
        armed         <= 1'b1;
      end
      if (started && armed && !running && preset)
        running <= 1'b1;

      if (write_valid) begin
        case (address)
          ADDR_CTRL: begin
            ctrl <= write_data[4:0];
            if (!write_data[CTRL_EN]) begin
              armed   <= 1'b0;
              running <= 1'b0;
            end
          end
          ADDR_NINT:   nint <= write_data[4:0];
          ADDR_FRAC_H: frac_staged[11:8] <= write_data[3:0];
          ADDR_FRAC_M: frac_staged[7:0] <= write_data;
          ADDR_FRAC_L: frac <= {frac_staged, write_data};
          ADDR_ICP:    icp_reg <= write_data[2:0];
          ADDR_BAND:   band <= write_data[5:0];
          default: ;
        endcase
      end
    end
  end

  assign en   = ctrl[CTRL_EN];
  assign rstb = running;
  assign hold = ~running;
  assign clrb = armed;
  assign lock = 1'b0;
  assign icp  = icp_reg;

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

  always_ff @(posedge fdiv or negedge rst_n) begin
    if (!rst_n) begin
      frac_meta <= FRAC_RESET;
      frac_sync <= FRAC_RESET;
      nint_meta <= NINT_RESET;
      nint_sync <= NINT_RESET;
      mode_meta <= {CTRL_RESET[CTRL_DITHER_EN], CTRL_RESET[CTRL_MASH_EN]};
      mode_sync <= {CTRL_RESET[CTRL_DITHER_EN], CTRL_RESET[CTRL_MASH_EN]};
    end else begin
      frac_meta <= frac;
      frac_sync <= frac_meta;
      nint_meta <= nint;
      nint_sync <= nint_meta;
      mode_meta <= {ctrl[CTRL_DITHER_EN], ctrl[CTRL_MASH_EN]};
      mode_sync <= mode_meta;
    end
  end

  wire mash_on   = mode_sync[0];
  wire dither_on = mode_sync[1];

  // MASH 1-1-1
  // Each stage adds the previous stage's registered residue, and the output sums
  // registered carries only, so no path holds more than one 20-bit adder. The
  // carries are delayed to match:
  // y[n] = c1[n-3] + c2[n-2] - c2[n-3] + c3[n-1] - 2 c3[n-2] + c3[n-3].
  logic [19:0] acc1, acc2, acc3;
  logic [2:0]  c1_delay, c2_delay, c3_delay;
  logic [22:0] lfsr;

  wire        dither = dither_on & lfsr[22];
  wire [20:0] sum1   = {1'b0, acc1} + {1'b0, frac_sync} + 21'(dither);
  wire [20:0] sum2   = {1'b0, acc2} + {1'b0, acc1};
  wire [20:0] sum3   = {1'b0, acc3} + {1'b0, acc2};

  wire signed [3:0] y = $signed({3'b000, c1_delay[2]})
                       + $signed({3'b000, c2_delay[1]}) - $signed({3'b000, c2_delay[2]})
                       + $signed({3'b000, c3_delay[0]}) - $signed({2'b00, c3_delay[1], 1'b0})
                       + $signed({3'b000, c3_delay[2]});

  always_ff @(posedge fdiv or negedge rst_n) begin
    if (!rst_n) begin
      acc1     <= '0;
      acc2     <= '0;
      acc3     <= '0;
      c1_delay <= '0;
      c2_delay <= '0;
      c3_delay <= '0;
      lfsr     <= LFSR_SEED;
    end else if (!mash_on) begin
      acc1     <= '0;
      acc2     <= '0;
      acc3     <= '0;
      c1_delay <= '0;
      c2_delay <= '0;
      c3_delay <= '0;
      lfsr     <= LFSR_SEED;
    end else begin
      acc1     <= sum1[19:0];
      acc2     <= sum2[19:0];
      acc3     <= sum3[19:0];
      c1_delay <= {c1_delay[1:0], sum1[20]};
      c2_delay <= {c2_delay[1:0], sum2[20]};
      c3_delay <= {c3_delay[1:0], sum3[20]};
      lfsr     <= {lfsr[21:0], lfsr[22] ^ lfsr[17]};
    end
  end

  // Divider ratio
  wire [5:0] ratio = {1'b0, nint_sync} + (mash_on ? 6'(y) : 6'd0);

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
