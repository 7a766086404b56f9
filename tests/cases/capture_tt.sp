* insh_tspc_dff_1 capture, D also moving while CLK is high
.lib "@LIBRARY@" @SECTION@
.temp @TEMP@
.include "@NETLIST@"
.param vdd=@VDD@

vpwr vpwr 0 {vdd}
xdut d clk 0 0 vpwr vpwr q insh_tspc_dff_1
cload q 0 @LOAD@

* rising edges at 2, 6, 10, 14, 18 and 22 ns, high for 2 ns
vclk clk 0 pulse(0 {vdd} 1.95n 0.1n 0.1n 1.9n 4n)

* D at the edges 1 1 0 0 1 0, inverted 0.4 ns after each edge
vd d 0 pwl(0 {vdd} 2.35n {vdd} 2.45n 0 4.45n 0 4.55n {vdd} 6.35n {vdd} 6.45n 0 10.35n 0 10.45n {vdd}
+ 12.45n {vdd} 12.55n 0 14.35n 0 14.45n {vdd} 18.35n {vdd} 18.45n 0 22.35n 0 22.45n {vdd})

.tran 10p 26n 0 10p

* 1 ns after each edge, and 0.2 ns before the next
.meas tran qa1 find v(q) at=3n
.meas tran qb1 find v(q) at=5.8n
.meas tran qa2 find v(q) at=7n
.meas tran qb2 find v(q) at=9.8n
.meas tran qa3 find v(q) at=11n
.meas tran qb3 find v(q) at=13.8n
.meas tran qa4 find v(q) at=15n
.meas tran qb4 find v(q) at=17.8n
.meas tran qa5 find v(q) at=19n
.meas tran qb5 find v(q) at=21.8n
.meas tran qa6 find v(q) at=23n
.meas tran qb6 find v(q) at=25.8n

.end
