NMOS mirror ratio at the follower sink's output voltage

Vdd vdd 0 {vdd}
Iref vdd ref 100u
Vout out 0 0.5
X1 ref out 0 mirror_n_w2000_l500_u2_r4

.control
op
let iout_ua = -1e6 * i(Vout)
let ratio_err_pct = 100 * (iout_ua / (4 * 100) - 1)
print iout_ua
print ratio_err_pct
.endc
.end
