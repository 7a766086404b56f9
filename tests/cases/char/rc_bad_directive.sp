* rc charge with a model directive that names no file
v1 a 0 pwl(0 0 1p 1)
x1 a b insh_rc_load
*@subckt insh_rc_load
.end
