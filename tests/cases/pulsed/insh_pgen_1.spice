* insh_pgen_1 case: two delay stages, an inverter, a nand and an output stage of two fingers

.subckt insh_pgen_1 CLK VGND VNB VPB VPWR P

* delay stages
XP1 M1 CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XN1 M1 CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP2 CLKD1 M1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XN2 CLKD1 M1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP3 M2 CLKD1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XN3 M2 CLKD1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP4 CLKD2 M2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XN4 CLKD2 M2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

* inverse of the delayed clock
XP5 CLKDB CLKD2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XN5 CLKDB CLKD2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

* nand of CLK and CLKDB
XP6 PN CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XP7 PN CLKDB VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XN6 PN CLK SN VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN7 SN CLKDB VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15

* output
XP8A P PN VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XP8B P PN VPWR VPB sky130_fd_pr__pfet_01v8_hvt
+ w=1.0 l=0.15
XN8A P PN VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN8B P PN VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15

.ends insh_pgen_1
