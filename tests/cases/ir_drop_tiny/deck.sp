* The test prepends a title and the kit's models, and copies the small front-end in as cells.spice.
.param vin=0.65 vg2=0.45
.include cells.spice
Vdd vdd 0 {vdd}
Vin in 0 {vin}
Vn1 n1 0 0.6
Vg2 g2 0 {vg2}
Vnb nb 0 0.6
Vpd pd 0 0
Xdut in out pd vdd 0 n1 g2 nb tia
.control
op
print v(out)
.endc
.end
