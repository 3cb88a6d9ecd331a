* one pole of 1 kohm against a device capacitor and a wiring capacitor of 100 fF each
.include cells.spice
Iin 0 out dc 0 ac 1
Xdut out 0 pole
.control
ac dec 400 10meg 100g
meas ac z0 find vdb(out) at=10meg
let level = z0 - 3
meas ac bw_hz when vdb(out)=level fall=1
let bw_ghz = bw_hz / 1e9
print bw_ghz
.endc
.end
