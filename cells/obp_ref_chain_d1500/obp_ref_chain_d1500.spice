* obp_ref_chain_d1500: study reference for obp_dly_1, the standard delay cell of Figure 9(a) of
* "Break-before-Make CMOS Inverter for Power-Efficient Delay Implementation": two plain
* inverters between unit inverters at input and output
* sizes: from the sizing run in runs/sizing/obp_ref_chain_d1500.md (40 generations, 1968 evaluations, seed 1),
* delay 1441.5 ps rising and 1501.3 ps falling for a target of 1500 ps at typ_1p20V_25C, 48.81 fC per input pulse
* refused by the sizing limits: y goes 0.248 V outside a rail (limit 0.1 V)
* refused by the sizing limits: y is 15.0% of VDD from its rail at t_max (limit 5%)
* refused by the sizing limits: the rising input edge's delay 1441.5 ps is 3.90% under the target of 1500 ps (limit 2%)

.subckt obp_ref_chain_d1500 A X VDD VSS

* input inverter
XMPI ab A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XMNI ab A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1

* middle inverters
XMP1 m ab VDD VDD sg13_lv_pmos w=0.21u l=0.6u ng=1
XMN1 m ab VSS VSS sg13_lv_nmos w=0.23u l=1.22u ng=1
XMP2 y m VDD VDD sg13_lv_pmos w=0.35u l=2u ng=1
XMN2 y m VSS VSS sg13_lv_nmos w=0.27u l=1.745u ng=1

* output inverter
XMPO X y VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XMNO X y VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1

.ends obp_ref_chain_d1500
