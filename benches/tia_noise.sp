Front-end input-referred noise current up to its bandwidth

Vdd vdd 0 {vdd}
Vpd pd 0 0
Iin 0 in dc 0 ac 1
Cpd in 0 {cpd}
Cload out 0 {cload}
Xdut in out pd vdd 0 tia

.control
ac dec 200 10meg 1t

* bandwidth as in the ac bench
meas ac zt_dbohm find vdb(out) at=100meg
let level = zt_dbohm - 3
meas ac bw_hz when vdb(out)=level from=100meg fall=1

* The sweep's last point lies up to one step below the bandwidth, which
* at 1000 points a decade is 0.23 %.
noise v(out) Iin dec 1000 1meg $&bw_hz

* The kit's PMOS model gives a fully-on device with no drain voltage a
* negative thermal noise at some corners, and ngspice's per-source total
* then reads nan. The input-referred spectrum is integrated instead.
setplot noise1
let power = integ(inoise_spectrum * inoise_spectrum)
let irn_ua = 1e6 * sqrt(power[length(power) - 1])
print irn_ua
.endc

.end
