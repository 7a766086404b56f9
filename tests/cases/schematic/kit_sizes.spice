* sizes written as the kit's netlists write them

.subckt case_buf A VGND VNB VPB VPWR X
X0 VGND A N1 VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X1 VPWR A N1 VPB sky130_fd_pr__pfet_01v8_hvt w=640000u l=150000u
X2 X N1 VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X3 X N1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u
+ l=150000u
.ends

.subckt case_inv A VGND VNB VPB VPWR Y
X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=420000u l=180000u
X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1.26e+06u l=180000u
.ends
