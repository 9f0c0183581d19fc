// Mapped netlist of synth/parity_mux.v on tests/cases/mappable.lib, written as
// build/flows/yosys/parity_mux/parity_mux_mapped.v by `obol-noise yosys --liberty tests/cases/mappable.lib`
// (Yosys write_verilog -noattr in synth/map.tcl), with Yosys's version line replaced by this comment

module parity_mux(data, choices, select, parity, chosen);
  input [7:0] data;
  wire [7:0] data;
  input [15:0] choices;
  wire [15:0] choices;
  input [3:0] select;
  wire [3:0] select;
  output parity;
  wire parity;
  output chosen;
  wire chosen;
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
  wire _22_;
  wire _23_;
  wire _24_;
  wire _25_;
  wire _26_;
  wire _27_;
  wire _28_;
  wire _29_;
  wire _2_;
  wire _30_;
  wire _31_;
  wire _32_;
  wire _33_;
  wire _34_;
  wire _35_;
  wire _36_;
  wire _37_;
  wire _38_;
  wire _39_;
  wire _3_;
  wire _40_;
  wire _41_;
  wire _42_;
  wire _43_;
  wire _44_;
  wire _45_;
  wire _46_;
  wire _47_;
  wire _48_;
  wire _49_;
  wire _4_;
  wire _50_;
  wire _51_;
  wire _52_;
  wire _53_;
  wire _54_;
  wire _55_;
  wire _56_;
  wire _57_;
  wire _58_;
  wire _59_;
  wire _5_;
  wire _60_;
  wire _61_;
  wire _62_;
  wire _63_;
  wire _64_;
  wire _65_;
  wire _66_;
  wire _67_;
  wire _68_;
  wire _69_;
  wire _6_;
  wire _70_;
  wire _71_;
  wire _72_;
  wire _73_;
  wire _74_;
  wire _75_;
  wire _76_;
  wire _77_;
  wire _78_;
  wire _79_;
  wire _7_;
  wire _80_;
  wire _8_;
  wire _9_;
  case_nor2 _100_ (
    .A(_75_),
    .B(select[0]),
    .Y(_76_)
  );
  case_nand2 _101_ (
    .A(choices[11]),
    .B(select[0]),
    .Y(_77_)
  );
  case_nand2 _102_ (
    .A(_77_),
    .B(select[1]),
    .Y(_78_)
  );
  case_nor2 _103_ (
    .A(_78_),
    .B(_76_),
    .Y(_79_)
  );
  case_nor2 _104_ (
    .A(_79_),
    .B(_74_),
    .Y(_80_)
  );
  case_nor2 _105_ (
    .A(_80_),
    .B(select[2]),
    .Y(_0_)
  );
  case_nor2 _106_ (
    .A(_0_),
    .B(_69_),
    .Y(_1_)
  );
  case_nand2 _107_ (
    .A(_1_),
    .B(select[3]),
    .Y(_2_)
  );
  case_inv _108_ (
    .A(select[3]),
    .Y(_3_)
  );
  case_nor2 _109_ (
    .A(select[1]),
    .B(choices[5]),
    .Y(_4_)
  );
  case_inv _110_ (
    .A(choices[7]),
    .Y(_5_)
  );
  case_nand2 _111_ (
    .A(select[1]),
    .B(_5_),
    .Y(_6_)
  );
  case_nand2 _112_ (
    .A(_6_),
    .B(select[0]),
    .Y(_7_)
  );
  case_nor2 _113_ (
    .A(_7_),
    .B(_4_),
    .Y(_8_)
  );
  case_nand2 _114_ (
    .A(select[1]),
    .B(choices[6]),
    .Y(_9_)
  );
  case_nand2 _115_ (
    .A(_62_),
    .B(choices[4]),
    .Y(_10_)
  );
  case_nand2 _116_ (
    .A(_10_),
    .B(_9_),
    .Y(_11_)
  );
  case_nand2 _117_ (
    .A(_11_),
    .B(_64_),
    .Y(_12_)
  );
  case_nand2 _118_ (
    .A(_12_),
    .B(select[2]),
    .Y(_13_)
  );
  case_nor2 _119_ (
    .A(_13_),
    .B(_8_),
    .Y(_14_)
  );
  case_nand2 _120_ (
    .A(select[1]),
    .B(choices[2]),
    .Y(_15_)
  );
  case_nand2 _121_ (
    .A(_62_),
    .B(choices[0]),
    .Y(_16_)
  );
  case_nand2 _122_ (
    .A(_16_),
    .B(_15_),
    .Y(_17_)
  );
  case_nand2 _123_ (
    .A(_17_),
    .B(_64_),
    .Y(_18_)
  );
  case_nand2 _124_ (
    .A(select[1]),
    .B(choices[3]),
    .Y(_19_)
  );
  case_nand2 _125_ (
    .A(_62_),
    .B(choices[1]),
    .Y(_20_)
  );
  case_nand2 _126_ (
    .A(_20_),
    .B(_19_),
    .Y(_21_)
  );
  case_nand2 _127_ (
    .A(_21_),
    .B(select[0]),
    .Y(_22_)
  );
  case_nand2 _128_ (
    .A(_22_),
    .B(_18_),
    .Y(_23_)
  );
  case_nor2 _129_ (
    .A(_23_),
    .B(select[2]),
    .Y(_24_)
  );
  case_nor2 _130_ (
    .A(_24_),
    .B(_14_),
    .Y(_25_)
  );
  case_nand2 _131_ (
    .A(_25_),
    .B(_3_),
    .Y(_26_)
  );
  case_nand2 _132_ (
    .A(_26_),
    .B(_2_),
    .Y(chosen)
  );
  case_nor2 _133_ (
    .A(data[7]),
    .B(data[6]),
    .Y(_27_)
  );
  case_nand2 _134_ (
    .A(data[7]),
    .B(data[6]),
    .Y(_28_)
  );
  case_inv _135_ (
    .A(_28_),
    .Y(_29_)
  );
  case_nor2 _136_ (
    .A(_29_),
    .B(_27_),
    .Y(_30_)
  );
  case_inv _137_ (
    .A(_30_),
    .Y(_31_)
  );
  case_nor2 _138_ (
    .A(data[5]),
    .B(data[4]),
    .Y(_32_)
  );
  case_inv _139_ (
    .A(_32_),
    .Y(_33_)
  );
  case_nand2 _140_ (
    .A(data[5]),
    .B(data[4]),
    .Y(_34_)
  );
  case_nand2 _141_ (
    .A(_34_),
    .B(_33_),
    .Y(_35_)
  );
  case_inv _142_ (
    .A(_35_),
    .Y(_36_)
  );
  case_nand2 _143_ (
    .A(_36_),
    .B(_31_),
    .Y(_37_)
  );
  case_nand2 _144_ (
    .A(_35_),
    .B(_30_),
    .Y(_38_)
  );
  case_nand2 _145_ (
    .A(_38_),
    .B(_37_),
    .Y(_39_)
  );
  case_nand2 _146_ (
    .A(data[3]),
    .B(data[2]),
    .Y(_40_)
  );
  case_nor2 _147_ (
    .A(data[3]),
    .B(data[2]),
    .Y(_41_)
  );
  case_inv _148_ (
    .A(_41_),
    .Y(_42_)
  );
  case_nand2 _149_ (
    .A(_42_),
    .B(_40_),
    .Y(_43_)
  );
  case_nor2 _150_ (
    .A(data[1]),
    .B(data[0]),
    .Y(_44_)
  );
  case_nand2 _151_ (
    .A(data[1]),
    .B(data[0]),
    .Y(_45_)
  );
  case_inv _152_ (
    .A(_45_),
    .Y(_46_)
  );
  case_nor2 _153_ (
    .A(_46_),
    .B(_44_),
    .Y(_47_)
  );
  case_inv _154_ (
    .A(_47_),
    .Y(_48_)
  );
  case_nand2 _155_ (
    .A(_48_),
    .B(_43_),
    .Y(_49_)
  );
  case_inv _156_ (
    .A(_43_),
    .Y(_50_)
  );
  case_nand2 _157_ (
    .A(_47_),
    .B(_50_),
    .Y(_51_)
  );
  case_nand2 _158_ (
    .A(_51_),
    .B(_49_),
    .Y(_52_)
  );
  case_nand2 _159_ (
    .A(_52_),
    .B(_39_),
    .Y(_53_)
  );
  case_inv _160_ (
    .A(_39_),
    .Y(_54_)
  );
  case_inv _161_ (
    .A(_52_),
    .Y(_55_)
  );
  case_nand2 _162_ (
    .A(_55_),
    .B(_54_),
    .Y(_56_)
  );
  case_nand2 _163_ (
    .A(_56_),
    .B(_53_),
    .Y(parity)
  );
  case_nor2 _81_ (
    .A(choices[14]),
    .B(select[0]),
    .Y(_57_)
  );
  case_inv _82_ (
    .A(choices[15]),
    .Y(_58_)
  );
  case_nand2 _83_ (
    .A(_58_),
    .B(select[0]),
    .Y(_59_)
  );
  case_nand2 _84_ (
    .A(_59_),
    .B(select[1]),
    .Y(_60_)
  );
  case_nor2 _85_ (
    .A(_60_),
    .B(_57_),
    .Y(_61_)
  );
  case_inv _86_ (
    .A(select[1]),
    .Y(_62_)
  );
  case_nand2 _87_ (
    .A(choices[13]),
    .B(select[0]),
    .Y(_63_)
  );
  case_inv _88_ (
    .A(select[0]),
    .Y(_64_)
  );
  case_nand2 _89_ (
    .A(choices[12]),
    .B(_64_),
    .Y(_65_)
  );
  case_nand2 _90_ (
    .A(_65_),
    .B(_63_),
    .Y(_66_)
  );
  case_nand2 _91_ (
    .A(_66_),
    .B(_62_),
    .Y(_67_)
  );
  case_nand2 _92_ (
    .A(_67_),
    .B(select[2]),
    .Y(_68_)
  );
  case_nor2 _93_ (
    .A(_68_),
    .B(_61_),
    .Y(_69_)
  );
  case_inv _94_ (
    .A(choices[8]),
    .Y(_70_)
  );
  case_nor2 _95_ (
    .A(_70_),
    .B(select[0]),
    .Y(_71_)
  );
  case_nand2 _96_ (
    .A(choices[9]),
    .B(select[0]),
    .Y(_72_)
  );
  case_nand2 _97_ (
    .A(_72_),
    .B(_62_),
    .Y(_73_)
  );
  case_nor2 _98_ (
    .A(_73_),
    .B(_71_),
    .Y(_74_)
  );
  case_inv _99_ (
    .A(choices[10]),
    .Y(_75_)
  );
endmodule
