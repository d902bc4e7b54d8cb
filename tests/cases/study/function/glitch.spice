* stand-in that follows A but drops for 1 ns in the first high phase
.subckt obp_ref_chain A X VDD VSS
VG G VSS PWL(0 1 20n 1 20.1n 0 21n 0 21.1n 1)
BX X VSS V = v(A, VSS) * v(G, VSS)
.ends obp_ref_chain
