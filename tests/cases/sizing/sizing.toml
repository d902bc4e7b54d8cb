kind = "delay"
input = "A"
output = "X"
sense = "negative"
target = 0.25
slew = 0.0186
load = 0.100
tolerance = 0.5
seed = 1
population = 2
generations = 1

[devices]
MN = { w = [0.74, 0.80], l = [0.13, 0.14] }
