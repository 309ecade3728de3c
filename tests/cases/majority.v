// 5-input majority voter with a disagreement flag and parity (SWEPT test input).
// vote: at least three of the five inputs are 1.
// disagree: some input differs from the vote.
// parity: XOR of all inputs.
module majority (input [4:0] v, output vote, output disagree, output parity);
  wire [2:0] ones = v[0] + v[1] + v[2] + v[3] + v[4];
  assign vote = (ones >= 3'd3);
  assign disagree = |(v ^ {5{vote}});
  assign parity = ^v;
endmodule
