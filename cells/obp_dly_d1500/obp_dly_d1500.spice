* obp_dly_d1500: non-inverting BBM delay cell, PtNf form, with unit inverters at input and output
* sizes: from the sizing run in runs/sizing/obp_dly_d1500.md (40 generations, 2952 evaluations, seed 1),
* mean delay 1420.7 ps for a target of 1500 ps at typ_1p20V_25C, 46.22 fC per input pulse
* refused by the sizing limits: y goes 0.136 V outside a rail (limit 0.1 V)
* refused by the sizing limits: delay 1420.7 ps is 5.3% from the target (limit 2%)

.subckt obp_dly_d1500 A X VDD VSS

* input inverter
XMPI ab A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XMNI ab A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1

* cmos to bbm stage
XMP1 po ab VDD VDD sg13_lv_pmos w=0.21u l=0.445u ng=1
XMN1 no ab VSS VSS sg13_lv_nmos w=0.22u l=0.145u ng=1
XMPT po VSS no VDD sg13_lv_pmos w=0.44u l=0.995u ng=2
XMNF po y no VSS sg13_lv_nmos w=0.46u l=0.235u ng=2

* bbm to cmos stage
XMP2 y po VDD VDD sg13_lv_pmos w=0.78u l=0.355u ng=3
XMN2 y no VSS VSS sg13_lv_nmos w=0.2u l=0.165u ng=1

* output inverter
XMPO X y VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XMNO X y VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1

.ends obp_dly_d1500
