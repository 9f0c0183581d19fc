* Two-input NAND with continuation lines and mixed size suffixes
.subckt sky130_fd_sc_hd__case_continued A B VGND VNB
+ VPB VPWR Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X1 VPWR B Y VPB sky130_fd_pr__pfet_01v8_hvt
+ w=1.0 l=0.15
* the NMOS stack
X2 VGND B n1 VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X3 n1 A Y VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
