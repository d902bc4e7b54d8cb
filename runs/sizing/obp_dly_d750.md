# Sizing run of obp_dly_1

obp_dly_1 was sized by `python -m obpulse.sizing obp_dly_1 --target-ps 750 --name obp_dly_d750 --keep-refused --seeded --extracted build/sizing/wiring/obp_dly_d750_pass2.spice --workers 6` for a delay of 750 ps on both edges (the delay after a rising and after a falling input edge, each within 2%) at typ_1p20V_25C, with an input slew of 18.6 ps and 10 fF on X. Candidates inside that band are run again at slow_1p08V_125C, where the slower edge may be at most 1.30 times the faster. The objective is the charge drawn from VDD per input pulse. Each candidate was simulated on the schematic, with its sizes put on the pcell grid, the pcell's drain and source areas and perimeters, and the bulks driven as their own nodes.

| setting | value |
|---|---|
| seed | 1 |
| population | 6 per variable (72 candidates) |
| generations | 40 |
| first generation | latin hypercube, with the sizes of cells/obp_dly_d750/obp_dly_d750.spice before the run as one member |
| evaluations | 2952 (distinct decoded candidates) |
| failed simulations | measure 230 |
| refusals by limit | disturbance 139, falling edge 2524, overshoot 1875, rising edge 2552, settle 602 |
| t_max | 2 ns |
| wiring | 22 capacitors of obp_dly_d750_pass2.spice (SHA-256 e0973d8d8939), devices with the kit's post-layout option |
| wall time | 6.5 min on 6 workers |
| ngspice | ngspice-45 |

## Bounds and result

| device | W range (um) | L range (um) | W (um) | L (um) | fingers |
|---|---|---|---|---|---|
| MPI | fixed | fixed | 1.12 | 0.13 | 1 |
| MNI | fixed | fixed | 0.74 | 0.13 | 1 |
| MP1 | 0.15 to 1.2 | 0.13 to 6 | 0.16 | 0.32 | 1 |
| MN1 | 0.15 to 1.2 | 0.13 to 1 | 0.23 | 0.28 | 1 |
| MPT | 0.15 to 2.4 | 0.13 to 6 | 1.62 | 0.18 | 6 |
| MNF | 0.15 to 1.2 | 0.13 to 6 | 0.25 | 0.56 | 1 |
| MP2 | 0.15 to 1.8 | 0.13 to 1 | 0.66 | 0.265 | 3 |
| MN2 | 0.15 to 1.2 | 0.13 to 1 | 0.26 | 0.18 | 1 |
| MPO | fixed | fixed | 1.12 | 0.13 | 1 |
| MNO | fixed | fixed | 0.74 | 0.13 | 1 |

## Figures of the best candidate

| figure | value | limit |
|---|---|---|
| delay, rising input, typ_1p20V_25C | 763.5 ps | 750 ps within 2% |
| delay, falling input, typ_1p20V_25C | 738.0 ps | 750 ps within 2% |
| mean delay, typ_1p20V_25C | 750.8 ps | |
| slower edge over faster, typ_1p20V_25C | 1.035 | |
| delay, rising input, slow_1p08V_125C | 1311.0 ps | |
| delay, falling input, slow_1p08V_125C | 1286.5 ps | |
| slower edge over faster, slow_1p08V_125C | 1.019 | at most 1.30 |
| charge per input pulse | 42.99 fC | smallest |
| over- or undershoot | 0.086 V (ab) | 0.1 V |
| distance from rail at t_max | 0.09% of VDD (no) | 5% |
| move under a 0.2 V bulk step | 2.49% of VDD (no) | 10% |
| output toggles under the bulk steps | 0 | 0 |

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
| 23 | 1728 | 48.16 |
| 24 | 1800 | 48.16 |
| 25 | 1872 | 48.16 |
| 26 | 1944 | 48.16 |
| 27 | 2016 | 48.16 |
| 28 | 2088 | 48.16 |
| 29 | 2160 | 48.16 |
| 30 | 2232 | 48.16 |
| 31 | 2304 | 48.16 |
| 32 | 2376 | 48.16 |
| 33 | 2448 | 48.16 |
| 34 | 2520 | 48.16 |
| 35 | 2592 | 48.16 |
| 36 | 2664 | 47.22 |
| 37 | 2736 | 47.22 |
| 38 | 2808 | 47.22 |
| 39 | 2880 | 44.59 |
| 40 | 2952 | 42.99 |

## Area

| cell | width (um) | height (um) | sites | area (um2) |
|---|---|---|---|---|
| obp_dly_d750 | 11.04 | 3.78 | 23 | 41.73 |
| sg13g2_dlygate4sd3_1 | 4.32 | 3.78 | 9 | 16.33 |

The first row is the cell as its macro draws these sizes, in build/sizing/obp_dly_d750/drawn.
