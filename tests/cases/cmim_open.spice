* the coupling capacitor's extracted netlist with nothing between its plates
.subckt cmim_w9100_l9100_2x2 top bot vss
Cw1 bot vss 5.88946e-15
Cw2 top vss 2.77711e-15
.ends cmim_w9100_l9100_2x2
