* inverter on the made-up FET models

.subckt insh_test_inv VPWR A VGND VNB Y VPB
xn Y A VGND VNB insh_fet_n
xp Y A VPWR VPB insh_fet_p
.ends
