# Sizing run of obp_dly_1

obp_dly_1 was sized by `python -m obpulse.sizing obp_dly_1 --setup cells/obp_dly_1/refine.toml --seeded --extracted build/sizing/wiring/obp_dly_1_pass4.spice` for a delay of 350 ps on both edges (the delay after a rising and after a falling input edge, each within 2%) at typ_1p20V_25C, with an input slew of 18.6 ps and 10 fF on X. Candidates inside that band are run again at slow_1p08V_125C, where the slower edge may be at most 1.30 times the faster. The objective is the charge drawn from VDD per input pulse. Each candidate was simulated on the schematic, with its sizes put on the pcell grid, the pcell's drain and source areas and perimeters, and the bulks driven as their own nodes.

| setting | value |
|---|---|
| seed | 1 |
| population | 6 per variable (72 candidates) |
| generations | 40 |
| first generation | latin hypercube, with the sizes of cells/obp_dly_1/obp_dly_1.spice before the run as one member |
| evaluations | 2952 (distinct decoded candidates) |
| failed simulations | none |
| refusals by limit | falling edge 2951, overshoot 1125, rising edge 2684, settle 3 |
| t_max | 2 ns |
| wiring | 22 capacitors of obp_dly_1_pass4.spice (SHA-256 ed6c192983d8), devices with the kit's post-layout option |
| wall time | 5.2 min on 8 workers |
| ngspice | ngspice-45 |

## Bounds and result

| device | W range (um) | L range (um) | W (um) | L (um) | fingers |
|---|---|---|---|---|---|
| MPI | fixed | fixed | 1.12 | 0.13 | 1 |
| MNI | fixed | fixed | 0.74 | 0.13 | 1 |
| MP1 | 0.3 to 0.6 | 0.13 to 1 | 0.36 | 0.19 | 2 |
| MN1 | 0.15 to 0.3 | 0.13 to 0.5 | 0.3 | 0.15 | 1 |
| MPT | 1.05 to 2.1 | 0.13 to 0.5 | 2.1 | 0.13 | 7 |
| MNF | 0.3 to 0.6 | 0.13 to 1 | 0.3 | 0.13 | 2 |
| MP2 | 0.9 to 1.8 | 0.13 to 0.5 | 1.8 | 0.13 | 6 |
| MN2 | 0.15 to 0.3 | 0.13 to 0.6 | 0.27 | 0.17 | 1 |
| MPO | fixed | fixed | 1.12 | 0.13 | 1 |
| MNO | fixed | fixed | 0.74 | 0.13 | 1 |

## Figures of the best candidate

| figure | value | limit |
|---|---|---|
| delay, rising input, typ_1p20V_25C | 355.1 ps | 350 ps within 2% |
| delay, falling input, typ_1p20V_25C | 352.8 ps | 350 ps within 2% |
| mean delay, typ_1p20V_25C | 354.0 ps | |
| slower edge over faster, typ_1p20V_25C | 1.006 | |
| delay, rising input, slow_1p08V_125C | 598.0 ps | |
| delay, falling input, slow_1p08V_125C | 697.8 ps | |
| slower edge over faster, slow_1p08V_125C | 1.167 | at most 1.30 |
| charge per input pulse | 44.02 fC | smallest |
| over- or undershoot | 0.086 V (ab) | 0.1 V |
| distance from rail at t_max | 0.00% of VDD (y) | 5% |
| move under a 0.2 V bulk step | 1.83% of VDD (no) | 10% |
| output toggles under the bulk steps | 0 | 0 |

## Best charge by generation

| generation | evaluations | charge (fC) |
|---|---|---|
| 1 | 144 | 44.02 |
| 2 | 216 | 44.02 |
| 3 | 288 | 44.02 |
| 4 | 360 | 44.02 |
| 5 | 432 | 44.02 |
| 6 | 504 | 44.02 |
| 7 | 576 | 44.02 |
| 8 | 648 | 44.02 |
| 9 | 720 | 44.02 |
| 10 | 792 | 44.02 |
| 11 | 864 | 44.02 |
| 12 | 936 | 44.02 |
| 13 | 1008 | 44.02 |
| 14 | 1080 | 44.02 |
| 15 | 1152 | 44.02 |
| 16 | 1224 | 44.02 |
| 17 | 1296 | 44.02 |
| 18 | 1368 | 44.02 |
| 19 | 1440 | 44.02 |
| 20 | 1512 | 44.02 |
| 21 | 1584 | 44.02 |
| 22 | 1656 | 44.02 |
| 23 | 1728 | 44.02 |
| 24 | 1800 | 44.02 |
| 25 | 1872 | 44.02 |
| 26 | 1944 | 44.02 |
| 27 | 2016 | 44.02 |
| 28 | 2088 | 44.02 |
| 29 | 2160 | 44.02 |
| 30 | 2232 | 44.02 |
| 31 | 2304 | 44.02 |
| 32 | 2376 | 44.02 |
| 33 | 2448 | 44.02 |
| 34 | 2520 | 44.02 |
| 35 | 2592 | 44.02 |
| 36 | 2664 | 44.02 |
| 37 | 2736 | 44.02 |
| 38 | 2808 | 44.02 |
| 39 | 2880 | 44.02 |
| 40 | 2952 | 44.02 |

## Area

| cell | width (um) | height (um) | sites | area (um2) |
|---|---|---|---|---|
| obp_dly_1 | 12.48 | 3.78 | 26 | 47.17 |
| sg13g2_dlygate4sd3_1 | 4.32 | 3.78 | 9 | 16.33 |

The first row is the cell as its macro draws these sizes, in build/sizing/obp_dly_1/drawn.
