* a pole whose node carries a device capacitor inside a subcircuit and one wiring capacitor
.subckt device a b
C1 a b 100f
.ends device
.subckt pole out vss
R1 out vss 1k
Xd out vss device
Cw1 out VSS 100f
.ends pole
