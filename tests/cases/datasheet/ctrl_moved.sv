// Typed-in part of skilo_ctrl for the datasheet tests: icp at address 9 and band
// resetting to 31, where the register table has 5 and 32
module skilo_ctrl #(
  parameter logic [4:0]  CTRL_RESET  = 5'b01110,
  parameter logic [4:0]  NINT_RESET  = 5'd15,
  parameter logic [19:0] FRAC_RESET  = 20'd349525,
  parameter logic [2:0]  ICP_RESET   = 3'd1,
  parameter logic [5:0]  BAND_RESET  = 6'd31
) ();
  localparam logic [6:0] ADDR_CTRL   = 7'd0;
  localparam logic [6:0] ADDR_NINT   = 7'd1;
  localparam logic [6:0] ADDR_FRAC_H = 7'd2;
  localparam logic [6:0] ADDR_FRAC_M = 7'd3;
  localparam logic [6:0] ADDR_FRAC_L = 7'd4;
  localparam logic [6:0] ADDR_ICP    = 7'd9;
  localparam logic [6:0] ADDR_BAND   = 7'd6;
  localparam logic [6:0] ADDR_STATUS = 7'd7;
  localparam int CTRL_EN          = 0;
  localparam int CTRL_SEARCH_EN   = 1;
  localparam int CTRL_MASH_EN     = 2;
  localparam int CTRL_DITHER_EN   = 3;
  localparam int CTRL_MANUAL_BAND = 4;
  wire [7:0] status = {2'b00, vhi_sync[1], vlo_sync[1], search_fail, search_done, lol, lock};
endmodule
