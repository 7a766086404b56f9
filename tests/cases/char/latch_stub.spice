* resistors and one device of the made-up models in place of a latch, for decks that are written but never run

.subckt insh_test_latch D P VGND VNB VPB VPWR Q
r1 D VGND 1meg
r2 P VGND 1meg
r3 VPWR Q 1meg
xn Q VGND VGND VNB insh_fet_n
.ends
