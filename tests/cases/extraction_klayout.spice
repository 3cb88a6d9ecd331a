* the same front-end with wiring, as KLayout-PEX writes it after horizon_rx.measure.kpex netlist
.subckt tia in out vss
X1 out.P0.nSD in.P0.GatPoly vss vss sg13_lv_nmos w=1e-06 l=1.3e-07 pre_layout=0
X2 out.P1.GatPoly in.P1.GatPoly vss rppd w=1e-06 l=1.1e-06 ps=0 b=0 m=1
Cext_1 in.x1.Metal1 vss 1.5f
Cext_2 in.P0.GatPoly vss.x2.Metal1 1f
Cext_3 out.x3.Metal1 vss 2f
Cext_4 in.x1.Metal1 out.x3.Metal1 0.25f
Cext_5 in.x1.Metal1 in.P1.GatPoly 3f
Rext_1 in in.x1.Metal1 10
Rext_2 in.x1.Metal1 in.P1.GatPoly 20
Rext_3 in.x1.Metal1 in.P0.GatPoly 30
Rext_4 out.P0.nSD out.x3.Metal1 40
Rext_5 out.x3.Metal1 out.P1.GatPoly 60
Rext_6 out.x3.Metal1 out.P1.GatPoly 60
.ends tia
