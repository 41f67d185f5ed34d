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
