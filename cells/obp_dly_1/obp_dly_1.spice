* obp_dly_1: non-inverting BBM delay cell, PtNf form, with unit inverters at input and output
* sizes: the PtNf sizing of Figure 11 of "Break-before-Make CMOS Inverter for Power-Efficient
* Delay Implementation", scaled by 0.13/0.18 and put on the PCell grid; the inverters are unit size

.subckt obp_dly_1 A X VDD VSS

* input inverter
XMPI ab A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XMNI ab A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1

* cmos to bbm stage
XMP1 po ab VDD VDD sg13_lv_pmos w=0.16u l=0.535u ng=1
XMN1 no ab VSS VSS sg13_lv_nmos w=0.28u l=0.13u ng=1
XMPT po VSS no VDD sg13_lv_pmos w=0.16u l=0.255u ng=1
XMNF po y no VSS sg13_lv_nmos w=0.16u l=0.685u ng=1

* bbm to cmos stage
XMP2 y po VDD VDD sg13_lv_pmos w=0.16u l=0.13u ng=1
XMN2 y no VSS VSS sg13_lv_nmos w=0.16u l=0.16u ng=1

* output inverter
XMPO X y VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XMNO X y VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1

.ends obp_dly_1
