* a switch on the made-up high-voltage device, which is built on the low-voltage one

.subckt insh_test_switch A Y VGND VNB
xhv Y A VGND VNB insh_fet_hv
.ends
