* stand-in whose subcircuit has another name
.subckt obp_other A X VDD VSS
BX X VSS V = v(A, VSS)
.ends obp_other
