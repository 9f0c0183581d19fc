// Two xor2_1 stages with their B inputs left free
module chain (in, out, b1, b2);
  input in, b1, b2;
  output out;
  wire n1;

  sky130_fd_sc_hd__xor2_1 u1 (.A(in), .B(b1), .X(n1));
  sky130_fd_sc_hd__xor2_1 u2 (.A(n1), .B(b2), .X(out));

endmodule
