* resistors in place of a flip-flop, for jobs that fail before their first run

.subckt insh_test_dff D CLK VGND VNB VPB VPWR Q
r1 D VGND 1meg
r2 CLK VGND 1meg
r3 VPWR Q 1meg
r4 Q VGND 1meg
.ends
