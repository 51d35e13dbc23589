`timescale 1ns / 1ps

// Simulation wrapper of skilo_ctrl for ngspice's d_cosim, one vector each way.
// d_cosim connects the first node of each list to the vector's MSB.
//
//   din  | bit | 8   | 7    | 6     | 5    | 4   | 3   | 2      | 1   | 0
//        |     | ref | fdiv | rst_n | sclk | sen | sdi | preset | vlo | vhi
//
//   dout | bit | 24  | 23   | 22 | 21   | 20   | 19   | 18:15 | 14:13 | 12:6  | 5:3   | 2:0
//        |     | sdo | lock | en | rstb | hold | clrb | m3-m0 | a1-a0 | t6-t0 | b2-b0 | icp2-icp0
module skilo_ctrl_cosim #(
  parameter [4:0]  CTRL_RESET  = 5'b01110,
  parameter [4:0]  NINT_RESET  = 5'd15,
  parameter [19:0] FRAC_RESET  = 20'd349525,
  parameter [2:0]  ICP_RESET   = 3'd1,
  parameter [5:0]  BAND_RESET  = 6'd32,
  parameter [22:0] DITHER_SEED = 23'd1
) (
  input  [8:0]  din,
  output [24:0] dout
);

  skilo_ctrl #(
    .CTRL_RESET (CTRL_RESET),
    .NINT_RESET (NINT_RESET),
    .FRAC_RESET (FRAC_RESET),
    .ICP_RESET  (ICP_RESET),
    .BAND_RESET (BAND_RESET),
    .DITHER_SEED(DITHER_SEED)
  ) core (
    .ref_clk(din[8]),
    .fdiv   (din[7]),
    .rst_n  (din[6]),
    .sclk   (din[5]),
    .sen    (din[4]),
    .sdi    (din[3]),
    .preset (din[2]),
    .vlo    (din[1]),
    .vhi    (din[0]),
    .sdo    (dout[24]),
    .lock   (dout[23]),
    .en     (dout[22]),
    .rstb   (dout[21]),
    .hold   (dout[20]),
    .clrb   (dout[19]),
    .m      (dout[18:15]),
    .a      (dout[14:13]),
    .t      (dout[12:6]),
    .b      (dout[5:3]),
    .icp    (dout[2:0])
  );

endmodule
