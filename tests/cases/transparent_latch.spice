* latch transparent while CLK is high, with the name and ports of insh_tspc_dff_1, which the capture benches must reject

.subckt insh_tspc_dff_1 D CLK VGND VNB VPB VPWR Q

XP0 CKB CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XN0 CKB CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

XN1 M CLK D VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP1 M CKB D VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15

XP2 MB M VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XN2 MB M VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP3 F MB VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XN3 F MB VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN4 M CKB F VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP4 M CLK F VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15

XP5 Q MB VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XN5 Q MB VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15

.ends insh_tspc_dff_1
