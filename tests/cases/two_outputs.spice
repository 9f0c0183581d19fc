* NAND stack whose inner node also gates a second stage
.subckt sky130_fd_sc_hd__case_outputs A B VGND VNB VPB VPWR Y Z
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X1 VPWR B Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X2 VGND B n1 VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X3 n1 A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X4 VGND n1 Z VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X5 VPWR n1 Z VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends
