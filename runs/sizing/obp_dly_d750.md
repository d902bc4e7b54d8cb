# Sizing run of obp_dly_1

obp_dly_1 was sized by `python -m obpulse.sizing obp_dly_1 --target-ps 750 --name obp_dly_d750 --keep-refused --extracted build/sizing/wiring/obp_dly_d750.spice --workers 4` for a mean delay of 750 ps (the mean of the rising and falling input edges, within 2%) at typ_1p20V_25C, with an input slew of 18.6 ps and 10 fF on X. The objective is the charge drawn from VDD per input pulse. Each candidate was simulated on the schematic, with its sizes put on the pcell grid, the pcell's drain and source areas and perimeters, and the bulks driven as their own nodes.

| setting | value |
|---|---|
| seed | 1 |
| population | 6 per variable (72 candidates) |
| generations | 40 |
| evaluations | 2952 (distinct decoded candidates) |
| failed simulations | measure 203 |
| refusals by limit | delay 2561, disturbance 101, overshoot 2516, settle 541 |
| t_max | 2 ns |
| wiring | 22 capacitors of obp_dly_d750.spice (SHA-256 4b42b44cf09a), devices with the kit's post-layout option |
| wall time | 14.7 min on 4 workers |
| ngspice | ngspice-45 |

## Bounds and result

| device | W range (um) | L range (um) | W (um) | L (um) | fingers |
|---|---|---|---|---|---|
| MPI | fixed | fixed | 1.12 | 0.13 | 1 |
| MNI | fixed | fixed | 0.74 | 0.13 | 1 |
| MP1 | 0.15 to 1.2 | 0.13 to 6 | 0.17 | 0.4 | 1 |
| MN1 | 0.15 to 1.2 | 0.13 to 1 | 0.18 | 0.18 | 1 |
| MPT | 0.15 to 1.2 | 0.13 to 6 | 1 | 0.18 | 4 |
| MNF | 0.15 to 1.2 | 0.13 to 6 | 0.24 | 0.28 | 1 |
| MP2 | 0.15 to 1.2 | 0.13 to 1 | 0.32 | 0.32 | 2 |
| MN2 | 0.15 to 1.2 | 0.13 to 1 | 0.63 | 0.135 | 3 |
| MPO | fixed | fixed | 1.12 | 0.13 | 1 |
| MNO | fixed | fixed | 0.74 | 0.13 | 1 |

## Figures of the best candidate

| figure | value | limit |
|---|---|---|
| delay, rising input | 526.5 ps | |
| delay, falling input | 956.6 ps | |
| mean delay | 741.5 ps | 750 ps within 2% |
| charge per input pulse | 36.45 fC | smallest |
| over- or undershoot | 0.100 V (y) | 0.1 V |
| distance from rail at t_max | 0.01% of VDD (no) | 5% |
| move under a 0.2 V bulk step | 2.59% of VDD (no) | 10% |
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
| 10 | 792 | 44.41 |
| 11 | 864 | 44.41 |
| 12 | 936 | 44.41 |
| 13 | 1008 | 44.41 |
| 14 | 1080 | 44.41 |
| 15 | 1152 | 44.41 |
| 16 | 1224 | 44.41 |
| 17 | 1296 | 44.41 |
| 18 | 1368 | 44.41 |
| 19 | 1440 | 44.41 |
| 20 | 1512 | 41.77 |
| 21 | 1584 | 41.77 |
| 22 | 1656 | 41.77 |
| 23 | 1728 | 41.77 |
| 24 | 1800 | 40.12 |
| 25 | 1872 | 40.12 |
| 26 | 1944 | 39.69 |
| 27 | 2016 | 39.69 |
| 28 | 2088 | 39.69 |
| 29 | 2160 | 39.69 |
| 30 | 2232 | 39.69 |
| 31 | 2304 | 39.69 |
| 32 | 2376 | 39.69 |
| 33 | 2448 | 39.69 |
| 34 | 2520 | 38.94 |
| 35 | 2592 | 38.12 |
| 36 | 2664 | 38.12 |
| 37 | 2736 | 38.12 |
| 38 | 2808 | 38.12 |
| 39 | 2880 | 38.12 |
| 40 | 2952 | 36.45 |
