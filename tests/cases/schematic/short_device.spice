.subckt case_inv A VGND VNB VPB VPWR Y
XN1 Y A VGND sky130_fd_pr__nfet_01v8
XP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
.ends case_inv
