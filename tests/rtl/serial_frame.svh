// Register port frames for the testbenches: sclk, sen, sdi, sdo and SCLK_HALF come from the includer

task automatic frame(input logic read, input int address, input int data,
                     output logic [7:0] readback);
  logic [15:0] word;
  word = {read, 7'(address), 8'(data)};
  readback = '0;
  sen = 1'b1;
  #(SCLK_HALF);
  for (int i = 15; i >= 0; i--) begin
    sdi = word[i];
    #(SCLK_HALF);
    if (i < 8)
      readback[i] = sdo;
    sclk = 1'b1;
    #(SCLK_HALF);
    sclk = 1'b0;
  end
  #(SCLK_HALF);
  sen = 1'b0;
  sdi = 1'b0;
  #(4 * SCLK_HALF);
endtask

task automatic write_register(input int address, input int data);
  logic [7:0] unused;
  frame(1'b0, address, data, unused);
endtask

task automatic read_register(input int address, output logic [7:0] data);
  frame(1'b1, address, 0, data);
endtask
