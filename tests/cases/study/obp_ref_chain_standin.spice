* stand-in for obp_ref_chain in the study bench tests: four kit inverters in series
.subckt obp_ref_chain A X VDD VSS
X1 m1 A VDD VSS sg13g2_inv_1
X2 m2 m1 VDD VSS sg13g2_inv_1
X3 m3 m2 VDD VSS sg13g2_inv_1
X4 X m3 VDD VSS sg13g2_inv_1
.ends obp_ref_chain
