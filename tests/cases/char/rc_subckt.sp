* rc charge through a load that a model directive reads from rc_load.spice
v1 a 0 pwl(0 0 1p 1)
x1 a b insh_rc_load
*@subckt insh_rc_load tests/cases/char/rc_load.spice
.end
