# Sizing run of obp_ref_chain

obp_ref_chain was sized by `python -m obpulse.sizing obp_ref_chain --seeded --extracted build/sizing/wiring/obp_ref_chain_pass0.spice --workers 4` for a delay of 350 ps on both edges (the delay after a rising and after a falling input edge, each within 2%) at typ_1p20V_25C, with an input slew of 18.6 ps and 10 fF on X. Candidates inside that band are run again at slow_1p08V_125C, where the slower edge may be at most 1.30 times the faster. The objective is the charge drawn from VDD per input pulse. Each candidate was simulated on the schematic, with its sizes put on the pcell grid, the pcell's drain and source areas and perimeters, and the bulks driven as their own nodes.

| setting | value |
|---|---|
| seed | 1 |
| population | 6 per variable (48 candidates) |
| generations | 40 |
| first generation | latin hypercube, with the schematic sizes before the run as one member |
| evaluations | 1968 (distinct decoded candidates) |
| failed simulations | measure 20 |
| refusals by limit | disturbance 32, falling edge 1786, overshoot 1935, rising edge 1787, settle 81 |
| t_max | 2 ns |
| wiring | 15 capacitors of obp_ref_chain_pass0.spice (SHA-256 d7c1cc6876ea), devices with the kit's post-layout option |
| wall time | 4.6 min on 4 workers |
| ngspice | ngspice-45 |

## Bounds and result

| device | W range (um) | L range (um) | W (um) | L (um) | fingers |
|---|---|---|---|---|---|
| MPI | fixed | fixed | 1.12 | 0.13 | 1 |
| MNI | fixed | fixed | 0.74 | 0.13 | 1 |
| MP1 | 0.15 to 0.5 | 0.13 to 6 | 0.19 | 0.32 | 1 |
| MN1 | 0.15 to 0.5 | 0.13 to 6 | 0.15 | 0.29 | 1 |
| MP2 | 0.15 to 0.5 | 0.13 to 6 | 0.48 | 0.58 | 1 |
| MN2 | 0.15 to 0.5 | 0.13 to 6 | 0.5 | 0.28 | 1 |
| MPO | fixed | fixed | 1.12 | 0.13 | 1 |
| MNO | fixed | fixed | 0.74 | 0.13 | 1 |

## Figures of the best candidate

| figure | value | limit |
|---|---|---|
| delay, rising input, typ_1p20V_25C | 354.9 ps | 350 ps within 2% |
| delay, falling input, typ_1p20V_25C | 345.2 ps | 350 ps within 2% |
| mean delay, typ_1p20V_25C | 350.1 ps | |
| slower edge over faster, typ_1p20V_25C | 1.028 | |
| delay, rising input, slow_1p08V_125C | 575.4 ps | |
| delay, falling input, slow_1p08V_125C | 556.7 ps | |
| slower edge over faster, slow_1p08V_125C | 1.034 | at most 1.30 |
| charge per input pulse | 32.19 fC | smallest |
| over- or undershoot | 0.094 V (y) | 0.1 V |
| distance from rail at t_max | 0.00% of VDD (m) | 5% |
| move under a 0.2 V bulk step | 2.19% of VDD (m) | 10% |
| output toggles under the bulk steps | 0 | 0 |

## Best charge by generation

| generation | evaluations | charge (fC) |
|---|---|---|
| 1 | 96 | 32.19 |
| 2 | 144 | 32.19 |
| 3 | 192 | 32.19 |
| 4 | 240 | 32.19 |
| 5 | 288 | 32.19 |
| 6 | 336 | 32.19 |
| 7 | 384 | 32.19 |
| 8 | 432 | 32.19 |
| 9 | 480 | 32.19 |
| 10 | 528 | 32.19 |
| 11 | 576 | 32.19 |
| 12 | 624 | 32.19 |
| 13 | 672 | 32.19 |
| 14 | 720 | 32.19 |
| 15 | 768 | 32.19 |
| 16 | 816 | 32.19 |
| 17 | 864 | 32.19 |
| 18 | 912 | 32.19 |
| 19 | 960 | 32.19 |
| 20 | 1008 | 32.19 |
| 21 | 1056 | 32.19 |
| 22 | 1104 | 32.19 |
| 23 | 1152 | 32.19 |
| 24 | 1200 | 32.19 |
| 25 | 1248 | 32.19 |
| 26 | 1296 | 32.19 |
| 27 | 1344 | 32.19 |
| 28 | 1392 | 32.19 |
| 29 | 1440 | 32.19 |
| 30 | 1488 | 32.19 |
| 31 | 1536 | 32.19 |
| 32 | 1584 | 32.19 |
| 33 | 1632 | 32.19 |
| 34 | 1680 | 32.19 |
| 35 | 1728 | 32.19 |
| 36 | 1776 | 32.19 |
| 37 | 1824 | 32.19 |
| 38 | 1872 | 32.19 |
| 39 | 1920 | 32.19 |
| 40 | 1968 | 32.19 |

## Area

| cell | width (um) | height (um) | sites | area (um2) |
|---|---|---|---|---|
| obp_ref_chain | 5.28 | 3.78 | 11 | 19.96 |

The first row is the cell as its macro draws these sizes, in build/sizing/obp_ref_chain/drawn.
