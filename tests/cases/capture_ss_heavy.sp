* insh_tspc_dff_1 capture with a heavy load and a short CLK high phase
.lib "@LIBRARY@" @SECTION@
.temp @TEMP@
.include "@NETLIST@"
.param vdd=@VDD@

vpwr vpwr 0 {vdd}
xdut d clk 0 0 vpwr vpwr q insh_tspc_dff_1
cload q 0 @LOAD@

* rising edges every 8 ns from 2 ns, high for 0.5 ns
vclk clk 0 pulse(0 {vdd} 1.95n 0.1n 0.1n 0.4n 8n)

* D at the edges 0 1 0 1 1 0, moved 2 ns after each edge
vd d 0 pwl(0 0 3.95n 0 4.05n {vdd} 11.95n {vdd} 12.05n 0 19.95n 0 20.05n {vdd} 35.95n {vdd} 36.05n 0)

.tran 10p 50n 0 10p

* 0.2 ns before the next edge, long after CLK has fallen
.meas tran q1 find v(q) at=9.8n
.meas tran q2 find v(q) at=17.8n
.meas tran q3 find v(q) at=25.8n
.meas tran q4 find v(q) at=33.8n
.meas tran q5 find v(q) at=41.8n
.meas tran q6 find v(q) at=49.8n

.end
