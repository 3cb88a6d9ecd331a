Front-end wake-up after the supply ramps up with pd low

* The supply is flat at vdd unless supply_before is 0, when it ramps up
* from 0 V at 50 ns to vdd at 60 ns. The one-shot's capacitor lifts its node
* with the supply, so the wake pulse follows the ramp, and the supply's
* distance from its final value stands in for pd.
.param supply_before=1
Vdd vdd 0 pwl(0 {vdd*supply_before} 50n {vdd*supply_before} 60n {vdd})
Vpd pd 0 0
Iin 0 in 0
Cpd in 0 {cpd}
Cload out 0 {cload}
Xdut in out pd vdd 0 tia

* KLU in place of ngspice's default Sparse 1.3, which spent two thirds of
* each transient factoring the extracted netlist's matrix. The figures agree
* and the bench runs about four times as fast. ngspice has no noise analysis
* with KLU, so the option is set by the transient decks alone.
.option noinit klu

.control
* operating point, powered up and dark
op
let vout_op = v(out)
print vout_op > wake_op.txt

* the step as in the wake bench
alterparam supply_before=0
reset
tran 100p 300n 0 100p
let supply_down = v(vdd)[length(v(vdd)) - 1] - v(vdd)
wrdata wake_ramp.txt v(out) supply_down
.endc

.end
