* the coupling capacitor's extracted netlist with no capacitance to the substrate
.subckt cmim_w9100_l9100_2x2 top bot vss
X0 top bot cap_cmim l=9.1u w=9.1u
X1 top bot cap_cmim l=9.1u w=9.1u
X2 top bot cap_cmim l=9.1u w=9.1u
X3 top bot cap_cmim l=9.1u w=9.1u
Cw0 bot top 3.58275e-15
.ends cmim_w9100_l9100_2x2
