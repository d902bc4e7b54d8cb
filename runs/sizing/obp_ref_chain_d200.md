# Sizing run of obp_ref_chain

obp_ref_chain was sized by `python -m obpulse.sizing obp_ref_chain --target-ps 200 --name obp_ref_chain_d200 --keep-refused --workers 4 --extracted build/sizing/wiring/obp_ref_chain.spice` for a mean delay of 200 ps (the mean of the rising and falling input edges, within 2%) at typ_1p20V_25C, with an input slew of 18.6 ps and 10 fF on X. The objective is the charge drawn from VDD per input pulse. Each candidate was simulated on the schematic, with its sizes put on the pcell grid, the pcell's drain and source areas and perimeters, and the bulks driven as their own nodes.

| setting | value |
|---|---|
| seed | 1 |
| population | 6 per variable (48 candidates) |
| generations | 40 |
| evaluations | 1968 (distinct decoded candidates) |
| failed simulations | measure 41 |
| refusals by limit | delay 1632, disturbance 89, overshoot 1625, settle 198 |
| t_max | 2 ns |
| wiring | 15 capacitors of obp_ref_chain.spice (SHA-256 0fed19931fc3), devices with the kit's post-layout option |
| wall time | 8.9 min on 4 workers |
| ngspice | ngspice-45 |

## Bounds and result

| device | W range (um) | L range (um) | W (um) | L (um) | fingers |
|---|---|---|---|---|---|
| MPI | fixed | fixed | 1.12 | 0.13 | 1 |
| MNI | fixed | fixed | 0.74 | 0.13 | 1 |
| MP1 | 0.15 to 0.5 | 0.13 to 6 | 0.18 | 0.135 | 1 |
| MN1 | 0.15 to 0.5 | 0.13 to 6 | 0.17 | 0.135 | 1 |
| MP2 | 0.15 to 0.5 | 0.13 to 6 | 0.16 | 0.195 | 1 |
| MN2 | 0.15 to 0.5 | 0.13 to 6 | 0.18 | 0.24 | 1 |
| MPO | fixed | fixed | 1.12 | 0.13 | 1 |
| MNO | fixed | fixed | 0.74 | 0.13 | 1 |

## Figures of the best candidate

| figure | value | limit |
|---|---|---|
| delay, rising input | 175.0 ps | |
| delay, falling input | 222.9 ps | |
| mean delay | 198.9 ps | 200 ps within 2% |
| charge per input pulse | 26.79 fC | smallest |
| over- or undershoot | 0.094 V (m) | 0.1 V |
| distance from rail at t_max | 0.00% of VDD (y) | 5% |
| move under a 0.2 V bulk step | 0.65% of VDD (y) | 10% |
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
| 8 | 432 | 28.73 |
| 9 | 480 | 28.73 |
| 10 | 528 | 28.73 |
| 11 | 576 | 28.73 |
| 12 | 624 | 28.68 |
| 13 | 672 | 28.22 |
| 14 | 720 | 28.22 |
| 15 | 768 | 28.21 |
| 16 | 816 | 28.21 |
| 17 | 864 | 27.32 |
| 18 | 912 | 27.32 |
| 19 | 960 | 27.15 |
| 20 | 1008 | 27.15 |
| 21 | 1056 | 27.15 |
| 22 | 1104 | 27.15 |
| 23 | 1152 | 26.88 |
| 24 | 1200 | 26.88 |
| 25 | 1248 | 26.88 |
| 26 | 1296 | 26.88 |
| 27 | 1344 | 26.88 |
| 28 | 1392 | 26.88 |
| 29 | 1440 | 26.88 |
| 30 | 1488 | 26.88 |
| 31 | 1536 | 26.88 |
| 32 | 1584 | 26.79 |
| 33 | 1632 | 26.79 |
| 34 | 1680 | 26.79 |
| 35 | 1728 | 26.79 |
| 36 | 1776 | 26.79 |
| 37 | 1824 | 26.79 |
| 38 | 1872 | 26.79 |
| 39 | 1920 | 26.79 |
| 40 | 1968 | 26.79 |
