// Chain of the three cells of tests/cases/mappable.lib, side inputs tied to constants as in the timed path
module sdf_chain (in, out);
  input in;
  output out;
  wire n1, n2;

  case_inv u1 (.A(in), .Y(n1));
  case_nand2 u2 (.A(n1), .B(1'b1), .Y(n2));
  case_nor2 u3 (.A(n2), .B(1'b0), .Y(out));

endmodule
