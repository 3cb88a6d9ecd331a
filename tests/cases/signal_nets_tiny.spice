* a front-end with signal wiring of known resistance and capacitance
.subckt tia in out pd vdd vss
X1 n1__m1a in__m1a vss__m1 vss sg13_lv_nmos w=4u l=0.13u
X2 vss__m1 in__m1b n1__m1b vss sg13_lv_nmos w=4u l=0.13u
X3 n1__m2a g2__m2a vdd__m2 vdd sg13_lv_pmos w=4.5u l=0.13u
X4 vdd__m2 g2__m2b n1__m2b vdd sg13_lv_pmos w=4.5u l=0.13u
X5 n2__m3 n1__m3 s3__m3 vss sg13_lv_nmos w=4u l=0.13u
X6 vdd__m4 n2__m4 out__m4 vss sg13_lv_nmos w=4u l=0.13u
X7 out__sink nb vss__sink vss sg13_lv_nmos w=1.5u l=0.5u
X8 vdd__rl n2__rl vss rppd w=2u l=2.1u
X9 s3__rs vss__rs vss rppd w=2u l=4.65u
X10 s3__cs vss__cs cap_cmim w=14.14u l=14.14u
X11 in__rf n1__rf vss rppd w=1u l=1.1u
X12 in__cca g2__cca cap_cmim w=9.1u l=9.1u
X13 in__ccb g2__ccb cap_cmim w=9.1u l=9.1u
X14 g2__rb pb vss rppd w=0.5u l=11u
* in: the pin to M1's gates 1 + 2 || 2, the gates to Rf 3, the gates to Cc 2 || 2 + 1.5
Rw1 in in__a 1
Rw2 in__a in__m1a 2
Rw3 in__a in__m1b 2
Rw4 in__m1a in__rf 3
Rw5 in__a in__cca 1.5
Rw6 in__cca in__ccb 1
* n1: four drains at 0.4 each to one node, then a bridge of 1, 2, 3, 4 and 5 to M3's gate
Rw10 n1__m1a n1__d 0.4
Rw11 n1__m1b n1__d 0.4
Rw12 n1__m2a n1__d 0.4
Rw13 n1__m2b n1__d 0.4
Rw14 n1__d n1__c 1
Rw15 n1__d n1__e 2
Rw16 n1__c n1__m3 3
Rw17 n1__e n1__m3 4
Rw18 n1__c n1__e 5
Rw19 n1__d n1__rf 1.5
* g2: Cc's plates 2 || 2 to one node, then 3 || 3 to M2's gates; Rb's end hangs off it
Rw30 g2__cca g2__x 2
Rw31 g2__ccb g2__x 2
Rw32 g2__x g2__m2a 3
Rw33 g2__x g2__m2b 3
Rw34 g2__x g2__rb 7
* n2, out and s3
Rw40 n2__m3 n2__y 1
Rw41 n2__y n2__m4 2
Rw42 n2__y n2__rl 0.5
Rw50 out__m4 out 3.5
Rw51 out__m4 out__sink 1
Rw60 s3__m3 s3__rs 1
Rw61 s3__rs s3__cs 1
* wiring capacitance; Cw12 lies inside n1 and holds no charge
Cw1 in__a vss 2f
Cw2 in__cca g2__x 1f
Cw3 g2__x vss 4f
Cw4 g2__x vdd 0.5f
Cw5 n1__d vss 3f
Cw6 n1__d n2__y 0.25f
Cw7 n2__y s3__m3 2f
Cw8 n2__y vss 1f
Cw9 out vss 6f
Cw10 out nb 1.5f
Cw11 s3__rs vss 3f
Cw12 n1__m1a n1__d 9f
.ends tia
