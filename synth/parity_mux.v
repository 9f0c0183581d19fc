// Eight-bit parity and sixteen-to-one multiplexer
module parity_mux (
  input  [7:0]  data,
  input  [15:0] choices,
  input  [3:0]  select,
  output        parity,
  output        chosen
);

  assign parity = ^data;
  assign chosen = choices[select];

endmodule
