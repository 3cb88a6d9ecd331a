* Stand-ins for the rppd bench: the Rf array with a port missing
.subckt rppd_parallel_w1000_l2800_n4 a b
R0 a b 200
.ends rppd_parallel_w1000_l2800_n4
.subckt rppd_series_w500_l2000_n4 a b vss
R0 a b 4700
.ends rppd_series_w500_l2000_n4
