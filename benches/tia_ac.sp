Front-end transimpedance, bandwidth and group delay

Vdd vdd 0 {vdd}
Vpd pd 0 0
Iin 0 in dc 0 ac 1
Cpd in 0 {cpd}
Cload out 0 {cload}
Xdut in out pd vdd 0 tia

.control
ac dec 200 10meg 1t

* 1 A in, so v(out) is the transimpedance in ohm
meas ac zt_dbohm find vdb(out) at=100meg

* first crossing 3 dB under the 100 MHz value, upward from there
let level = zt_dbohm - 3
meas ac bw_hz when vdb(out)=level from=100meg fall=1
let bw_ghz = bw_hz / 1e9

* group delay from the continuous phase
let delay = -deriv(cph(v(out))) / (2 * pi)
meas ac delay_low find delay at=100meg
meas ac delay_high find delay at=bw_hz
meas ac delay_max max delay from=100meg to=bw_hz
meas ac delay_min min delay from=100meg to=bw_hz

* max and min take the samples inside the window only, so add its ends
define larger(one, two) (one + two + abs(one - two)) / 2
define smaller(one, two) (one + two - abs(one - two)) / 2
let delay_top = larger(delay_max, larger(delay_low, delay_high))
let delay_bottom = smaller(delay_min, smaller(delay_low, delay_high))
let gd_ripple_ps = 1e12 * (delay_top - delay_bottom)

print zt_dbohm
print bw_ghz
print gd_ripple_ps
.endc

.end
