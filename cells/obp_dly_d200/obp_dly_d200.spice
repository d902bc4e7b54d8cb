* obp_dly_d200: non-inverting BBM delay cell, PtNf form, with unit inverters at input and output
* sizes: from the sizing run in runs/sizing/obp_dly_d200.md (40 generations, 2952 evaluations, seed 1),
* delay 303.0 ps rising and 349.3 ps falling for a target of 200 ps at typ_1p20V_25C, 44.28 fC per input pulse
* refused by the sizing limits: y goes 0.106 V outside a rail (limit 0.1 V)
* refused by the sizing limits: the rising input edge's delay 303.0 ps is 51.51% over the target of 200 ps (limit 2%)
* refused by the sizing limits: the falling input edge's delay 349.3 ps is 74.66% over the target of 200 ps (limit 2%)

.subckt obp_dly_d200 A X VDD VSS

* input inverter
XMPI ab A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XMNI ab A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1

* cmos to bbm stage
XMP1 po ab VDD VDD sg13_lv_pmos w=0.4u l=0.145u ng=2
XMN1 no ab VSS VSS sg13_lv_nmos w=0.38u l=0.16u ng=2
XMPT po VSS no VDD sg13_lv_pmos w=2.1u l=0.135u ng=7
XMNF po y no VSS sg13_lv_nmos w=0.21u l=0.25u ng=1

* bbm to cmos stage
XMP2 y po VDD VDD sg13_lv_pmos w=1.8u l=0.135u ng=6
XMN2 y no VSS VSS sg13_lv_nmos w=0.29u l=0.195u ng=1

* output inverter
XMPO X y VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XMNO X y VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1

.ends obp_dly_d200
