* stand-in that follows A until 140 ns and then stays high
.subckt obp_ref_chain A X VDD VSS
VL L VSS PWL(0 0 140n 0 140.1n 1)
BX X VSS V = max(v(A, VSS), v(L, VSS) * v(VDD, VSS))
.ends obp_ref_chain
