[[spec]]
name = "thd_pct"
figure = "thd.thd_pct"
max = 1.0
unit = "%"

[[spec]]
name = "startup_ratio"
figure = "startup.bias_ratio"
min = 0.9
max = 1.1

[[spec]]
name = "thd_mismatch_pct"
figure = "thd.thd_pct"
max = 1.0
unit = "%"
samples = 3

[[spec]]
name = "area_um2"
figure = "ota.area_um2"
max = 100
unit = "um2"
stretch = true
