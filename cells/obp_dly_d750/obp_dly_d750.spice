* obp_dly_d750: non-inverting BBM delay cell, PtNf form, with unit inverters at input and output
* sizes: from the sizing run in runs/sizing/obp_dly_d750.md (40 generations, 2952 evaluations, seed 1),
* mean delay 741.5 ps for a target of 750 ps at typ_1p20V_25C, 36.45 fC per input pulse

.subckt obp_dly_d750 A X VDD VSS

* input inverter
XMPI ab A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XMNI ab A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1

* cmos to bbm stage
XMP1 po ab VDD VDD sg13_lv_pmos w=0.17u l=0.4u ng=1
XMN1 no ab VSS VSS sg13_lv_nmos w=0.18u l=0.18u ng=1
XMPT po VSS no VDD sg13_lv_pmos w=1u l=0.18u ng=4
XMNF po y no VSS sg13_lv_nmos w=0.24u l=0.28u ng=1

* bbm to cmos stage
XMP2 y po VDD VDD sg13_lv_pmos w=0.32u l=0.32u ng=2
XMN2 y no VSS VSS sg13_lv_nmos w=0.63u l=0.135u ng=3

* output inverter
XMPO X y VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XMNO X y VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1

.ends obp_dly_d750
