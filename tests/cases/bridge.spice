* Pull-down network with a bridge device that does not reduce
.subckt sky130_fd_sc_hd__case_bridge A B C VGND VNB VPB VPWR Y
X0 Y A n1 VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 Y B n2 VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X2 n1 C n2 VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X3 n1 B VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X4 n2 A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X5 Y A p1 VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X6 p1 B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X7 Y C VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends
