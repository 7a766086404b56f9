* pgen_pulse: one insh_pgen_1 writes eight insh_plat_1 over 60 um of wire
*
* Each byte is a generator at one end of a wire of 30 um of met1 and 30 um of met2 (the sky130hd platform's
* resistance and capacitance per um), cut into eight equal segments with a latch at the end of each. One byte
* is clocked with a sharp CLK edge (0.01 ns, 20-80%) and one with the slowest edge that insh_pgen_1 accepts
* (0.2 ns), because the pulse narrows as the clock edge slows.
*
* The latches store 0, then 1 and then 0 again. D moves only while P is low, and every Q is read 4.5 ns after
* its pulse. write_failures counts the latches that miss either level. pulse_ps is the time that P spends
* above half of VDD at the farthest latch, taken from an integral so that it has a value even for a pulse
* that never reaches half of VDD. p_slew_ps is the 20-80% rise of that pulse at the farthest latch.

.subckt byte clk d q1 q2 q3 q4 q5 q6 q7 q8 far vpwr
xgen clk 0 0 vpwr vpwr p0 insh_pgen_1
* 3.75 um of met1 and 3.75 um of met2 in each segment
r1 p0 p1 6.6975
c1 p1 0 1.15728f
r2 p1 p2 6.6975
c2 p2 0 1.15728f
r3 p2 p3 6.6975
c3 p3 0 1.15728f
r4 p3 p4 6.6975
c4 p4 0 1.15728f
r5 p4 p5 6.6975
c5 p5 0 1.15728f
r6 p5 p6 6.6975
c6 p6 0 1.15728f
r7 p6 p7 6.6975
c7 p7 0 1.15728f
r8 p7 far 6.6975
c8 far 0 1.15728f
xl1 d p1 0 0 vpwr vpwr q1 insh_plat_1
xl2 d p2 0 0 vpwr vpwr q2 insh_plat_1
xl3 d p3 0 0 vpwr vpwr q3 insh_plat_1
xl4 d p4 0 0 vpwr vpwr q4 insh_plat_1
xl5 d p5 0 0 vpwr vpwr q5 insh_plat_1
xl6 d p6 0 0 vpwr vpwr q6 insh_plat_1
xl7 d p7 0 0 vpwr vpwr q7 insh_plat_1
xl8 d far 0 0 vpwr vpwr q8 insh_plat_1
.ends byte

.param vdd_bench={vdd}
vpwr vpwr 0 {vdd}

* rising CLK edges at 1, 6 and 11 ns; the 0-100% ramp is the 20-80% slew over 0.6
vsharp clks 0 pwl(0 0 1n 0 1.0167n {vdd} 3.5n {vdd} 3.5167n 0 6n 0 6.0167n {vdd} 8.5n {vdd} 8.5167n 0
+ 11n 0 11.0167n {vdd} 13.5n {vdd} 13.5167n 0)
vslow clkw 0 pwl(0 0 1n 0 1.3333n {vdd} 3.5n {vdd} 3.8333n 0 6n 0 6.3333n {vdd} 8.5n {vdd} 8.8333n 0
+ 11n 0 11.3333n {vdd} 13.5n {vdd} 13.8333n 0)
* D rises at 4.5 ns and falls at 8.5 ns, both while every P is low
vd d 0 pwl(0 0 4.5n 0 4.55n {vdd} 8.5n {vdd} 8.55n 0)

xs clks d qs1 qs2 qs3 qs4 qs5 qs6 qs7 qs8 fars vpwr byte
xw clkw d qw1 qw2 qw3 qw4 qw5 qw6 qw7 qw8 farw vpwr byte

* 1 while P at the farthest latch lies above half of VDD
bhs hs 0 v = v(fars) > vdd_bench / 2 ? 1 : 0
rhs hs 0 1meg
bhw hw 0 v = v(farw) > vdd_bench / 2 ? 1 : 0
rhw hw 0 1meg

.meas tran width_sharp integ v(hs) from=5.9n to=8.4n
.meas tran width_slow integ v(hw) from=5.9n to=8.4n
.meas tran low_sharp when v(fars)='0.2 * vdd_bench' rise=1 td=5.9n
.meas tran high_sharp when v(fars)='0.8 * vdd_bench' rise=1 td=5.9n
.meas tran low_slow when v(farw)='0.2 * vdd_bench' rise=1 td=5.9n
.meas tran high_slow when v(farw)='0.8 * vdd_bench' rise=1 td=5.9n

* 1 at 10.5 ns, written by the pulse at 6 ns; 0 at 15.5 ns, written by the pulse at 11 ns
.meas tran s1a find v(qs1) at=10.5n
.meas tran s2a find v(qs2) at=10.5n
.meas tran s3a find v(qs3) at=10.5n
.meas tran s4a find v(qs4) at=10.5n
.meas tran s5a find v(qs5) at=10.5n
.meas tran s6a find v(qs6) at=10.5n
.meas tran s7a find v(qs7) at=10.5n
.meas tran s8a find v(qs8) at=10.5n
.meas tran w1a find v(qw1) at=10.5n
.meas tran w2a find v(qw2) at=10.5n
.meas tran w3a find v(qw3) at=10.5n
.meas tran w4a find v(qw4) at=10.5n
.meas tran w5a find v(qw5) at=10.5n
.meas tran w6a find v(qw6) at=10.5n
.meas tran w7a find v(qw7) at=10.5n
.meas tran w8a find v(qw8) at=10.5n
.meas tran s1b find v(qs1) at=15.5n
.meas tran s2b find v(qs2) at=15.5n
.meas tran s3b find v(qs3) at=15.5n
.meas tran s4b find v(qs4) at=15.5n
.meas tran s5b find v(qs5) at=15.5n
.meas tran s6b find v(qs6) at=15.5n
.meas tran s7b find v(qs7) at=15.5n
.meas tran s8b find v(qs8) at=15.5n
.meas tran w1b find v(qw1) at=15.5n
.meas tran w2b find v(qw2) at=15.5n
.meas tran w3b find v(qw3) at=15.5n
.meas tran w4b find v(qw4) at=15.5n
.meas tran w5b find v(qw5) at=15.5n
.meas tran w6b find v(qw6) at=15.5n
.meas tran w7b find v(qw7) at=15.5n
.meas tran w8b find v(qw8) at=15.5n

.meas tran misses_sharp param='(s1a < 0.9 * vdd_bench) + (s2a < 0.9 * vdd_bench) + (s3a < 0.9 * vdd_bench)
+ + (s4a < 0.9 * vdd_bench) + (s5a < 0.9 * vdd_bench) + (s6a < 0.9 * vdd_bench) + (s7a < 0.9 * vdd_bench)
+ + (s8a < 0.9 * vdd_bench) + (s1b > 0.1 * vdd_bench) + (s2b > 0.1 * vdd_bench) + (s3b > 0.1 * vdd_bench)
+ + (s4b > 0.1 * vdd_bench) + (s5b > 0.1 * vdd_bench) + (s6b > 0.1 * vdd_bench) + (s7b > 0.1 * vdd_bench)
+ + (s8b > 0.1 * vdd_bench)'
.meas tran misses_slow param='(w1a < 0.9 * vdd_bench) + (w2a < 0.9 * vdd_bench) + (w3a < 0.9 * vdd_bench)
+ + (w4a < 0.9 * vdd_bench) + (w5a < 0.9 * vdd_bench) + (w6a < 0.9 * vdd_bench) + (w7a < 0.9 * vdd_bench)
+ + (w8a < 0.9 * vdd_bench) + (w1b > 0.1 * vdd_bench) + (w2b > 0.1 * vdd_bench) + (w3b > 0.1 * vdd_bench)
+ + (w4b > 0.1 * vdd_bench) + (w5b > 0.1 * vdd_bench) + (w6b > 0.1 * vdd_bench) + (w7b > 0.1 * vdd_bench)
+ + (w8b > 0.1 * vdd_bench)'

* pulse_ps is printed for each byte, and each value is judged
.meas tran write_failures param='misses_sharp + misses_slow'
.meas tran pulse_ps param='width_sharp * 1e12'
.meas tran pulse_ps param='width_slow * 1e12'
.meas tran p_slew_ps param='(high_sharp - low_sharp) * 1e12'
.meas tran p_slew_ps param='(high_slow - low_slow) * 1e12'

.tran 10p 16n 0 10p
.end
