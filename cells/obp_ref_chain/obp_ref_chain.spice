* obp_ref_chain: study reference for obp_dly_1, the standard delay cell of Figure 9(a) of
* "Break-before-Make CMOS Inverter for Power-Efficient Delay Implementation": two plain
* inverters between unit inverters at input and output
* sizes: from the sizing run in runs/sizing/obp_ref_chain.md (40 generations, 1968 evaluations, seed 1),
* delay 354.9 ps rising and 345.2 ps falling for a target of 350 ps at typ_1p20V_25C, 32.19 fC per input pulse

.subckt obp_ref_chain A X VDD VSS

* input inverter
XMPI ab A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XMNI ab A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1

* middle inverters
XMP1 m ab VDD VDD sg13_lv_pmos w=0.19u l=0.32u ng=1
XMN1 m ab VSS VSS sg13_lv_nmos w=0.15u l=0.29u ng=1
XMP2 y m VDD VDD sg13_lv_pmos w=0.48u l=0.58u ng=1
XMN2 y m VSS VSS sg13_lv_nmos w=0.5u l=0.28u ng=1

* output inverter
XMPO X y VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XMNO X y VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1

.ends obp_ref_chain
