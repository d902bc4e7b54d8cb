# Sizing run of obp_pgen_1

obp_pgen_1 was sized by `python -m obpulse.sizing obp_pgen_1 --extracted build/sizing/obp_pgen_1_wiring_pass3.spice --workers 8 --seeded` for the least charge per input pulse with the width of P at 50 % inside its window (from build/window/obp_pgen_1.json, narrowed by 5% at each end), at input slews of 18.6 ps and 329.4 ps and loads of 0 fF and 39 fF on P, a peak of P of at least 93% of VDD at the largest load, and at most 10% of VDD on P after a falling input edge. Candidates that meet every limit at typ_1p20V_25C are run again at slow_1p08V_125C, against its own window. The charge is that of the instance at 18.6 ps and 0 fF. The objective is the charge drawn from VDD per input pulse. Each candidate was simulated on the schematic, with its sizes put on the pcell grid, the pcell's drain and source areas and perimeters, and the bulks driven as their own nodes.

| setting | value |
|---|---|
| seed | 1 |
| population | 6 per variable (72 candidates) |
| generations | 30 |
| first generation | latin hypercube, with the schematic sizes before the run as one member |
| evaluations | 2232 (distinct decoded candidates) |
| failed simulations | ngspice 1 |
| refusals by limit | overshoot 1147, peak 1247, settle 344, width 1219 |
| t_max | 1 ns |
| wiring | 26 capacitors of obp_pgen_1_wiring_pass3.spice (SHA-256 b4344ce7a111), devices with the kit's post-layout option |
| wall time | 45.6 min on 8 workers |
| ngspice | ngspice-45 |

## Bounds and result

| device | W range (um) | L range (um) | W (um) | L (um) | fingers |
|---|---|---|---|---|---|
| MP1 | 0.15 to 1.12 | fixed | 0.25 | 0.13 | 1 |
| MPC | 0.15 to 0.6 | fixed | 0.27 | 0.13 | 1 |
| MN1 | 0.15 to 0.74 | fixed | 0.24 | 0.13 | 1 |
| MFB | 0.15 to 0.74 | 0.13 to 1 | 0.3 | 0.22 | 1 |
| MK | fixed | 1 to 2 | 0.15 | 1.16 | 1 |
| MPA | 0.15 to 1.12 | fixed | 0.28 | 0.13 | 1 |
| MPB | 0.15 to 1.12 | fixed | 0.64 | 0.13 | 1 |
| MNA | 0.15 to 0.74 | fixed | 0.67 | 0.13 | 1 |
| MNB | 0.15 to 0.74 | fixed | 0.565 | 0.13 | 1 |
| MPO | 0.6 to 4.48 | fixed | 2.8 | 0.13 | 4 |
| MNO | 0.6 to 2.96 | fixed | 1.4 | 0.13 | 4 |

## Figures of the best candidate

At typ_1p20V_25C, with the window 145.2 to 328.4 ps after the guard:

| input slew and load | width of P | peak of P | peak after the falling edge |
|---|---|---|---|
| 18.6 ps, 0 fF | 149.4 ps | 1.214 V | 0.010 V |
| 18.6 ps, 39 fF | 244.8 ps | 1.156 V | 0.006 V |
| 329.4 ps, 0 fF | 155.2 ps | 1.209 V | 0.002 V |
| 329.4 ps, 39 fF | 244.6 ps | 1.151 V | 0.002 V |

| figure | value | limit |
|---|---|---|
| narrowest pulse over the lower end | 1.029 | at least 1 |
| widest pulse over the upper end | 0.745 | at most 1 |
| peak at the largest load | 95.9% of VDD | at least 93% |
| peak after a falling edge | 0.9% of VDD | at most 10% |
| charge per input pulse | 24.81 fC | smallest |
| over- or undershoot | 0.097 V (PB (18.6 ps, 39 fF)) | 0.1 V |
| distance from rail at t_max | 0.23% of VDD (pint (329.4 ps, 0 fF)) | 5% |
| move under a 0.2 V bulk step | 6.95% of VDD (nx (329.4 ps, 39 fF)) | 10% |
| output toggles under the bulk steps | 0 | 0 |

At slow_1p08V_125C, with the window 233.5 to 528.1 ps after the guard:

| input slew and load | width of P | peak of P | peak after the falling edge |
|---|---|---|---|
| 18.6 ps, 0 fF | 250.9 ps | 1.094 V | 0.010 V |
| 18.6 ps, 39 fF | 406.1 ps | 1.055 V | 0.005 V |
| 329.4 ps, 0 fF | 249.2 ps | 1.093 V | 0.003 V |
| 329.4 ps, 39 fF | 403.5 ps | 1.052 V | 0.003 V |

| figure | value | limit |
|---|---|---|
| narrowest pulse over the lower end | 1.067 | at least 1 |
| widest pulse over the upper end | 0.769 | at most 1 |
| peak at the largest load | 97.4% of VDD | at least 93% |
| peak after a falling edge | 1.0% of VDD | at most 10% |
| charge per input pulse | 21.99 fC | smallest |
| over- or undershoot | 0.082 V (pint (18.6 ps, 39 fF)) | 0.1 V |
| distance from rail at t_max | 4.60% of VDD (P (329.4 ps, 39 fF)) | 5% |
| move under a 0.2 V bulk step | 8.76% of VDD (nx (329.4 ps, 39 fF)) | 10% |
| output toggles under the bulk steps | 0 | 0 |

## Best charge by generation

| generation | evaluations | charge (fC) |
|---|---|---|
| 1 | 144 | 27.92 |
| 2 | 216 | 27.92 |
| 3 | 288 | 27.92 |
| 4 | 360 | 25.64 |
| 5 | 432 | 25.64 |
| 6 | 504 | 25.64 |
| 7 | 576 | 25.64 |
| 8 | 648 | 25.64 |
| 9 | 720 | 25.64 |
| 10 | 792 | 25.64 |
| 11 | 864 | 25.64 |
| 12 | 936 | 25.64 |
| 13 | 1008 | 25.64 |
| 14 | 1080 | 25.64 |
| 15 | 1152 | 25.64 |
| 16 | 1224 | 25.64 |
| 17 | 1296 | 25.64 |
| 18 | 1368 | 25.64 |
| 19 | 1440 | 25.64 |
| 20 | 1512 | 25.64 |
| 21 | 1584 | 25.64 |
| 22 | 1656 | 25.64 |
| 23 | 1728 | 25.64 |
| 24 | 1800 | 25.64 |
| 25 | 1872 | 25.64 |
| 26 | 1944 | 25.50 |
| 27 | 2016 | 25.50 |
| 28 | 2088 | 24.81 |
| 29 | 2160 | 24.81 |
| 30 | 2232 | 24.81 |
