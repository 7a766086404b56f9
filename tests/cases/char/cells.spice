* two small cells for the port-order tests

.subckt insh_test_inv_2 A Y VGND VNB VPB VPWR
x1 A Y VGND VNB VPB VPWR insh_test_inv
.ends

.SUBCKT insh_test_inv VPWR A VGND VNB Y VPB
m1 Y A VGND VNB nfet w=0.65 l=0.15
m2 Y A VPWR VPB pfet w=1 l=0.15
.ENDS
