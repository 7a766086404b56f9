* insh_pgen_1 pulse generator: P pulses high after each rising edge of CLK

.subckt insh_pgen_1 CLK VGND VNB VPB VPWR P

* delay stage 1, the insh_cdly_1 circuit
XP1 M1 CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XN1 M1 CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP2 CLKD1 M1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XN2 CLKD1 M1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

* delay stage 2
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
XN6A PN CLK SN VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN6B PN CLK SN VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN7A SN CLKDB VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN7B SN CLKDB VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15

* output, five pull-up fingers and four pull-down
XP8A P PN VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XP8B P PN VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XP8C P PN VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XP8D P PN VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XP8E P PN VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XN8A P PN VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN8B P PN VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN8C P PN VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN8D P PN VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15

.ends insh_pgen_1
