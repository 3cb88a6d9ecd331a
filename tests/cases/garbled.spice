* a netlist whose subcircuit was cut off after its first line
.subckt broken d g vss
