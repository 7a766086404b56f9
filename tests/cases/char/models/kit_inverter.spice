* inverter on the kit's devices

.subckt insh_test_inv VPWR A VGND VNB Y VPB
xn Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
xp Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends
