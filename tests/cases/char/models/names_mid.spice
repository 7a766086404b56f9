* a cell on the middle one of the made-up devices that call one another

.subckt insh_test_mid A Y VGND VNB
xm Y A VGND VNB Insh_Dev_Mid
.ends
