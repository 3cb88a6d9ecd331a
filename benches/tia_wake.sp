Front-end wake-up from power-down and from short power-down pulses

* pd sits at pd_before times vdd until pd_rise, at pd_during times vdd from
* pd_rise + 0.1 ns, and falls to 0 from pd_rise + pd_width, so a pulse is
* pd_width wide at half swing
.param pd_before=0 pd_during=0 pd_rise=50n pd_width=1n
Vdd vdd 0 {vdd}
Vpd pd 0 pwl(0 {vdd*pd_before} {pd_rise} {vdd*pd_before} {pd_rise+0.1n} {vdd*pd_during}
+ {pd_rise+pd_width} {vdd*pd_during} {pd_rise+0.1n+pd_width} 0)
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

* The step is held under 100 ps. Under 20 ps the figure at ss_cold on the
* extracted netlist moved by 14 ps, and the corner took about three times as long.

* powered down from the start, released at 50 ns, settled at 300 ns
alterparam pd_before=1
reset
tran 100p 300n 0 100p
wrdata wake_off.txt v(out) v(pd)

* Powered up from the start, pd raised at 2 ns. A run starts from its own
* operating point, so the output is flat until pd rises. Each run ends 60 ns
* after pd falls and settles at vout_op, which the run from power-down
* checks at 300 ns.
alterparam pd_before=0
alterparam pd_during=1
alterparam pd_rise=2n
alterparam pd_width=2n
reset
tran 100p 64n 0 100p
wrdata wake_pulse2.txt v(out) v(pd)

alterparam pd_width=5n
reset
tran 100p 67n 0 100p
wrdata wake_pulse5.txt v(out) v(pd)

alterparam pd_width=10n
reset
tran 100p 72n 0 100p
wrdata wake_pulse10.txt v(out) v(pd)

alterparam pd_width=20n
reset
tran 100p 82n 0 100p
wrdata wake_pulse20.txt v(out) v(pd)
.endc

.end
