* the resistor and capacitor of rc_charge.sp as a subcircuit, beside one that no deck names

.subckt insh_rc_other a b
r1 a b 2k
.ends insh_rc_other

.subckt insh_rc_load a b
r1 a b 1k
c1 b 0 1p
.ends insh_rc_load
