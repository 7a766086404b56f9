* insh_plat_1 case: every pfet of high threshold

.subckt insh_plat_1 D P VGND VNB VPB VPWR Q
XP1 PB P VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XN1 PB P VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP2 S D VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XN2 S D VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP7 Q S VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XN7 Q S VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends insh_plat_1
