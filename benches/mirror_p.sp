PMOS mirror ratio at the bias diode's voltage

Vdd vdd 0 {vdd}
Iref ref 0 50u
Vout out 0 0.7
X1 ref out vdd 0 mirror_p_w2000_l500_u2_r2

.control
op
let iout_ua = 1e6 * i(Vout)
let ratio_err_pct = 100 * (iout_ua / (2 * 50) - 1)
print iout_ua
print ratio_err_pct
.endc
.end
