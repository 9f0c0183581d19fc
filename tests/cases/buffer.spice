* Buffer of two inverters, the output stage listed first
.subckt sky130_fd_sc_hd__case_buffer A VGND VNB VPB VPWR X
X0 VGND mid X VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 VPWR mid X VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X2 VGND A mid VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X3 VPWR A mid VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends
