* obp_ref_chain with a device of an unknown model, so that ngspice fails
.subckt obp_ref_chain A X VDD VSS
X1 X A VSS VSS unknown_nmos w=0.74u l=0.13u
X2 X A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ends obp_ref_chain
