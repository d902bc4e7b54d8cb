# Sizing run of obp_dly_1

obp_dly_1 was sized by `python -m obpulse.sizing obp_dly_1 --setup cells/obp_dly_1/refine.toml --extracted build/sizing/wiring/obp_dly_1.spice` for a mean delay of 350 ps (the mean of the rising and falling input edges, within 2%) at typ_1p20V_25C, with an input slew of 18.6 ps and 10 fF on X. The objective is the charge drawn from VDD per input pulse. Each candidate was simulated on the schematic, with its sizes put on the pcell grid, the pcell's drain and source areas and perimeters, and the bulks driven as their own nodes.

| setting | value |
|---|---|
| seed | 1 |
| population | 6 per variable (72 candidates) |
| generations | 40 |
| evaluations | 2952 (distinct decoded candidates) |
| failed simulations | measure 278 |
| refusals by limit | delay 2611, disturbance 203, overshoot 2110, settle 481 |
| t_max | 2 ns |
| wiring | 22 capacitors of obp_dly_1.spice (SHA-256 387aabc0c069), devices with the kit's post-layout option |
| wall time | 4.7 min on 8 workers |
| ngspice | ngspice-45 |

## Bounds and result

| device | W range (um) | L range (um) | W (um) | L (um) | fingers |
|---|---|---|---|---|---|
| MPI | fixed | fixed | 1.12 | 0.13 | 1 |
| MNI | fixed | fixed | 0.74 | 0.13 | 1 |
| MP1 | 0.3 to 0.6 | 0.13 to 6 | 0.36 | 0.15 | 2 |
| MN1 | 0.15 to 0.3 | 0.13 to 1 | 0.2 | 0.2 | 1 |
| MPT | 0.45 to 0.9 | 0.13 to 6 | 0.9 | 0.135 | 3 |
| MNF | 0.3 to 0.6 | 0.13 to 6 | 0.32 | 0.19 | 2 |
| MP2 | 0.6 to 1.2 | 0.13 to 1 | 0.76 | 0.135 | 4 |
| MN2 | 0.3 to 0.6 | 0.13 to 1 | 0.36 | 0.135 | 2 |
| MPO | fixed | fixed | 1.12 | 0.13 | 1 |
| MNO | fixed | fixed | 0.74 | 0.13 | 1 |

## Figures of the best candidate

| figure | value | limit |
|---|---|---|
| delay, rising input | 225.0 ps | |
| delay, falling input | 482.2 ps | |
| mean delay | 353.6 ps | 350 ps within 2% |
| charge per input pulse | 37.48 fC | smallest |
| over- or undershoot | 0.087 V (ab) | 0.1 V |
| distance from rail at t_max | 0.00% of VDD (po) | 5% |
| move under a 0.2 V bulk step | 1.12% of VDD (no) | 10% |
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
| 16 | 1224 | 37.95 |
| 17 | 1296 | 37.95 |
| 18 | 1368 | 37.95 |
| 19 | 1440 | 37.95 |
| 20 | 1512 | 37.95 |
| 21 | 1584 | 37.95 |
| 22 | 1656 | 37.95 |
| 23 | 1728 | 37.95 |
| 24 | 1800 | 37.95 |
| 25 | 1872 | 37.95 |
| 26 | 1944 | 37.95 |
| 27 | 2016 | 37.95 |
| 28 | 2088 | 37.95 |
| 29 | 2160 | 37.95 |
| 30 | 2232 | 37.95 |
| 31 | 2304 | 37.95 |
| 32 | 2376 | 37.95 |
| 33 | 2448 | 37.90 |
| 34 | 2520 | 37.74 |
| 35 | 2592 | 37.74 |
| 36 | 2664 | 37.74 |
| 37 | 2736 | 37.73 |
| 38 | 2808 | 37.49 |
| 39 | 2880 | 37.48 |
| 40 | 2952 | 37.48 |
