* a device named in upper case, which ngspice reads as the same name

.SUBCKT INSH_TEST_PULLDOWN A Y VGND VNB
XN Y A VGND VNB INSH_FET_N
.ENDS
