# runs benches/study_function.sp on a stand-in schematic named obp_ref_chain (cells/standin.spice)
kind = "cells"
kit = "ihp-sg13g2"

[[cell]]
name = "obp_ref_chain"
schematic = "cells/standin.spice"
layout = ""
row = false

[[corner]]
name = "typ_1p20V_25C"
process = "tt"
vdd = 1.2
temp = 25

[[corner]]
name = "slow_1p08V_125C"
process = "ss"
vdd = 1.08
temp = 125
res = "wcs"
cap = "wcs"

[[bench]]
name = "study_function"
deck = "benches/study_function.sp"
