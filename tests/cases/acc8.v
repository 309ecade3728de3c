// SWEPT test design: an 8-bit accumulator with a synchronous reset, an
// enable and a registered carry out (9 flops).  Mapped by Yosys onto SWEPT's
// libraries (dfflibmap + abc) and simulated against this RTL (tests/seq.test).
module acc8 (clk, rst, en, in, acc, carry);
  input clk;
  input rst;
  input en;
  input [7:0] in;
  output reg [7:0] acc;
  output reg carry;
  always @(posedge clk) begin
    if (rst) begin
      acc <= 8'd0;
      carry <= 1'b0;
    end else if (en) begin
      {carry, acc} <= acc + in;
    end
  end
endmodule
