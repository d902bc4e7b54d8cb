* obp_lef_case: a netlist in the form that signoff extract writes, for the LEF tests
* gate area on A: 0.74 * 0.13 + 1.12 * 0.15 = 0.2642 um2
* diffusion area on X: 0.2516 + 0.3808 = 0.6324 um2 (drains only, the sources differ)
.subckt obp_lef_case A X VDD VSS
X0 X A VSS VSS sg13_lv_nmos ad=0.2516p pd=2.16u as=0.1p ps=1.2u w=0.74u l=0.13u pre_layout=0
X1 X A VDD VDD sg13_lv_pmos ad=0.3808p pd=2.92u as=0.2p ps=1.5u w=1.12u l=0.15u pre_layout=0
Cw0 A VSS 1.2e-16
Cw1 X VDD 9.5e-17
.ends obp_lef_case
