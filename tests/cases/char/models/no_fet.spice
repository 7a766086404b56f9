* a cell without a device of the FET file

.subckt insh_test_divider A Y VGND
r1 A Y 1k
r2 Y VGND 1k
.ends
