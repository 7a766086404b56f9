* made-up devices that call one another: top calls mid, mid calls low and, in upper case, top again

.subckt insh_dev_top d g s b
xmid d g s b insh_dev_mid
.ends insh_dev_top

.subckt insh_dev_mid d g s b
xlow d g s b insh_dev_low
xtop d1 g s b INSH_DEV_TOP
.ends insh_dev_mid

.subckt insh_dev_low d g s b
r1 d s 10k
.ends insh_dev_low

.subckt insh_dev_spare d g s b
r1 d s 20k
.ends insh_dev_spare
