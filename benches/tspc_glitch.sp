* tspc_glitch: excursion of Q from the level that insh_tspc_dff_1 holds, at each rising and falling
* edge of CLK, over the CLK transitions of its Liberty index (0.01 to 1.5 ns, 20-80%), with 1 fF on Q
* (finding S4). One flip-flop for each transition and stored level: D is held at the level, the first
* rising edge stores it, and the next two clock cycles are measured. The figure is the largest excursion
* over all of them, as a share of VDD: max(Q) where 0 is held, VDD - min(Q) where 1 is held.
* The ramps are 0-100% times of slew / 0.6, as in the characteriser.

vpwr vpwr 0 {vdd}
vd1 d1 0 {vdd}
vd0 d0 0 0

* CLK transition 0.01 ns: ramp 0.0167 ns, period 10.0333 ns
vclk1 clk1 0 pulse(0 {vdd} 1n 0.0167n 0.0167n 5.0n 10.0333n)
x0s1 d0 clk1 0 0 vpwr vpwr q0s1 insh_tspc_dff_1
c0s1 q0s1 0 1f
x1s1 d1 clk1 0 0 vpwr vpwr q1s1 insh_tspc_dff_1
c1s1 q1s1 0 1f
* CLK transition 0.1 ns: ramp 0.1667 ns, period 10.3333 ns
vclk2 clk2 0 pulse(0 {vdd} 1n 0.1667n 0.1667n 5.0n 10.3333n)
x0s2 d0 clk2 0 0 vpwr vpwr q0s2 insh_tspc_dff_1
c0s2 q0s2 0 1f
x1s2 d1 clk2 0 0 vpwr vpwr q1s2 insh_tspc_dff_1
c1s2 q1s2 0 1f
* CLK transition 0.5 ns: ramp 0.8333 ns, period 11.6667 ns
vclk3 clk3 0 pulse(0 {vdd} 1n 0.8333n 0.8333n 5.0n 11.6667n)
x0s3 d0 clk3 0 0 vpwr vpwr q0s3 insh_tspc_dff_1
c0s3 q0s3 0 1f
x1s3 d1 clk3 0 0 vpwr vpwr q1s3 insh_tspc_dff_1
c1s3 q1s3 0 1f
* CLK transition 1.5 ns: ramp 2.5000 ns, period 15.0000 ns
vclk4 clk4 0 pulse(0 {vdd} 1n 2.5000n 2.5000n 5.0n 15.0000n)
x0s4 d0 clk4 0 0 vpwr vpwr q0s4 insh_tspc_dff_1
c0s4 q0s4 0 1f
x1s4 d1 clk4 0 0 vpwr vpwr q1s4 insh_tspc_dff_1
c1s4 q1s4 0 1f

.meas tran q0max1 max v(q0s1) from=11.0333n to=31.1000n
.meas tran q1min1 min v(q1s1) from=11.0333n to=31.1000n
.meas tran q0max2 max v(q0s2) from=11.3333n to=32.0000n
.meas tran q1min2 min v(q1s2) from=11.3333n to=32.0000n
.meas tran q0max3 max v(q0s3) from=12.6667n to=36.0000n
.meas tran q1min3 min v(q1s3) from=12.6667n to=36.0000n
.meas tran q0max4 max v(q0s4) from=16.0000n to=46.0000n
.meas tran q1min4 min v(q1s4) from=16.0000n to=46.0000n
.meas tran excursion param='max(max(max(max(max(max(max(q0max1, (vdd_bench-q1min1)), q0max2), (vdd_bench-q1min2)), q0max3), (vdd_bench-q1min3)), q0max4), (vdd_bench-q1min4))/vdd_bench'

.param vdd_bench={vdd}
.tran 10p 47.0000n 0 10p
.end
