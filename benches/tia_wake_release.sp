Front-end wake-up from a settled power-down, one release of pd

* The transient starts from the operating point with pd high, so the block
* is settled powered down, and pd falls in 0.1 ns at 5 ns. The run ends
* 65 ns later and settles at the powered-up operating point, which holds a
* wake-up of twice the 20 ns limit. This is the wake bench's run from
* power-down, cut short, for the mismatch samples.
Vdd vdd 0 {vdd}
* pd is low at the operating point and high from the start of the transient
.param pd_start=0
Vpd pd 0 pwl(0 {vdd*pd_start} 5n {vdd*pd_start} 5.1n 0)
Iin 0 in 0
Cpd in 0 {cpd}
Cload out 0 {cload}
Xdut in out pd vdd 0 tia

* KLU as in the wake bench
.option noinit klu

.control
* operating point, powered up and dark
op
let vout_op = v(out)
print vout_op > wake_op.txt

alterparam pd_start=1
reset
tran 100p 70n 0 100p
wrdata wake_release.txt v(out) v(pd)
.endc

.end
