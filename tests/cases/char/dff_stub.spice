* resistors and one device of the made-up models in place of a flip-flop, for jobs that fail before their first run

.subckt insh_test_dff D CLK VGND VNB VPB VPWR Q
r1 D VGND 1meg
r2 CLK VGND 1meg
r3 VPWR Q 1meg
xn Q VGND VGND VNB insh_fet_n
.ends
