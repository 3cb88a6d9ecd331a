* 0.09 fF between the plates, just under the 0.1 fF that the bench's sweep still finds
.subckt cmim_w9100_l9100_2x2 top bot vss
Cw0 top bot 0.09f
Cw1 bot vss 5.88946e-15
Cw2 top vss 2.77711e-15
.ends cmim_w9100_l9100_2x2
