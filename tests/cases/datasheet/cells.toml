# the datasheet test's cell list

[obp_case_1]
inputs = ["A"]
outputs = ["X"]
function = "X = A"
description = "obp_case_1 is a non-inverting delay with made-up tables, used to test the datasheet generator. Its output X follows its input A."

[obp_pgen_1]
inputs = ["CLK"]
outputs = ["P"]
description = "obp_pgen_1 here has made-up tables, window, waveforms and clock energy, used to test the pulse page of the datasheet generator."
pulse = { clock = "CLK", type = "rise_triggered_high_pulse" }
max_capacitance = 0.039
