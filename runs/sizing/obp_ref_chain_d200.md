# Sizing run of obp_ref_chain

obp_ref_chain was sized by `python -m obpulse.sizing obp_ref_chain --target-ps 200 --name obp_ref_chain_d200 --keep-refused --seeded --extracted build/sizing/wiring/obp_ref_chain_d200_pass1.spice --workers 4` for a delay of 200 ps on both edges (the delay after a rising and after a falling input edge, each within 2%) at typ_1p20V_25C, with an input slew of 18.6 ps and 10 fF on X. Candidates inside that band are run again at slow_1p08V_125C, where the slower edge may be at most 1.30 times the faster. The objective is the charge drawn from VDD per input pulse. Each candidate was simulated on the schematic, with its sizes put on the pcell grid, the pcell's drain and source areas and perimeters, and the bulks driven as their own nodes.

| setting | value |
|---|---|
| seed | 1 |
| population | 6 per variable (48 candidates) |
| generations | 40 |
| first generation | latin hypercube, with the sizes of cells/obp_ref_chain_d200/obp_ref_chain_d200.spice before the run as one member |
| evaluations | 1967 (distinct decoded candidates) |
| failed simulations | measure 19 |
| refusals by limit | disturbance 56, falling edge 1665, overshoot 1657, rising edge 1629, settle 121 |
| t_max | 2 ns |
| wiring | 15 capacitors of obp_ref_chain_d200_pass1.spice (SHA-256 94b7bd785d6f), devices with the kit's post-layout option |
| wall time | 4.3 min on 4 workers |
| ngspice | ngspice-45 |

## Bounds and result

| device | W range (um) | L range (um) | W (um) | L (um) | fingers |
|---|---|---|---|---|---|
| MPI | fixed | fixed | 1.12 | 0.13 | 1 |
| MNI | fixed | fixed | 0.74 | 0.13 | 1 |
| MP1 | 0.15 to 0.5 | 0.13 to 6 | 0.16 | 0.16 | 1 |
| MN1 | 0.15 to 0.5 | 0.13 to 6 | 0.18 | 0.135 | 1 |
| MP2 | 0.15 to 0.5 | 0.13 to 6 | 0.29 | 0.24 | 1 |
| MN2 | 0.15 to 0.5 | 0.13 to 6 | 0.17 | 0.255 | 1 |
| MPO | fixed | fixed | 1.12 | 0.13 | 1 |
| MNO | fixed | fixed | 0.74 | 0.13 | 1 |

## Figures of the best candidate

| figure | value | limit |
|---|---|---|
| delay, rising input, typ_1p20V_25C | 198.4 ps | 200 ps within 2% |
| delay, falling input, typ_1p20V_25C | 201.9 ps | 200 ps within 2% |
| mean delay, typ_1p20V_25C | 200.2 ps | |
| slower edge over faster, typ_1p20V_25C | 1.018 | |
| delay, rising input, slow_1p08V_125C | 333.7 ps | |
| delay, falling input, slow_1p08V_125C | 319.9 ps | |
| slower edge over faster, slow_1p08V_125C | 1.043 | at most 1.30 |
| charge per input pulse | 26.80 fC | smallest |
| over- or undershoot | 0.098 V (m) | 0.1 V |
| distance from rail at t_max | 0.00% of VDD (m) | 5% |
| move under a 0.2 V bulk step | 0.74% of VDD (m) | 10% |
| output toggles under the bulk steps | 0 | 0 |

## Best charge by generation

| generation | evaluations | charge (fC) |
|---|---|---|
| 1 | 96 | 27.55 |
| 2 | 144 | 27.55 |
| 3 | 192 | 27.55 |
| 4 | 240 | 27.55 |
| 5 | 288 | 27.55 |
| 6 | 336 | 27.55 |
| 7 | 384 | 27.55 |
| 8 | 431 | 27.55 |
| 9 | 479 | 27.55 |
| 10 | 527 | 27.55 |
| 11 | 575 | 27.55 |
| 12 | 623 | 27.55 |
| 13 | 671 | 27.55 |
| 14 | 719 | 27.55 |
| 15 | 767 | 27.55 |
| 16 | 815 | 27.55 |
| 17 | 863 | 27.26 |
| 18 | 911 | 27.26 |
| 19 | 959 | 27.26 |
| 20 | 1007 | 27.26 |
| 21 | 1055 | 27.26 |
| 22 | 1103 | 27.26 |
| 23 | 1151 | 27.26 |
| 24 | 1199 | 27.26 |
| 25 | 1247 | 27.26 |
| 26 | 1295 | 27.26 |
| 27 | 1343 | 27.26 |
| 28 | 1391 | 27.26 |
| 29 | 1439 | 27.26 |
| 30 | 1487 | 26.93 |
| 31 | 1535 | 26.93 |
| 32 | 1583 | 26.93 |
| 33 | 1631 | 26.80 |
| 34 | 1679 | 26.80 |
| 35 | 1727 | 26.80 |
| 36 | 1775 | 26.80 |
| 37 | 1823 | 26.80 |
| 38 | 1871 | 26.80 |
| 39 | 1919 | 26.80 |
| 40 | 1967 | 26.80 |

## Area

| cell | width (um) | height (um) | sites | area (um2) |
|---|---|---|---|---|
| obp_ref_chain_d200 | 4.80 | 3.78 | 10 | 18.14 |

The first row is the cell as its macro draws these sizes, in build/sizing/obp_ref_chain_d200/drawn.
