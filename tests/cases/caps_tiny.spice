* three nets with each kind of capacitor line
.subckt tiny a b vss
X1 a b vss vss sg13_lv_nmos w=1u l=0.13u
R1 a b 1k
M1 a b vss vss nmos w=1u l=0.13u
C1 a vss 2f
c2 B A 0.5F ; reversed and upper case
* a comment between a statement and its continuation
C3 b
+ vss 120a
C4 a b 1.5e-15
C5 b vss 0.001p
C6 vss vss 3f
.ends tiny
