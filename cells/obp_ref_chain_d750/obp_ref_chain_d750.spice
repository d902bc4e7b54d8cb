* obp_ref_chain_d750: study reference for obp_dly_1, the standard delay cell of Figure 9(a) of
* "Break-before-Make CMOS Inverter for Power-Efficient Delay Implementation": two plain
* inverters between unit inverters at input and output
* sizes: from the sizing run in runs/sizing/obp_ref_chain_d750.md (40 generations, 1968 evaluations, seed 1),
* delay 774.8 ps rising and 768.7 ps falling for a target of 750 ps at typ_1p20V_25C, 39.48 fC per input pulse
* refused by the sizing limits: y goes 0.141 V outside a rail (limit 0.1 V)
* refused by the sizing limits: the rising input edge's delay 774.8 ps is 3.30% over the target of 750 ps (limit 2%)
* refused by the sizing limits: the falling input edge's delay 768.7 ps is 2.49% over the target of 750 ps (limit 2%)

.subckt obp_ref_chain_d750 A X VDD VSS

* input inverter
XMPI ab A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XMNI ab A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1

* middle inverters
XMP1 m ab VDD VDD sg13_lv_pmos w=0.18u l=0.405u ng=1
XMN1 m ab VSS VSS sg13_lv_nmos w=0.16u l=0.705u ng=1
XMP2 y m VDD VDD sg13_lv_pmos w=0.475u l=1.09u ng=1
XMN2 y m VSS VSS sg13_lv_nmos w=0.355u l=0.945u ng=1

* output inverter
XMPO X y VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XMNO X y VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1

.ends obp_ref_chain_d750
