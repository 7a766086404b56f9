* made-up FET models: resistors in place of transistors, and one device built on another

.subckt insh_fet_n d g s b
+ w=1 l=0.15
r1 d s 10k
.ends insh_fet_n

.SUBCKT insh_fet_p d g s b
r1 d s 20k
.ENDS

.subckt insh_fet_hv d g s b
rdrift d d1 5k
xlow d1 g s b insh_fet_n
.ends insh_fet_hv
