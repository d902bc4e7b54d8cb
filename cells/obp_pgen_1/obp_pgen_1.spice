* obp_pgen_1: BBM leading-edge pulse generator, one positive pulse on P for each rising edge of CLK
* sizes: from the sizing run in runs/sizing/obp_pgen_1.md (30 generations, 2232 evaluations, seed 1),
* pulse width 154.7 to 243.6 ps at typ_1p20V_25C, 30.98 fC per input pulse

.subckt obp_pgen_1 CLK P VDD VSS

* bbm stage
XMP1 pint CLK VDD VDD sg13_lv_pmos w=0.2u l=0.13u ng=1
XMPC n CLK VDD VDD sg13_lv_pmos w=0.27u l=0.13u ng=1
XMN1 n CLK VSS VSS sg13_lv_nmos w=0.24u l=0.13u ng=1
XMFB pint P n VSS sg13_lv_nmos w=0.4u l=0.22u ng=1

* keeper: holds pint low through n for the rest of the high phase
XMK pint PB n VSS sg13_lv_nmos w=0.15u l=1u ng=1

* and gate: nand2 with CLK next to PB, then the output inverter
XMPA PB CLK VDD VDD sg13_lv_pmos w=0.28u l=0.13u ng=1
XMPB PB pint VDD VDD sg13_lv_pmos w=0.7u l=0.13u ng=1
XMNA PB CLK nx VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XMNB nx pint VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XMPO P PB VDD VDD sg13_lv_pmos w=3u l=0.13u ng=4
XMNO P PB VSS VSS sg13_lv_nmos w=2.2u l=0.13u ng=4

.ends obp_pgen_1
