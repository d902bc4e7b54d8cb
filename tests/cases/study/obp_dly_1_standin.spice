* stand-in for obp_dly_1 in the study bench tests: two kit inverters in series
.subckt obp_dly_1 A X VDD VSS
X1 m A VDD VSS sg13g2_inv_1
X2 X m VDD VSS sg13g2_inv_1
.ends obp_dly_1
