* reset_q1_clk0.sp  rhbd_dffdicer_x1 reset with Q = 1 stored and CLK low
* D stands at 1 throughout. CLK stays low from 6 to 15 ns.
* RESET_B is low from 7 to 11 ns, and the edge at 15 ns must write D = 1.

xdut    d clk reset_b q vdd vss rhbd_dffdicer_x1
xdriver a d vdd vss rhbd_inv_x1
vvdd    vdd 0 {vdd}
vvss    vss 0 0
cload   q   0 20f

* stimulus, the driver's input a is the inverse of D
va     a       0 0
vclk   clk     0 pwl(0 0 1n 0 1.1n {vdd} 3n {vdd} 3.1n 0 5n 0 5.1n {vdd} 6n {vdd} 6.1n 0 15n 0 15.1n {vdd})
vreset reset_b 0 pwl(0 {vdd} 7n {vdd} 7.1n 0 11n 0 11.1n {vdd})

.control
tran 5p 16.5n 0 5p
meas tran q_stored   find v(q) at=6.9n
meas tran v_mn1      find v(xdut.mn1) at=10.9n
meas tran v_mn2      find v(xdut.mn2) at=10.9n
meas tran v_mn3      find v(xdut.mn3) at=10.9n
meas tran v_mn4      find v(xdut.mn4) at=10.9n
meas tran v_sn1      find v(xdut.sn1) at=10.9n
meas tran v_sn2      find v(xdut.sn2) at=10.9n
meas tran v_sn3      find v(xdut.sn3) at=10.9n
meas tran v_sn4      find v(xdut.sn4) at=10.9n
meas tran q_reset    find v(q) at=10.9n
meas tran q_released find v(q) at=14.9n
meas tran q_written  find v(q) at=16.1n
print q_stored
print v_mn1
print v_mn2
print v_mn3
print v_mn4
print v_sn1
print v_sn2
print v_sn3
print v_sn4
print q_reset
print q_released
print q_written
quit
.endc
.end
