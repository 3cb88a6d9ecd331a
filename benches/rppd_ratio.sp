rppd arrays against the kit resistor of the same drawn size

* The kit reference is what LVS reduces each array to. Four 1 um by 2.8 um
* units in parallel stay four kit devices in parallel. Four 0.5 um by 2 um
* units in series become one kit device 8 um long, with one pair of heads
* where the array has four.

Vt t 0 0
Vrf t rf 0
Vrf_kit t rf_kit 0
Vload t load 0
Vload_kit t load_kit 0

Xrf rf 0 0 rppd_parallel_w1000_l2800_n4
XRrf0 rf_kit 0 0 rppd w=1u l=2.8u m=1 b=0
XRrf1 rf_kit 0 0 rppd w=1u l=2.8u m=1 b=0
XRrf2 rf_kit 0 0 rppd w=1u l=2.8u m=1 b=0
XRrf3 rf_kit 0 0 rppd w=1u l=2.8u m=1 b=0

Xload load 0 0 rppd_series_w500_l2000_n4
XRload load_kit 0 0 rppd w=0.5u l=8u m=1 b=0

* up to 100 mV across every resistor, well inside the model's linear range
.dc Vt 0 0.1 1m

* Each resistance is read where its current crosses a level that it reaches
* at about 20 mV when nominal. An open array never reaches it, so the
* measure fails and voids the run. Rf's 100 uA is in reach below 1 kohm,
* the load's 5 uA below 20 kohm.
.meas dc rf_r_ohm find par('v(t)/i(Vrf)') when i(Vrf)=100u
.meas dc rf_r_kit_ohm find par('v(t)/i(Vrf_kit)') when i(Vrf_kit)=100u
.meas dc rf_ratio_pct param='100*rf_r_ohm/rf_r_kit_ohm'
.meas dc load_r_ohm find par('v(t)/i(Vload)') when i(Vload)=5u
.meas dc load_r_kit_ohm find par('v(t)/i(Vload_kit)') when i(Vload_kit)=5u
.meas dc load_ratio_pct param='100*load_r_ohm/load_r_kit_ohm'

.end
