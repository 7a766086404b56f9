* insh_plat_1 static latch written by a positive pulse on P

.subckt insh_plat_1 D P VGND VNB VPB VPWR Q

* inverse of P
XP1 PB P VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XN1 PB P VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

* input clocked inverter, S = !D while P is high
* the pull-up is widened because the hvt pair in series sets the least pulse that writes
XP2 SP D VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XP3 S PB SP VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XN3 S P SN VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN2 SN D VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

* feedback clocked inverter, holds S while P is low
XP5 FP SB VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XP4 S P FP VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XN4 S PB FN VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN5 FN SB VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

* storage inverter; the feedback never comes from Q, whose slew follows its load
XP6 SB S VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XN6 SB S VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

* output
XP7 Q S VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XN7 Q S VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15

.ends insh_plat_1
