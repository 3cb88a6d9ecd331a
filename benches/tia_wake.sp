Front-end wake-up from power-down and from short power-down pulses

* pd sits at pd_before times vdd until 50 ns, at pd_during times vdd from
* 50.1 ns, and falls to 0 from 50 ns + pd_width, so a pulse is pd_width
* wide at half swing
.param pd_before=0 pd_during=0 pd_width=1n supply_before=1
* the supply is flat unless supply_before is 0, when it ramps up from 50 ns to 60 ns
Vdd vdd 0 pwl(0 {vdd*supply_before} 50n {vdd*supply_before} 60n {vdd})
Vpd pd 0 pwl(0 {vdd*pd_before} 50n {vdd*pd_before} 50.1n {vdd*pd_during}
+ {50n+pd_width} {vdd*pd_during} {50.1n+pd_width} 0)
Iin 0 in 0
Cpd in 0 {cpd}
Cload out 0 {cload}
Xdut in out pd vdd 0 tia

.option noinit

.control
* operating point, powered up and dark
op
let vout_op = v(out)
print vout_op > wake_op.txt

* The step is held under 100 ps. Under 20 ps the figure at ss_cold on the
* extracted netlist moved by 14 ps, and the corner took about three times as long.

* powered down from the start, released at 50 ns
alterparam pd_before=1
reset
tran 100p 300n 0 100p
wrdata wake_off.txt v(out) v(pd)

* powered up from the start, pd raised at 50 ns
alterparam pd_before=0
alterparam pd_during=1
alterparam pd_width=2n
reset
tran 100p 300n 0 100p
wrdata wake_pulse2.txt v(out) v(pd)

alterparam pd_width=5n
reset
tran 100p 300n 0 100p
wrdata wake_pulse5.txt v(out) v(pd)

alterparam pd_width=10n
reset
tran 100p 300n 0 100p
wrdata wake_pulse10.txt v(out) v(pd)

alterparam pd_width=20n
reset
tran 100p 300n 0 100p
wrdata wake_pulse20.txt v(out) v(pd)

* supply ramp with pd low: the one-shot's capacitor lifts its node with the
* supply, so the wake pulse follows the ramp; the supply's distance from its
* final value stands in for pd
alterparam pd_during=0
alterparam supply_before=0
reset
tran 100p 300n 0 100p
let supply_down = v(vdd)[length(v(vdd)) - 1] - v(vdd)
wrdata wake_ramp.txt v(out) supply_down
.endc

.end
