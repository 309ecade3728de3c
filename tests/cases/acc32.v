// SWEPT test design: a 32-bit accumulator with a synchronous reset, an
// enable and a registered carry out (33 flops): a few hundred cells once
// Yosys maps it onto SWEPT's libraries, for report_set_setup's run time
// (tests/setsetup.test).
module acc32 (clk, rst, en, in, acc, carry);
  input clk;
  input rst;
  input en;
  input [31:0] in;
  output reg [31:0] acc;
  output reg carry;
  always @(posedge clk) begin
    if (rst) begin
      acc <= 32'd0;
      carry <= 1'b0;
    end else if (en) begin
      {carry, acc} <= acc + in;
    end
  end
endmodule
