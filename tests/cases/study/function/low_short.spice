* stand-in whose output stays at 0.11 of vdd when low and reaches vdd when high
.subckt obp_ref_chain A X VDD VSS
BX X VSS V = 0.11 * v(VDD, VSS) + 0.89 * v(A, VSS)
.ends obp_ref_chain
