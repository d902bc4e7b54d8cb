# Sizing run of obp_dly_1

obp_dly_1 was sized by `python -m obpulse.sizing obp_dly_1 --target-ps 200 --name obp_dly_d200 --keep-refused --extracted build/sizing/wiring/obp_dly_d200.spice --workers 4` for a mean delay of 200 ps (the mean of the rising and falling input edges, within 2%) at typ_1p20V_25C, with an input slew of 18.6 ps and 10 fF on X. The objective is the charge drawn from VDD per input pulse. Each candidate was simulated on the schematic, with its sizes put on the pcell grid, the pcell's drain and source areas and perimeters, and the bulks driven as their own nodes.

| setting | value |
|---|---|
| seed | 1 |
| population | 6 per variable (72 candidates) |
| generations | 40 |
| evaluations | 2952 (distinct decoded candidates) |
| failed simulations | measure 405 |
| refusals by limit | delay 2547, disturbance 160, overshoot 2442, settle 503 |
| t_max | 2 ns |
| wiring | 22 capacitors of obp_dly_d200.spice (SHA-256 50fb46e03a48), devices with the kit's post-layout option |
| wall time | 14.3 min on 4 workers |
| ngspice | ngspice-45 |

## Bounds and result

| device | W range (um) | L range (um) | W (um) | L (um) | fingers |
|---|---|---|---|---|---|
| MPI | fixed | fixed | 1.12 | 0.13 | 1 |
| MNI | fixed | fixed | 0.74 | 0.13 | 1 |
| MP1 | 0.15 to 1.2 | 0.13 to 6 | 0.66 | 0.17 | 3 |
| MN1 | 0.15 to 1.2 | 0.13 to 1 | 0.4 | 0.225 | 2 |
| MPT | 0.15 to 1.2 | 0.13 to 6 | 1.2 | 0.135 | 4 |
| MNF | 0.15 to 1.2 | 0.13 to 6 | 0.19 | 0.16 | 1 |
| MP2 | 0.15 to 1.2 | 0.13 to 1 | 1.16 | 0.14 | 4 |
| MN2 | 0.15 to 1.2 | 0.13 to 1 | 0.36 | 0.14 | 2 |
| MPO | fixed | fixed | 1.12 | 0.13 | 1 |
| MNO | fixed | fixed | 0.74 | 0.13 | 1 |

## Figures of the best candidate

| figure | value | limit |
|---|---|---|
| delay, rising input | 200.9 ps | |
| delay, falling input | 406.1 ps | |
| mean delay | 303.5 ps | 200 ps within 2% |
| charge per input pulse | 39.24 fC | smallest |
| over- or undershoot | 0.099 V (y) | 0.1 V |
| distance from rail at t_max | 0.00% of VDD (ab) | 5% |
| move under a 0.2 V bulk step | 1.25% of VDD (no) | 10% |
| output toggles under the bulk steps | 0 | 0 |

It breaks these limits: delay 303.5 ps is 51.7% from the target (limit 2%).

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
