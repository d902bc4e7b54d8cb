# Sizing run of obp_ref_chain

obp_ref_chain was sized by `python -m obpulse.sizing obp_ref_chain --target-ps 1500 --name obp_ref_chain_d1500 --keep-refused --seeded --extracted build/sizing/wiring/obp_ref_chain_d1500_pass1.spice --workers 4` for a delay of 1500 ps on both edges (the delay after a rising and after a falling input edge, each within 2%) at typ_1p20V_25C, with an input slew of 18.6 ps and 10 fF on X. Candidates inside that band are run again at slow_1p08V_125C, where the slower edge may be at most 1.30 times the faster. The objective is the charge drawn from VDD per input pulse. Each candidate was simulated on the schematic, with its sizes put on the pcell grid, the pcell's drain and source areas and perimeters, and the bulks driven as their own nodes.

| setting | value |
|---|---|
| seed | 1 |
| population | 6 per variable (48 candidates) |
| generations | 40 |
| first generation | latin hypercube, with the sizes of cells/obp_ref_chain_d1500/obp_ref_chain_d1500.spice before the run as one member |
| evaluations | 1968 (distinct decoded candidates) |
| failed simulations | measure 243 |
| refusals by limit | disturbance 413, falling edge 1666, overshoot 1725, rising edge 1663, settle 1135 |
| t_max | 2 ns |
| wiring | 15 capacitors of obp_ref_chain_d1500_pass1.spice (SHA-256 bd4c1b9f351c), devices with the kit's post-layout option |
| wall time | 4.0 min on 4 workers |
| ngspice | ngspice-45 |

## Bounds and result

| device | W range (um) | L range (um) | W (um) | L (um) | fingers |
|---|---|---|---|---|---|
| MPI | fixed | fixed | 1.12 | 0.13 | 1 |
| MNI | fixed | fixed | 0.74 | 0.13 | 1 |
| MP1 | 0.15 to 0.5 | 0.13 to 6 | 0.21 | 0.6 | 1 |
| MN1 | 0.15 to 0.5 | 0.13 to 6 | 0.23 | 1.22 | 1 |
| MP2 | 0.15 to 0.5 | 0.13 to 6 | 0.35 | 2 | 1 |
| MN2 | 0.15 to 0.5 | 0.13 to 6 | 0.27 | 1.745 | 1 |
| MPO | fixed | fixed | 1.12 | 0.13 | 1 |
| MNO | fixed | fixed | 0.74 | 0.13 | 1 |

## Figures of the best candidate

| figure | value | limit |
|---|---|---|
| delay, rising input, typ_1p20V_25C | 1441.5 ps | 1500 ps within 2% |
| delay, falling input, typ_1p20V_25C | 1501.3 ps | 1500 ps within 2% |
| mean delay, typ_1p20V_25C | 1471.4 ps | |
| slower edge over faster, typ_1p20V_25C | 1.041 | |
| slower edge over faster, slow_1p08V_125C | not run, outside the typical band | at most 1.30 |
| charge per input pulse | 48.81 fC | smallest |
| over- or undershoot | 0.248 V (y) | 0.1 V |
| distance from rail at t_max | 14.95% of VDD (y) | 5% |
| move under a 0.2 V bulk step | 4.44% of VDD (y) | 10% |
| output toggles under the bulk steps | 0 | 0 |

It breaks these limits: y goes 0.248 V outside a rail (limit 0.1 V); y is 15.0% of VDD from its rail at t_max (limit 5%); the rising input edge's delay 1441.5 ps is 3.90% under the target of 1500 ps (limit 2%).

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
| 31 | 1536 | no feasible candidate |
| 32 | 1584 | no feasible candidate |
| 33 | 1632 | no feasible candidate |
| 34 | 1680 | no feasible candidate |
| 35 | 1728 | no feasible candidate |
| 36 | 1776 | no feasible candidate |
| 37 | 1824 | no feasible candidate |
| 38 | 1872 | no feasible candidate |
| 39 | 1920 | no feasible candidate |
| 40 | 1968 | no feasible candidate |

## Area

| cell | width (um) | height (um) | sites | area (um2) |
|---|---|---|---|---|
| obp_ref_chain_d1500 | 7.68 | 3.78 | 16 | 29.03 |

The first row is the cell as its macro draws these sizes, in build/sizing/obp_ref_chain_d1500/drawn.
