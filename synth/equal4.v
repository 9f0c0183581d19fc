// Four-bit equality comparator
module equal4 (
  input  [3:0] a,
  input  [3:0] b,
  output       equal
);

  assign equal = (a == b);

endmodule
