* obp_dly_d1500: non-inverting BBM delay cell, PtNf form, with unit inverters at input and output
* sizes: from the sizing run in runs/sizing/obp_dly_d1500.md (40 generations, 2952 evaluations, seed 1),
* delay 1451.5 ps rising and 1502.8 ps falling for a target of 1500 ps at typ_1p20V_25C, 67.42 fC per input pulse
* refused by the sizing limits: y goes 0.155 V outside a rail (limit 0.1 V)
* refused by the sizing limits: the rising input edge's delay 1451.5 ps is 3.23% under the target of 1500 ps (limit 2%)

.subckt obp_dly_d1500 A X VDD VSS

* input inverter
XMPI ab A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XMNI ab A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1

* cmos to bbm stage
XMP1 po ab VDD VDD sg13_lv_pmos w=0.17u l=0.225u ng=1
XMN1 no ab VSS VSS sg13_lv_nmos w=0.29u l=0.155u ng=1
XMPT po VSS no VDD sg13_lv_pmos w=1.08u l=0.56u ng=4
XMNF po y no VSS sg13_lv_nmos w=0.54u l=1.135u ng=2

* bbm to cmos stage
XMP2 y po VDD VDD sg13_lv_pmos w=1.12u l=0.395u ng=4
XMN2 y no VSS VSS sg13_lv_nmos w=0.16u l=0.595u ng=1

* output inverter
XMPO X y VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XMNO X y VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1

.ends obp_dly_d1500
