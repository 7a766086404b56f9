* made-up models that every section loads whole
.subckt insh_res a b
r1 a b 1k
.ends insh_res
