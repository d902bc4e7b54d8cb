* obp_dly_d750: non-inverting BBM delay cell, PtNf form, with unit inverters at input and output
* sizes: from the sizing run in runs/sizing/obp_dly_d750.md (40 generations, 2952 evaluations, seed 1),
* delay 763.5 ps rising and 738.0 ps falling for a target of 750 ps at typ_1p20V_25C, 42.99 fC per input pulse

.subckt obp_dly_d750 A X VDD VSS

* input inverter
XMPI ab A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XMNI ab A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1

* cmos to bbm stage
XMP1 po ab VDD VDD sg13_lv_pmos w=0.16u l=0.32u ng=1
XMN1 no ab VSS VSS sg13_lv_nmos w=0.23u l=0.28u ng=1
XMPT po VSS no VDD sg13_lv_pmos w=1.62u l=0.18u ng=6
XMNF po y no VSS sg13_lv_nmos w=0.25u l=0.56u ng=1

* bbm to cmos stage
XMP2 y po VDD VDD sg13_lv_pmos w=0.66u l=0.265u ng=3
XMN2 y no VSS VSS sg13_lv_nmos w=0.26u l=0.18u ng=1

* output inverter
XMPO X y VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XMNO X y VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1

.ends obp_dly_d750
