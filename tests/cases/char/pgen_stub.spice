* resistors and one device of the made-up models in place of a pulse generator, for decks that are written but
* never run

.subckt insh_test_pgen CLK VGND VNB VPB VPWR P
r1 CLK VGND 1meg
r2 VPWR P 1meg
xn P VGND VGND VNB insh_fet_n
.ends
