* obp_case_inv: one unit inverter, for the charge check of the sizing bench
* sizes: the sg13g2_inv_1 sizes

.subckt obp_case_inv A X VDD VSS
XMP X A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XMN X A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
.ends obp_case_inv
