.subckt tia in out vss
X0 out.t0 in.t0 vss.t0 vss.t1 sg13_lv_nmos w=1u l=0.13u
R0 in in.t0 1k0
.ends
