# pins of the generated test cell; VDD and VSS are implied

[obp_lef_case]
inputs = ["A"]
outputs = ["X"]
