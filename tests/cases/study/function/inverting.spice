* stand-in that inverts
.subckt obp_ref_chain A X VDD VSS
BX X VSS V = v(VDD, VSS) - v(A, VSS)
.ends obp_ref_chain
