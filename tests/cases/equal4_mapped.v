// Mapped netlist of synth/equal4.v on tests/cases/mappable.lib, written as
// build/flows/yosys/equal4_mapped.v by `obol-noise yosys --liberty tests/cases/mappable.lib`
// (Yosys write_verilog -noattr in synth/map.tcl), with Yosys's version line replaced by this comment

module equal4(a, b, equal);
  input [3:0] a;
  wire [3:0] a;
  input [3:0] b;
  wire [3:0] b;
  output equal;
  wire equal;
  wire _0_;
  wire _10_;
  wire _11_;
  wire _12_;
  wire _13_;
  wire _14_;
  wire _15_;
  wire _16_;
  wire _17_;
  wire _18_;
  wire _19_;
  wire _1_;
  wire _20_;
  wire _21_;
  wire _2_;
  wire _3_;
  wire _4_;
  wire _5_;
  wire _6_;
  wire _7_;
  wire _8_;
  wire _9_;
  case_nand2 _22_ (
    .A(b[1]),
    .B(a[1]),
    .Y(_16_)
  );
  case_inv _23_ (
    .A(a[1]),
    .Y(_17_)
  );
  case_inv _24_ (
    .A(b[1]),
    .Y(_18_)
  );
  case_nand2 _25_ (
    .A(_18_),
    .B(_17_),
    .Y(_19_)
  );
  case_nand2 _26_ (
    .A(_19_),
    .B(_16_),
    .Y(_20_)
  );
  case_nand2 _27_ (
    .A(b[0]),
    .B(a[0]),
    .Y(_21_)
  );
  case_inv _28_ (
    .A(a[0]),
    .Y(_0_)
  );
  case_inv _29_ (
    .A(b[0]),
    .Y(_1_)
  );
  case_nand2 _30_ (
    .A(_1_),
    .B(_0_),
    .Y(_2_)
  );
  case_nand2 _31_ (
    .A(_2_),
    .B(_21_),
    .Y(_3_)
  );
  case_nand2 _32_ (
    .A(_3_),
    .B(_20_),
    .Y(_4_)
  );
  case_inv _33_ (
    .A(a[2]),
    .Y(_5_)
  );
  case_nor2 _34_ (
    .A(b[2]),
    .B(_5_),
    .Y(_6_)
  );
  case_inv _35_ (
    .A(b[2]),
    .Y(_7_)
  );
  case_nor2 _36_ (
    .A(_7_),
    .B(a[2]),
    .Y(_8_)
  );
  case_nor2 _37_ (
    .A(_8_),
    .B(_6_),
    .Y(_9_)
  );
  case_inv _38_ (
    .A(a[3]),
    .Y(_10_)
  );
  case_nor2 _39_ (
    .A(b[3]),
    .B(_10_),
    .Y(_11_)
  );
  case_inv _40_ (
    .A(b[3]),
    .Y(_12_)
  );
  case_nor2 _41_ (
    .A(_12_),
    .B(a[3]),
    .Y(_13_)
  );
  case_nor2 _42_ (
    .A(_13_),
    .B(_11_),
    .Y(_14_)
  );
  case_nand2 _43_ (
    .A(_14_),
    .B(_9_),
    .Y(_15_)
  );
  case_nor2 _44_ (
    .A(_15_),
    .B(_4_),
    .Y(equal)
  );
endmodule
