Front-end supply power, output level and power-down current

Vdd vdd 0 {vdd}
Vpd pd 0 0
Iin 0 in 0
Cpd in 0 {cpd}
Cload out 0 {cload}
Xdut in out pd vdd 0 tia

.control
* powered up and dark
op
let power_mw = -1e3 * v(vdd) * i(Vdd)
let vout_mv = 1e3 * v(out)
let supply = v(vdd)
print power_mw
print vout_mv

* powered down
alter Vpd dc = supply
op
let ipd_ua = -1e6 * i(Vdd)
print ipd_ua
.endc

.end
