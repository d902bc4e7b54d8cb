* obp_dly_d200: non-inverting BBM delay cell, PtNf form, with unit inverters at input and output
* sizes: from the sizing run in runs/sizing/obp_dly_d200.md (40 generations, 2952 evaluations, seed 1),
* mean delay 303.5 ps for a target of 200 ps at typ_1p20V_25C, 39.24 fC per input pulse
* refused by the sizing limits: delay 303.5 ps is 51.7% from the target (limit 2%)

.subckt obp_dly_d200 A X VDD VSS

* input inverter
XMPI ab A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XMNI ab A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1

* cmos to bbm stage
XMP1 po ab VDD VDD sg13_lv_pmos w=0.66u l=0.17u ng=3
XMN1 no ab VSS VSS sg13_lv_nmos w=0.4u l=0.225u ng=2
XMPT po VSS no VDD sg13_lv_pmos w=1.2u l=0.135u ng=4
XMNF po y no VSS sg13_lv_nmos w=0.19u l=0.16u ng=1

* bbm to cmos stage
XMP2 y po VDD VDD sg13_lv_pmos w=1.16u l=0.14u ng=4
XMN2 y no VSS VSS sg13_lv_nmos w=0.36u l=0.14u ng=2

* output inverter
XMPO X y VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XMNO X y VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1

.ends obp_dly_d200
