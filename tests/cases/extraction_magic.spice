* small front-end, capacitance only, as Magic writes it
.subckt tia in out vss
X0 out in vss vss sg13_lv_nmos w=1u l=0.13u pre_layout=0
X1 out in vss rppd l=1.1u w=1u
C0 in vss 2f
C1 out vss 1.5f
C2 in out 0.5f
Rfloat0 spare 0 1e15
.ends tia
