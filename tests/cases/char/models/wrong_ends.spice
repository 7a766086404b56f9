* an .ends that names another subcircuit than the open one

.subckt insh_fet_n d g s b
r1 d s 10k
.ends insh_fet_p
