# Sizing run of obp_ref_chain

obp_ref_chain was sized by `python -m obpulse.sizing obp_ref_chain --extracted build/sizing/wiring/obp_ref_chain.spice` for a mean delay of 350 ps (the mean of the rising and falling input edges, within 2%) at typ_1p20V_25C, with an input slew of 18.6 ps and 10 fF on X. The objective is the charge drawn from VDD per input pulse. Each candidate was simulated on the schematic, with its sizes put on the pcell grid, the pcell's drain and source areas and perimeters, and the bulks driven as their own nodes.

| setting | value |
|---|---|
| seed | 1 |
| population | 6 per variable (48 candidates) |
| generations | 40 |
| evaluations | 1967 (distinct decoded candidates) |
| failed simulations | measure 31 |
| refusals by limit | delay 1707, disturbance 56, overshoot 1924, settle 154 |
| t_max | 2 ns |
| wiring | 15 capacitors of obp_ref_chain.spice (SHA-256 0fed19931fc3), devices with the kit's post-layout option |
| wall time | 5.5 min on 8 workers |
| ngspice | ngspice-45 |

## Bounds and result

| device | W range (um) | L range (um) | W (um) | L (um) | fingers |
|---|---|---|---|---|---|
| MPI | fixed | fixed | 1.12 | 0.13 | 1 |
| MNI | fixed | fixed | 0.74 | 0.13 | 1 |
| MP1 | 0.15 to 0.5 | 0.13 to 6 | 0.16 | 0.32 | 1 |
| MN1 | 0.15 to 0.5 | 0.13 to 6 | 0.17 | 0.26 | 1 |
| MP2 | 0.15 to 0.5 | 0.13 to 6 | 0.495 | 0.535 | 1 |
| MN2 | 0.15 to 0.5 | 0.13 to 6 | 0.43 | 0.285 | 1 |
| MPO | fixed | fixed | 1.12 | 0.13 | 1 |
| MNO | fixed | fixed | 0.74 | 0.13 | 1 |

## Figures of the best candidate

| figure | value | limit |
|---|---|---|
| delay, rising input | 385.7 ps | |
| delay, falling input | 312.1 ps | |
| mean delay | 348.9 ps | 350 ps within 2% |
| charge per input pulse | 32.12 fC | smallest |
| over- or undershoot | 0.094 V (y) | 0.1 V |
| distance from rail at t_max | 0.00% of VDD (m) | 5% |
| move under a 0.2 V bulk step | 2.18% of VDD (m) | 10% |
| output toggles under the bulk steps | 0 | 0 |

## Best charge by generation

| generation | evaluations | charge (fC) |
|---|---|---|
| 1 | 96 | no feasible candidate |
| 2 | 144 | no feasible candidate |
| 3 | 192 | no feasible candidate |
| 4 | 240 | no feasible candidate |
| 5 | 288 | no feasible candidate |
| 6 | 336 | no feasible candidate |
| 7 | 384 | no feasible candidate |
| 8 | 432 | no feasible candidate |
| 9 | 480 | no feasible candidate |
| 10 | 528 | no feasible candidate |
| 11 | 576 | no feasible candidate |
| 12 | 624 | no feasible candidate |
| 13 | 672 | no feasible candidate |
| 14 | 720 | no feasible candidate |
| 15 | 768 | no feasible candidate |
| 16 | 816 | no feasible candidate |
| 17 | 864 | no feasible candidate |
| 18 | 912 | no feasible candidate |
| 19 | 960 | no feasible candidate |
| 20 | 1008 | no feasible candidate |
| 21 | 1056 | no feasible candidate |
| 22 | 1104 | no feasible candidate |
| 23 | 1152 | no feasible candidate |
| 24 | 1200 | no feasible candidate |
| 25 | 1248 | no feasible candidate |
| 26 | 1296 | no feasible candidate |
| 27 | 1344 | no feasible candidate |
| 28 | 1392 | no feasible candidate |
| 29 | 1440 | no feasible candidate |
| 30 | 1488 | no feasible candidate |
| 31 | 1536 | 32.12 |
| 32 | 1584 | 32.12 |
| 33 | 1631 | 32.12 |
| 34 | 1679 | 32.12 |
| 35 | 1727 | 32.12 |
| 36 | 1775 | 32.12 |
| 37 | 1823 | 32.12 |
| 38 | 1871 | 32.12 |
| 39 | 1919 | 32.12 |
| 40 | 1967 | 32.12 |
