* StrongARM comparator: decisions on a 1 mV input of either sign

.param vdd=1.8
vdd vdd 0 {vdd}
vhalf half 0 {vdd/2}
vclk clks 0 pulse 0 {vdd} 50n 0.5n 0.5n 49.5n 100n
rclk clks clk 50

* INPUT
* +1 mV, -1 mV, -1 mV and +1 mV on four strobes, through the replica's output resistance.
vcm cm 0 {0.306*vdd}
vdiff inps cm pwl 0 1m 120n 1m 130n -1m 320n -1m 330n 1m
rinp inps inp 1k
rinn cm inn 1k
cinp inp 0 20f
cinn inn 0 20f

xdut vdd 0 clk inp inn q qb potis_comp
cq q 0 5f
cqb qb 0 5f

.control
set num_threads=1
save v(q) v(qb) v(clk) i(vdd) v(half) v(xdut.outa) v(xdut.outb)
tran 0.5n 450n
meas tran q_first find v(q) at=95n
meas tran q_second find v(q) at=195n
meas tran q_third find v(q) at=295n
meas tran q_fourth find v(q) at=395n
meas tran t_clk when v(clk)=v(half) rise=1
meas tran t_q when v(xdut.outb)=v(half) rise=1
let comp_delay_ns = (t_q - t_clk) * 1e9
print comp_delay_ns
let isupply = -i(vdd)
meas tran comp_iavg avg isupply from=0 to=200n
.endc
.end
