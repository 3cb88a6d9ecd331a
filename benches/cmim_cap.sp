cap_cmim bank of the coupling capacitor at 100 MHz

.param f0=100e6
.param w0={2*3.141592653589793*f0}
* drawn units of the bank, in um, and the kit's cap_cmim capacitance per
* area (cmim_caspec in the kit's PCell table, 1.5 fF/um2)
.param unit_w=9.1 unit_l=9.1 units=4 carea_ff=1.5

* top driven, bottom and substrate held
Vtop1 top1 0 dc 0 ac 1
Vbot1 bot1 0 0
Vsub1 sub1 0 0
X1 top1 bot1 sub1 cmim_w9100_l9100_2x2

* bottom driven, top and substrate held
Vtop2 top2 0 0
Vbot2 bot2 0 dc 0 ac 1
Vsub2 sub2 0 0
X2 top2 bot2 sub2 cmim_w9100_l9100_2x2

* currents into the held nodes, as voltages
Hmain ymain 0 Vbot1 1
Htop ytop 0 Vsub1 1
Hbottom ybottom 0 Vsub2 1
.save v(ymain) v(ytop) v(ybottom)

.ac dec 20 1k 1g

.meas ac b_main find vi(ymain) at=f0
.meas ac b_top find vi(ytop) at=f0
.meas ac b_bottom find vi(ybottom) at=f0

* A missing plate or substrate node reads zero at f0. Each figure waits on
* the frequency where its susceptance passes that of 1 fF at f0, which lies
* in the sweep from 0.1 fF to 100 pF, so such a run fails instead.
.meas ac f_main when vi(ymain)=6.2832e-7
.meas ac f_top when vi(ytop)=6.2832e-7
.meas ac f_bottom when vi(ybottom)=6.2832e-7

.meas ac c_ff param='1e15*b_main/w0*(f_main/f_main)'
.meas ac c_drawn_ff param='units*unit_w*unit_l*carea_ff'
.meas ac ratio_pct param='100*c_ff/c_drawn_ff'
.meas ac c_bottom_ff param='1e15*b_bottom/w0*(f_bottom/f_bottom)'
.meas ac bottom_pct param='100*c_bottom_ff/c_ff'
.meas ac top_pct param='100e15*b_top/w0*(f_top/f_top)/c_ff'

.end
