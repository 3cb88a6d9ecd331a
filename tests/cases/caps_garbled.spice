* a capacitor whose value was cut off
.subckt cut a vss
C1 a vss 2f
C2 a vss
.ends cut
