* the small front-end with an inductor, which the reader does not take
.subckt tia in out pd vdd vss n1 g2 nb
X1 n1 in vss__m1a vss__m1a sg13_lv_nmos w=4u l=0.13u
X2 vss__m1b in n1 vss__m1b sg13_lv_nmos w=4u l=0.13u
X3 n1 g2 vdd__m2 vdd__m2 sg13_lv_pmos w=4.5u l=0.13u
X4 n2 n1 s3__m3 vss__sub sg13_lv_nmos w=4u l=0.13u
X5 vdd__m4 n2 out vss__sub sg13_lv_nmos w=4u l=0.13u
X6 out nb vss__sink vss__sink sg13_lv_nmos w=1.5u l=0.5u
X7 vdd__rl n2 vss__sub rppd w=2u l=2.1u
X8 s3__rs vss__rs vss__sub rppd w=2u l=0.55u
X9 s3 vss__cs cap_cmim w=20u
+ l=20u
X10 vss__m1a vss__m1a vss__m1a vss__m1a sg13_lv_nmos w=1u l=0.13u
Rw1 vss vss__m1a 10
Rw2 vss vss__m1b 10
Rw3 vss vss__sink 3
Rw4 vss__sink vss__rs 1
Rw5 vss__rs vss__cs 0.5
Rw6 vss__sink vss__sub 2meg
Rw7 vss__sub vss 2e6
Rw10 vdd vdd__m2 5
Rw11 vdd vdd__x 2
Rw12 vdd__x vdd__rl 4
Rw13 vdd__x vdd__m4 6
Rw20 s3__m3 s3__a 1
Rw21 s3__m3 s3__b 2
Rw22 s3__a s3__rs 3
Rw23 s3__b s3__rs 4
Rw24 s3__a s3__b 5
Rw25 s3__rs s3 0.5
Cw1 n1 vss 1f
Cw2 out vss 2f
L1 out vss 1n
.ends tia
