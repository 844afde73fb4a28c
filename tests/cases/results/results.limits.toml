# Results table case limits

[[corner]]
name = "tt"
process = "tt"
vdd = 3.6
temp = 27

[[corner]]
name = "slow_cold"
process = "ss"
res = "high"
cap = "high"
vdd = 2.7
temp = -40

[[corner]]
name = "fast_hot"
process = "ff"
res = "low"
cap = "low"
vdd = 5.5
temp = 125

[[spec]]
name = "function_corners"
figure = "function.iout_ua"
about = "Whole circuit at each corner's own supply and temperature, every output"
unit = "uA"
min = 4.17
max = 5.83

[[spec]]
name = "mismatch"
figure = "untrimmed.out0_ua"
about = "Mismatch at typical, one sigma over the mean, output 0"
max = 0.04
samples = 40
statistic = "sigma/mean"

[[spec]]
name = "supply_current"
figure = "startup.idd_ua"
about = "Total supply current at 3.6 V and 27 C"
unit = "uA"
max = 120
corners = ["tt"]
at = { vdd = 3.6, temp = 27 }

[[spec]]
name = "drift_stretch"
figure = "drift.drift_ppm"
about = "Drift from -40 to 125 C at 3.6 V after trim, typical"
unit = "ppm/C"
max = 150
stretch = true
corners = ["tt"]
at = { vdd = 3.6 }
