[[spec]]
name = "comparator_delay_ns"
figure = "comparator.delay_ns"
max = 10
unit = "ns"
cell = "comparator"
stretch = true
