invpair trip points

.param vdd=1.2
Vdd vdd 0 {vdd}
* gates tied, one input for both
Vin in 0 0
X1 in in in in ya yb vdd 0 invpair_a8_b8_n5000_p5000_split

.dc Vin 0 {vdd} 0.5m

* A missing crossing fails the measure and voids the run, so it never reads zero.
.meas dc trip_a_v find v(in) when v(ya)=v(in)
.meas dc trip_b_v find v(in) when v(yb)=v(in)
.meas dc trip_a_mv param='1000*trip_a_v'
.meas dc trip_b_mv param='1000*trip_b_v'
.meas dc trip_diff_mv param='1000*(trip_a_v-trip_b_v)'

.end
