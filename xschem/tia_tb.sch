v {xschem version=3.4.4 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {AC bench of the front-end's symbol, with the 100 fF photodiode at in, the 50 fF load at out,
the 1.2 V supply and pd low. The symbol's test adds the corner's models, the front-end's netlist and the analysis.} -280 -220 0 0 0.3 0.3 {}
N -280 -20 -200 -20 {lab=in}
N -200 -20 -80 -20 {lab=in}
N -80 20 -140 20 {lab=pd}
N -140 20 -140 50 {lab=pd}
N 0 -60 0 -130 {lab=vdd}
N 0 -130 100 -130 {lab=vdd}
N 0 60 0 90 {lab=GND}
N 80 0 200 0 {lab=out}
C {tia.sym} 0 0 0 0 {name=x1}
C {isource.sym} -280 10 2 0 {name=Iin value="dc 0 ac 1"}
C {capa.sym} -200 10 0 0 {name=Cpd
m=1
value=100f
footprint=1206
device="ceramic capacitor"}
C {vsource.sym} -140 80 0 0 {name=Vpd value=0 savecurrent=false}
C {vsource.sym} 100 -100 0 0 {name=Vdd value=1.2 savecurrent=false}
C {capa.sym} 200 30 0 0 {name=Cload
m=1
value=50f
footprint=1206
device="ceramic capacitor"}
C {gnd.sym} -280 40 0 0 {name=l1 lab=GND}
C {gnd.sym} -200 40 0 0 {name=l2 lab=GND}
C {gnd.sym} -140 110 0 0 {name=l3 lab=GND}
C {gnd.sym} 100 -70 0 0 {name=l4 lab=GND}
C {gnd.sym} 0 90 0 0 {name=l5 lab=GND}
C {gnd.sym} 200 60 0 0 {name=l6 lab=GND}
C {lab_pin.sym} -200 -20 0 0 {name=p1 sig_type=std_logic lab=in}
C {lab_pin.sym} -140 20 0 0 {name=p2 sig_type=std_logic lab=pd}
C {lab_pin.sym} 0 -130 0 0 {name=p3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 200 0 0 1 {name=p4 sig_type=std_logic lab=out}
