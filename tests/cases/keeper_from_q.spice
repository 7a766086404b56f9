* insh_tspc_dff_1 core with an always-on keeper fed from Q, which loses data under a heavy load and which the slow capture bench must reject

.subckt insh_tspc_dff_1 D CLK VGND VNB VPB VPWR Q

* stage 1, X = !D while CLK is low
XP1 SP1 D VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XP2 X CLK SP1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XN1 X D VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

* stage 2, Y precharged while CLK is low
XP3 Y CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XN2 Y X SN2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN3 SN2 CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

* stage 3
XP4 QN Y VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XN5 QN Y SN3 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN4 SN3 CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

* output
XP9 Q QN VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XN9 Q QN VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15

* keeper from Q, always on
XKP QN Q VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1.0
XKN QN Q VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=1.0

.ends insh_tspc_dff_1
