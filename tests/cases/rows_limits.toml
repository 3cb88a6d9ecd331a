[[corner]]
name = "tt"
[[corner]]
name = "ss_hot"

[[spec]]
name = "bandwidth"
min = 7
unit = "GHz"

[[spec]]
name = "power"
max = 6
unit = "mW"

[[spec]]
name = "bandwidth_mc"
min = 7
unit = "GHz"
samples = 30

[[spec]]
name = "vout_spread"
max = 15
unit = "mV"
statistic = "sigma"
