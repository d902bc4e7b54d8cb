* obp_dly_1: non-inverting BBM delay cell, PtNf form, with unit inverters at input and output
* sizes: from the sizing run in runs/sizing/obp_dly_1.md (40 generations, 2952 evaluations, seed 1),
* delay 355.1 ps rising and 352.8 ps falling for a target of 350 ps at typ_1p20V_25C, 44.02 fC per input pulse

.subckt obp_dly_1 A X VDD VSS

* input inverter
XMPI ab A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XMNI ab A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1

* cmos to bbm stage
XMP1 po ab VDD VDD sg13_lv_pmos w=0.36u l=0.19u ng=2
XMN1 no ab VSS VSS sg13_lv_nmos w=0.3u l=0.15u ng=1
XMPT po VSS no VDD sg13_lv_pmos w=2.1u l=0.13u ng=7
XMNF po y no VSS sg13_lv_nmos w=0.3u l=0.13u ng=2

* bbm to cmos stage
XMP2 y po VDD VDD sg13_lv_pmos w=1.8u l=0.13u ng=6
XMN2 y no VSS VSS sg13_lv_nmos w=0.27u l=0.17u ng=1

* output inverter
XMPO X y VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XMNO X y VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1

.ends obp_dly_1
