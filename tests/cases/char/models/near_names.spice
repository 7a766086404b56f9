* names that hold a device's name without being it

.subckt insh_test_near A Y VGND VNB
xa Y A VGND VNB insh_fet_n2
xb Y A VGND VNB xinsh_fet_p
xc Y A VGND VNB insh_fet_hv_base
.ends
