# Sizing run of obp_dly_1

obp_dly_1 was sized by `python -m obpulse.sizing obp_dly_1 --target-ps 200 --name obp_dly_d200 --keep-refused --seeded --extracted build/sizing/wiring/obp_dly_d200_pass2.spice --workers 6` for a delay of 200 ps on both edges (the delay after a rising and after a falling input edge, each within 2%) at typ_1p20V_25C, with an input slew of 18.6 ps and 10 fF on X. Candidates inside that band are run again at slow_1p08V_125C, where the slower edge may be at most 1.30 times the faster. The objective is the charge drawn from VDD per input pulse. Each candidate was simulated on the schematic, with its sizes put on the pcell grid, the pcell's drain and source areas and perimeters, and the bulks driven as their own nodes.

| setting | value |
|---|---|
| seed | 1 |
| population | 6 per variable (72 candidates) |
| generations | 40 |
| first generation | latin hypercube, with the sizes of cells/obp_dly_d200/obp_dly_d200.spice before the run as one member |
| evaluations | 2952 (distinct decoded candidates) |
| failed simulations | measure 436 |
| refusals by limit | disturbance 191, falling edge 2516, overshoot 2165, rising edge 2515, settle 543 |
| t_max | 2 ns |
| wiring | 22 capacitors of obp_dly_d200_pass2.spice (SHA-256 051a5fdf740e), devices with the kit's post-layout option |
| wall time | 7.8 min on 6 workers |
| ngspice | ngspice-45 |

## Bounds and result

| device | W range (um) | L range (um) | W (um) | L (um) | fingers |
|---|---|---|---|---|---|
| MPI | fixed | fixed | 1.12 | 0.13 | 1 |
| MNI | fixed | fixed | 0.74 | 0.13 | 1 |
| MP1 | 0.15 to 1.2 | 0.13 to 6 | 0.4 | 0.145 | 2 |
| MN1 | 0.15 to 1.2 | 0.13 to 1 | 0.38 | 0.16 | 2 |
| MPT | 0.15 to 2.4 | 0.13 to 6 | 2.1 | 0.135 | 7 |
| MNF | 0.15 to 1.2 | 0.13 to 6 | 0.21 | 0.25 | 1 |
| MP2 | 0.15 to 1.8 | 0.13 to 1 | 1.8 | 0.135 | 6 |
| MN2 | 0.15 to 1.2 | 0.13 to 1 | 0.29 | 0.195 | 1 |
| MPO | fixed | fixed | 1.12 | 0.13 | 1 |
| MNO | fixed | fixed | 0.74 | 0.13 | 1 |

## Figures of the best candidate

| figure | value | limit |
|---|---|---|
| delay, rising input, typ_1p20V_25C | 303.0 ps | 200 ps within 2% |
| delay, falling input, typ_1p20V_25C | 349.3 ps | 200 ps within 2% |
| mean delay, typ_1p20V_25C | 326.2 ps | |
| slower edge over faster, typ_1p20V_25C | 1.153 | |
| slower edge over faster, slow_1p08V_125C | not run, outside the typical band | at most 1.30 |
| charge per input pulse | 44.28 fC | smallest |
| over- or undershoot | 0.106 V (y) | 0.1 V |
| distance from rail at t_max | 0.00% of VDD (y) | 5% |
| move under a 0.2 V bulk step | 1.65% of VDD (no) | 10% |
| output toggles under the bulk steps | 0 | 0 |

It breaks these limits: y goes 0.106 V outside a rail (limit 0.1 V); the rising input edge's delay 303.0 ps is 51.51% over the target of 200 ps (limit 2%); the falling input edge's delay 349.3 ps is 74.66% over the target of 200 ps (limit 2%).

## Best charge by generation

| generation | evaluations | charge (fC) |
|---|---|---|
| 1 | 144 | no feasible candidate |
| 2 | 216 | no feasible candidate |
| 3 | 288 | no feasible candidate |
| 4 | 360 | no feasible candidate |
| 5 | 432 | no feasible candidate |
| 6 | 504 | no feasible candidate |
| 7 | 576 | no feasible candidate |
| 8 | 648 | no feasible candidate |
| 9 | 720 | no feasible candidate |
| 10 | 792 | no feasible candidate |
| 11 | 864 | no feasible candidate |
| 12 | 936 | no feasible candidate |
| 13 | 1008 | no feasible candidate |
| 14 | 1080 | no feasible candidate |
| 15 | 1152 | no feasible candidate |
| 16 | 1224 | no feasible candidate |
| 17 | 1296 | no feasible candidate |
| 18 | 1368 | no feasible candidate |
| 19 | 1440 | no feasible candidate |
| 20 | 1512 | no feasible candidate |
| 21 | 1584 | no feasible candidate |
| 22 | 1656 | no feasible candidate |
| 23 | 1728 | no feasible candidate |
| 24 | 1800 | no feasible candidate |
| 25 | 1872 | no feasible candidate |
| 26 | 1944 | no feasible candidate |
| 27 | 2016 | no feasible candidate |
| 28 | 2088 | no feasible candidate |
| 29 | 2160 | no feasible candidate |
| 30 | 2232 | no feasible candidate |
| 31 | 2304 | no feasible candidate |
| 32 | 2376 | no feasible candidate |
| 33 | 2448 | no feasible candidate |
| 34 | 2520 | no feasible candidate |
| 35 | 2592 | no feasible candidate |
| 36 | 2664 | no feasible candidate |
| 37 | 2736 | no feasible candidate |
| 38 | 2808 | no feasible candidate |
| 39 | 2880 | no feasible candidate |
| 40 | 2952 | no feasible candidate |

## Area

| cell | width (um) | height (um) | sites | area (um2) |
|---|---|---|---|---|
| obp_dly_d200 | 12.48 | 3.78 | 26 | 47.17 |
| sg13g2_dlygate4sd3_1 | 4.32 | 3.78 | 9 | 16.33 |

The first row is the cell as its macro draws these sizes, in build/sizing/obp_dly_d200/drawn.
