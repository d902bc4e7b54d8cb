* obp_ref_chain_d200: study reference for obp_dly_1, the standard delay cell of Figure 9(a) of
* "Break-before-Make CMOS Inverter for Power-Efficient Delay Implementation": two plain
* inverters between unit inverters at input and output
* sizes: from the sizing run in runs/sizing/obp_ref_chain_d200.md (40 generations, 1967 evaluations, seed 1),
* delay 198.4 ps rising and 201.9 ps falling for a target of 200 ps at typ_1p20V_25C, 26.80 fC per input pulse

.subckt obp_ref_chain_d200 A X VDD VSS

* input inverter
XMPI ab A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XMNI ab A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1

* middle inverters
XMP1 m ab VDD VDD sg13_lv_pmos w=0.16u l=0.16u ng=1
XMN1 m ab VSS VSS sg13_lv_nmos w=0.18u l=0.135u ng=1
XMP2 y m VDD VDD sg13_lv_pmos w=0.29u l=0.24u ng=1
XMN2 y m VSS VSS sg13_lv_nmos w=0.17u l=0.255u ng=1

* output inverter
XMPO X y VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XMNO X y VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1

.ends obp_ref_chain_d200
