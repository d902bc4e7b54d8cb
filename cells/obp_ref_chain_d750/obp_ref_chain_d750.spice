* obp_ref_chain_d750: study reference for obp_dly_1, the standard delay cell of Figure 9(a) of
* "Break-before-Make CMOS Inverter for Power-Efficient Delay Implementation": two plain
* inverters between unit inverters at input and output
* sizes: from the sizing run in runs/sizing/obp_ref_chain_d750.md (40 generations, 1968 evaluations, seed 1),
* mean delay 744.1 ps for a target of 750 ps at typ_1p20V_25C, 38.38 fC per input pulse
* refused by the sizing limits: m goes 0.139 V outside a rail (limit 0.1 V)

.subckt obp_ref_chain_d750 A X VDD VSS

* input inverter
XMPI ab A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XMNI ab A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1

* middle inverters
XMP1 m ab VDD VDD sg13_lv_pmos w=0.2u l=0.835u ng=1
XMN1 m ab VSS VSS sg13_lv_nmos w=0.16u l=0.32u ng=1
XMP2 y m VDD VDD sg13_lv_pmos w=0.495u l=1.075u ng=1
XMN2 y m VSS VSS sg13_lv_nmos w=0.445u l=0.38u ng=1

* output inverter
XMPO X y VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XMNO X y VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1

.ends obp_ref_chain_d750
