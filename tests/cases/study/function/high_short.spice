* stand-in whose output reaches 0.89 of vdd when high
.subckt obp_ref_chain A X VDD VSS
BX X VSS V = 0.89 * v(A, VSS)
.ends obp_ref_chain
