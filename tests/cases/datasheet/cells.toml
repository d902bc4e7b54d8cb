# the datasheet test's cell list

[obp_case_1]
inputs = ["A"]
outputs = ["X"]
function = "X = A"
description = "obp_case_1 is a non-inverting delay with made-up tables, used to test the datasheet generator. Its output X follows its input A."
