# Sizing run of obp_pgen_1

obp_pgen_1 was sized by `python -m obpulse.sizing obp_pgen_1 --extracted build/sizing/wiring/obp_pgen_1_start.spice --workers 6 --seeded` for the least charge per input pulse with the width of P at 50 % inside its window (from build/window/obp_pgen_1.json, narrowed by 5% at each end), at input slews of 18.6 ps and 329.4 ps and loads of 0 fF and 48 fF on P, a peak of P of at least 93% of VDD at the largest load, and at most 10% of VDD on P after a falling input edge. Each load above 0 is 8 sg13g2_dlhrq_1 at 2.425 fF of GATE and a capacitor of the rest. Settling is judged 100 ps before t_max. Candidates that meet every limit at typ_1p20V_25C are run again at slow_1p08V_125C, against its own window. The charge is that of the instance at 18.6 ps and 0 fF. The objective is the charge drawn from VDD per input pulse. Each candidate was simulated on the schematic, with its sizes put on the pcell grid, the pcell's drain and source areas and perimeters, and the bulks driven as their own nodes.

| setting | value |
|---|---|
| seed | 1 |
| population | 6 per variable (72 candidates) |
| generations | 30 |
| first generation | latin hypercube, with the sizes of cells/obp_pgen_1/obp_pgen_1.spice before the run as one member |
| evaluations | 2232 (distinct decoded candidates) |
| failed simulations | none |
| refusals by limit | overshoot 1099, peak 1633, settle 378, width 1312 |
| t_max | 1 ns |
| wiring | 26 capacitors of obp_pgen_1_start.spice (SHA-256 24e064a02641), devices with the kit's post-layout option |
| wall time | 64.1 min on 6 workers |
| ngspice | ngspice-45 |

## Bounds and result

| device | W range (um) | L range (um) | W (um) | L (um) | fingers |
|---|---|---|---|---|---|
| MP1 | 0.15 to 1.12 | fixed | 0.2 | 0.13 | 1 |
| MPC | 0.15 to 0.6 | fixed | 0.27 | 0.13 | 1 |
| MN1 | 0.15 to 0.74 | fixed | 0.24 | 0.13 | 1 |
| MFB | 0.15 to 0.74 | 0.13 to 1 | 0.4 | 0.22 | 1 |
| MK | fixed | 1 to 2 | 0.15 | 1 | 1 |
| MPA | 0.15 to 1.12 | fixed | 0.28 | 0.13 | 1 |
| MPB | 0.15 to 1.12 | fixed | 0.7 | 0.13 | 1 |
| MNA | 0.15 to 0.74 | fixed | 0.74 | 0.13 | 1 |
| MNB | 0.15 to 0.74 | fixed | 0.74 | 0.13 | 1 |
| MPO | 0.6 to 4.48 | fixed | 3 | 0.13 | 4 |
| MNO | 0.6 to 2.96 | fixed | 2.2 | 0.13 | 4 |

## Figures of the best candidate

At typ_1p20V_25C, with the window 152.3 to 344.4 ps after the guard:

| input slew and load | width of P | peak of P | peak after the falling edge |
|---|---|---|---|
| 18.6 ps, 0 fF | 154.7 ps | 1.216 V | 0.008 V |
| 18.6 ps, 48 fF | 243.6 ps | 1.132 V | 0.005 V |
| 329.4 ps, 0 fF | 158.7 ps | 1.211 V | 0.002 V |
| 329.4 ps, 48 fF | 242.8 ps | 1.127 V | 0.002 V |

| figure | value | limit |
|---|---|---|
| narrowest pulse over the lower end | 1.016 | at least 1 |
| widest pulse over the upper end | 0.707 | at most 1 |
| peak at the largest load | 93.9% of VDD | at least 93% |
| peak after a falling edge | 0.7% of VDD | at most 10% |
| charge per input pulse | 30.98 fC | smallest |
| over- or undershoot | 0.069 V (PB (18.6 ps, 48 fF)) | 0.1 V |
| distance from rail at t_max | 0.19% of VDD (pint (329.4 ps, 48 fF)) | 5% |
| move under a 0.2 V bulk step | 7.10% of VDD (nx (329.4 ps, 48 fF)) | 10% |
| output toggles under the bulk steps | 0 | 0 |

At slow_1p08V_125C, with the window 246.4 to 557.4 ps after the guard:

| input slew and load | width of P | peak of P | peak after the falling edge |
|---|---|---|---|
| 18.6 ps, 0 fF | 257.4 ps | 1.097 V | 0.008 V |
| 18.6 ps, 48 fF | 401.7 ps | 1.035 V | 0.004 V |
| 329.4 ps, 0 fF | 255.6 ps | 1.096 V | 0.002 V |
| 329.4 ps, 48 fF | 399.9 ps | 1.032 V | 0.002 V |

| figure | value | limit |
|---|---|---|
| narrowest pulse over the lower end | 1.037 | at least 1 |
| widest pulse over the upper end | 0.721 | at most 1 |
| peak at the largest load | 95.6% of VDD | at least 93% |
| peak after a falling edge | 0.7% of VDD | at most 10% |
| charge per input pulse | 27.51 fC | smallest |
| over- or undershoot | 0.070 V (pint (18.6 ps, 48 fF)) | 0.1 V |
| distance from rail at t_max | 4.37% of VDD (P (329.4 ps, 48 fF)) | 5% |
| move under a 0.2 V bulk step | 8.95% of VDD (nx (329.4 ps, 48 fF)) | 10% |
| output toggles under the bulk steps | 0 | 0 |

## Best charge by generation

| generation | evaluations | charge (fC) |
|---|---|---|
| 1 | 144 | 30.98 |
| 2 | 216 | 30.98 |
| 3 | 288 | 30.98 |
| 4 | 360 | 30.98 |
| 5 | 432 | 30.98 |
| 6 | 504 | 30.98 |
| 7 | 576 | 30.98 |
| 8 | 648 | 30.98 |
| 9 | 720 | 30.98 |
| 10 | 792 | 30.98 |
| 11 | 864 | 30.98 |
| 12 | 936 | 30.98 |
| 13 | 1008 | 30.98 |
| 14 | 1080 | 30.98 |
| 15 | 1152 | 30.98 |
| 16 | 1224 | 30.98 |
| 17 | 1296 | 30.98 |
| 18 | 1368 | 30.98 |
| 19 | 1440 | 30.98 |
| 20 | 1512 | 30.98 |
| 21 | 1584 | 30.98 |
| 22 | 1656 | 30.98 |
| 23 | 1728 | 30.98 |
| 24 | 1800 | 30.98 |
| 25 | 1872 | 30.98 |
| 26 | 1944 | 30.98 |
| 27 | 2016 | 30.98 |
| 28 | 2088 | 30.98 |
| 29 | 2160 | 30.98 |
| 30 | 2232 | 30.98 |

## Area

| cell | width (um) | height (um) | sites | area (um2) |
|---|---|---|---|---|
| obp_pgen_1 | 7.68 | 3.78 | 16 | 29.03 |

The first row is the cell as its macro draws these sizes, in build/sizing/obp_pgen_1/drawn.
