# obpulse

obpulse is a library of pulse-clocked flip-flops, pulse generators and delay cells for IHP SG13G2, built on the break-before-make (BBM) inverter of "Break-before-Make CMOS Inverter for Power-Efficient Delay Implementation". The cells sit in the 3.78 um rows of sg13g2_stdcell (9 tracks of 0.42 um, a 0.48 um site, rails and pins on Metal1), so they abut the kit's cells and can be placed beside them without a new floorplan.

Every cell is rebuilt from source on each run. A KLayout Ruby macro draws the layout from the kit's PCells (SG13_dev), a Python 3.11 driver runs it in batch, and the `signoff` command judges the result. The LEF abstract is written from the layout, with the antenna gate and diffusion areas of each pin taken from the netlist that `signoff extract` writes. The same extracted netlist is characterised with ngspice at the two corners of the specification, and Liberty, Verilog and a datasheet page are written from those results.

## Set-up

The machine must provide the IHP SG13G2 PDK under `$PDK_ROOT` (default `/opt/pdk`), KLayout, Magic, Netgen, ngspice, OpenROAD (read by the LEF tests), OpenSTA (`sta`), Yosys and Icarus Verilog (read by the Liberty and Verilog tests), Python 3.11 and the `signoff` command. `signoff` is the project's sign-off tool and is not part of this repository. Only a last line of `SIGNOFF PASS` from it is signed off. `SIGNOFF OPEN` means that every failing item is listed in `signoff/pending`.

    make          # builds every listed cell and its views, then runs signoff run signoff/obpulse.toml,
                  # and builds the study cells and runs signoff run signoff/study.toml
    make test     # runs the unit tests, then the same as make
    make views    # copies the rebuilt LEF, Liberty, Verilog, datasheets and study over the committed ones

The Python packages are pinned in `requirements.txt` and installed into `build/venv`. `.ci/run` installs the Debian packages and the virtual environment and then runs `make test`.

Liberty is written and read with liberty-parser (PyPI), which serves both directions. The library header is written as plain text, because liberty-parser puts every attribute ahead of the groups and `default_operating_conditions` must follow the `operating_conditions` group that it names.

Extraction uses Magic through `signoff extract`, which writes the netlist that every characterisation run must simulate. klayout-pex, the other extractor that the specification allows, is served here only for Python 3.12, so it is not used.

## Cells

| cell | function | state |
|---|---|---|
| obp_dly_1 | X follows A after the BBM delay (PtNf form, with unit inverters at input and output) | sized, drawn and characterised; drc, abutment, lvs, pex, lef, original, liberty, logic, arcs, spec and rebuilt pass |
| obp_pgen_1 | one positive pulse on P for each rising edge of CLK, for clocking the kit's latches | sized, drawn and characterised; drc, abutment, lvs, pex, lef, original, liberty, spec (its bench in place of logic and arcs), faults and rebuilt pass, apart from the pending least CLK time row |

Each cell has a datasheet page in `doc/cells/`. The other cells of the plan, the routed block and the demonstrator are not built yet. Each is a row of `signoff/pending`, which CI prints.

## Pulse generator

obp_pgen_1 is the leading-edge pulse generator of section 9 of the paper. A BBM stage splits the inverted clock into two nodes. MP1 pulls pint high and MN1 pulls n low, both gated by CLK, and the feedback NMOS MFB, gated by P, joins pint to n. The precharge PMOS MPC restores n while CLK is low. A NAND2 of CLK and pint drives PB, and an inverter of four fingers drives P. When CLK rises, n falls while pint is still high, so P rises. P turns MFB on, pint discharges into n, and P falls again. The inner node p of the paper is named pint in every netlist, label and bench, because SPICE folds case and would merge it with the pin P.

A weak keeper MK (0.15 by 1 um), gated by PB, holds pint to n for the rest of the high phase, so a clock stopped high does not let leakage lift pint to the NAND2 threshold. MP1 and MPC are driven by CLK itself. On a falling CLK edge the keeper holds pint to n while MN1 holds n low, and the NAND2 reads CLK low before MP1 can lift pint past its threshold, so no delayed copy of CLK is needed (`runs/review/pgen_falling.sp`).

P clocks kit latches, and sg13g2_dlhrq_1 is the named receiving latch. Its GATE pin is budgeted at 2.81 fF, the top of its rise_capacitance_range in the kit's typical Liberty, so eight latches and 16 fF of wiring make the 39 fF target load. The pulse width must lie inside a window of each corner. `python -m obpulse.window` (`make window`) finds the shortest pulse on GATE that writes sg13g2_dlhrq_1 and holds, with GATE driven by the kit's sg13g2_inv_4 and loaded with the max_capacitance of P. The lower end of the window is 1.5 times that pulse and the upper end 2.5 times the lower end. The driver takes an 18.6 ps input edge, because P gets its edges from the output stage whatever the CLK slew.

| corner | shortest writing pulse | lower end | upper end |
|---|---|---|---|
| typ_1p20V_25C | 96.67 ps | 145.01 ps | 362.51 ps |
| slow_1p08V_125C | 156.45 ps | 234.68 ps | 586.69 ps |

These figures are from run `window obp_pgen_1 dlhrq fa87af2ad2f9 inv4 f03a1798a7fa ngspice-45` (`build/window/obp_pgen_1.json`).

The cell has no static logic, so signoff judges it by the bench `benches/pgen.sp` in place of its logic and arcs checks. The deck runs three instances of obp_pgen_1, each on its own supply, through two runs of CLK edges (straight ramps at 18.6 and 329.4 ps CLK slew, the CLK max_transition of the specification) and a run with CLK held high for 100 us.

| instance | CLK | P |
|---|---|---|
| xbare | the ramp | unloaded |
| xload | the ramp | max_capacitance: eight sg13g2_dlhrq_1 and a capacitor of the rest |
| xkit | the ramp through sg13g2_buf_1, whose output is loaded so that its edge takes just under 329.4 ps 20-80 | as xload |

Each GATE pin counts at the rise_capacitance of the kit Liberty of the corner (2.587 fF typical, 2.425 fF slow), so the capacitor is the most wiring that STA admits under max_capacitance. A kit buffer's edge reaches VDD later than a straight ramp of the same 20-80 time, and so ends the pulse later. `python -m obpulse.bench pgen` reads the raw files and prints the figures of these rows, each binding at both corners on the extracted netlist. It refuses a run whose wiring on P differs from max_capacitance less the corner's GATE pins by more than 0.01 fF, and a buffered CLK edge over 329.4 ps 20-80. The settling and idle high rows of each instance count from the crossing of its own CLK.

| row | figure | limit |
|---|---|---|
| pgen_width_lower, pgen_width_upper | narrowest and widest pulse of P at 50 %, at no load and at max_capacitance, both CLK slews, over the window's ends | at least 1, at most 1 |
| pgen_load_peak | least peak of P at max_capacitance | at least 0.9 of VDD |
| pgen_written | the latches take a new D on each pulse and keep it after D returns | 1 |
| pgen_falling_edge, pgen_falling_edge_q | peak of P after a falling CLK edge, and latch outputs that move | at most 0.1 of VDD, 0 |
| pgen_idle_high, pgen_idle_high_q, pgen_idle_high_current | peak of P and latch outputs while CLK is high for 100 us with D toggled, and the supply current then over that with CLK low | at most 0.1 of VDD, 0, at most 10 |
| pgen_restore | distance of n from VDD just before each rising CLK edge | at most 0.05 of VDD |
| pgen_rail_bounce, pgen_rail_bounce_toggles | move of pint, n, PB and P against their own rails when VDD or VSS steps by 0.1 V, and crossings of P and latch outputs | at most 0.1 of VDD, 0 |
| pgen_overshoot, pgen_settling | excursion outside the rails after a CLK edge, and distance from the rail 1 ns after it | at most 0.10 V, at most 0.05 of VDD |

nx, the node between the stacked devices of the NAND2, floats at about VDD less a threshold while CLK is high. It holds no level and has no rail to settle to, so it is left out of the settling and rail bounce rows and its move under the rail bounce is printed as a stretch row. The charge per CLK cycle and the narrowest and widest pulse are printed as stretch rows too.

The bench `benches/pgen_min_pulse.sp` holds obp_pgen_1 to the least CLK high and low time that its Liberty states (the min_pulse_width of CLK). It runs four instances, each on its own CLK with the load of xload, and each holds one CLK phase at the time that Liberty states for the corner and slew:

| instance | short phase | CLK slew |
|---|---|---|
| xhigh_fast | high, after a long low phase | 18.6 ps |
| xhigh_slow | high, after a long low phase | 329.4 ps |
| xlow_fast | low, after at least 5 ns high | 18.6 ps |
| xlow_slow | low, after at least 5 ns high | 329.4 ps |

The latches take 1 over a stored 0 on the pulse of the first short phase. A full pulse then stores 1, and the latches take 0 on the pulse of the second short phase. Times are measured at 50 % from CLK crossing to CLK crossing on straight ramps, and a phase shorter than its ramp (31 ps for 18.6 ps, 549 ps for 329.4 ps) turns where its two ramps meet, short of the rail. A short high phase ends the pulse through the NAND2, and a short low phase leaves n unrestored.

`python -m obpulse.bench pgen_min_pulse` reads the times from the corner's Liberty (`build/lib/obp_CORNER.lib`) at the case's slew, which must be a point of the table's index. It refuses a run whose CLK phase differs from that time by more than 1 ps, whose CLK edges are more than 1 ps off the slew, or whose wiring on P is not that of the pgen bench. It prints `written = 1` (row pgen_min_pulse_written) only when every latch of every case takes the new D and holds it for 2 ns after D returns, and it prints the width and peak of each pulse of P as comments. The deck states the times by supply. When Liberty changes, the deck must be edited to match, and the post script refuses the run until it is, as its load follows max_capacitance.

At the times of the committed Liberty, `make signoff` on the commit that set the deck to them read `written = 1` at both corners, with P 222.0 to 465.8 ps wide at 50 % and peaking at 0.897 to 0.970 of VDD (`build/signoff/obpulse/spec/pgen_min_pulse/CORNER/post.log`). Where the peak bounds the search of a least time (high at 18.6 ps at both corners, low at 329.4 ps at the typical corner), this bench reads the peak up to 0.003 of VDD under the 0.9 of VDD that the search asks for, which its row does not judge.

`python -m obpulse.pulse_load` searches the largest load on P, in whole fF from the 39 fF target, at which every binding row of the runs of CLK edges still holds at both corners, and writes `runs/pgen_load.md`. It sets the load of the deck, which splits it into the GATE pins and wiring as above. The max_capacitance of P in `cells/cells.toml` and in Liberty must lie within that load. It does not run in CI.

In Liberty, P carries `pulse_clock : rise_triggered_high_pulse`, with a `combinational_rise` positive_unate arc from CLK to the start of the pulse and a `combinational_fall` negative_unate arc to its end. CLK carries a `min_pulse_width` timing group related to itself, whose `rise_constraint` and `fall_constraint` are tables of the least CLK high and low time over the CLK slew, in the kit's form for its flops (a template over `constrained_pin_transition`). OpenSTA 3.1.0 times a latch clocked by P as open from P rising to P falling only in this form and with a propagated clock (`runs/pgen_sta.md`). It makes no minimum pulse width check at a latch clocked by P, so a block that uses obp_pgen_1 needs its own check of the P fall less P rise arrival at each GATE pin against the lower end of the window. Nor does it check the least CLK high and low at obp_pgen_1 itself, in any Liberty form tried (pin attributes, `clock : true`, and tables over either index variable), while it does check them at the kit's sg13g2_dfrbpq_1. So a block must check the CLK phases at each obp_pgen_1 itself. signoff's liberty check reads this Liberty but notes that it does not check the senses and arcs of obp_pgen_1, because no state follows from a pulse output. The arc form is checked instead by `tests/results/test_obp_pgen_1.py`, which runs the OpenSTA chain of `runs/pgen_sta.md` on the built typical Liberty and refuses a latch check that is not timed against the P edges of its tables.

The datasheet page `doc/cells/obp_pgen_1.md` adds the window, a plot of CLK, pint, n and P from the bench's first run, and the clock energy per bit of obp_pgen_1 with eight sg13g2_dlhrq_1 against eight sg13g2_dfrbpq_1 in one bench (`python -m obpulse.clock_energy`, 4 ns period, D held). At the typical corner each bit behind the shared pulser draws 1.17 to 1.18 times the energy per cycle of one sg13g2_dfrbpq_1 (run `energy obp_pgen_1/typ_1p20V_25C netlist 24e064a02641 dlhrq fa87af2ad2f9 dfrbpq d26c0f2fafab ngspice-45`), and loads the clock tree with 0.11 times its CLK capacitance. A one-bit pulser clocking kit latches is a working pulsed-latch scheme but not an energy saving, as the plan expected.

## Characterisation

`python -m obpulse.characterise CELL` simulates `build/extracted/CELL.spice` with the kit's models (cornerMOSlv.lib, and cornerRES.lib and cornerCAP.lib where the corner names them) and writes `build/char/CELL/CORNER.json`. A missing netlist is an error, so `make` runs `signoff extract` first.

| corner | models | VDD | temperature | Liberty |
|---|---|---|---|---|
| typ_1p20V_25C | mos_tt | 1.20 V | 25 C | `views/lib/obp_typ_1p20V_25C.lib` |
| slow_1p08V_125C | mos_ss, res_wcs, cap_wcs | 1.08 V | 125 C | `views/lib/obp_slow_1p08V_125C.lib` |

The slow corner is not the slowest for every arc. At the slow process and supply the falling delay of obp_dly_1 grows as the temperature falls, because MPT, a PMOS whose gate is held at VSS, passes a low only down to about |Vtp|, and |Vtp| rises as the temperature falls. So the slow Liberty, at 125 C, does not bound that delay at lower temperatures, and no Liberty of this library covers the slow process and supply below 125 C. A block that uses obp_dly_1 must also be timed at its lowest operating temperature. The CLK to P delays of obp_pgen_1 grow the same way, by less.

Thresholds and units are those of the kit's Liberty: delays at 50 %, slews from 20 % to 80 %, ns, pF, pJ and pW. The input is a straight ramp whose 20 % to 80 % time is the table's slew. Each delay run carries a rising and a falling input edge, and both output edges are measured in it.

| figure | measured as |
|---|---|
| delay and slew tables | a base grid of slews 0.0186, 0.174, 0.6408 and 2.5074 ns by loads 1, 39, 108 and 300 fF, and every other index point of the kit's 7 by 7 grid that linear interpolation between its neighbours misses by more than 2 % and 1 ps |
| internal energy | VDD times the charge from VDD in each edge's window, less leakage over the window and, for a rising output, the load's CV2 |
| pin capacitance | charge into the pin over the swing, on a 0.0966 ns ramp with a 1 fF load |
| leakage | power from VDD and the input sources at the DC operating point of every input state |
| side state | for a multi-input arc, the state with the greatest delay at 0.174 ns and 39 fF |
| clock to output (flops) | as the delay tables, on CLK slews 0.0186 to 0.3294 ns, both output edges in one run |
| setup, hold, recovery and removal | on 3 by 3 slews (data 0.0186, 0.174, 0.6408 ns, CLK 0.0186, 0.174, 0.3294 ns), the data edge at which clock to output has grown by 10 %, from 12 trials and up to three finer runs of 6, read off the interpolated push-out curve; removal, where the output must not move, at a move of 10 % of VDD |
| least pulse width | CLK high, CLK low and the clear or preset, by the same sweep at 18.6 ps slews, the greater over both stored values |
| least CLK high and low (pulse generators) | a table over the CLK slew index, searched with the receiving latches on P, as below |
| leakage (flops) | each reachable state is set by a transient, and the operating point is then solved from its final net voltages |

Each run is a single-thread ngspice process in its own folder under `build/char/CELL/CORNER/runs/`, and the runs are spread over every core the process may use. The transient step is 10 ps and every measure interpolates. An ngspice error, a measure that finds no crossing, or an output that has not settled within 2 % of its rail before the next edge stops the run with a message, and nothing is written. The same netlist gives the same tables on any number of workers.

A flop is named by an `ff` entry in `cells/cells.toml` (`clocked_on`, `next_state`, and `clear` or `preset` as one pin, inverted or not), and its outputs follow IQ or IQN. Its CLK pin takes slews up to 0.3294 ns and its data, clear and preset pins up to 0.6408 ns, which Liberty states as max_transition. Internal power of flops is not characterised yet. `runs/kit_flop.md` compares the characteriser with the kit's Liberty on sg13g2_dfrbpq_1.

A pulse generator is named by a `pulse` entry (`clock`, and `type`, which is `rise_triggered_high_pulse`) in place of `function`, and its clock is its only input. Its runs take CLK slews up to 0.3294 ns, the CLK max_transition, and loads from 1 fF to the cell's max_capacitance, with the kit's load points between them kept by the bend rule. The rising CLK edge of each run gives both arcs to P, `combinational_rise` (positive_unate, cell_rise and rise_transition) to the start of the pulse and `combinational_fall` (negative_unate, cell_fall and fall_transition) to its end, and Liberty gives P `pulse_clock : rise_triggered_high_pulse` in place of a function. The rise_power of P is the energy of the whole pulse, from the rising CLK edge until P has fallen and settled, less leakage and the load's CV2, and its fall_power is 0. The falling CLK edge moves no output, and its energy at 1 fF is the fall_power of the CLK pin's own internal_power. A run stops if P never crosses 50 %, peaks below 80 %, pulses twice, crosses 50 % on the falling CLK edge or has not returned within 2 % of VSS before the next edge. `runs/pgen_sta.md` records how OpenSTA times two kit latches clocked by P.

The least CLK high and low of a pulse generator are searched at each corner and at each CLK slew of its index. P carries its max_capacitance, made of eight extracted sg13g2_dlhrq_1, whose GATE pins count at the kit Liberty's rise_capacitance of the corner, and a capacitor of the rest. Latches 1 to 4 take D and latches 5 to 8 its complement, so every trial writes both values. Each trial is a block of its own in a run. A reference pulse with long phases (1.5 ns between 50 % crossings) stores the old value, D moves, and the trial follows: a high phase of the trial time that begins with a rising CLK edge after a long low phase, or a low phase of the trial time between a long high phase and a rising CLK edge. D returns 1.2 ns after the trial edge, and the latches are read before the next block. Phases are measured between 50 % crossings of straight CLK ramps, which meet midway where a phase is shorter than a ramp. A trial works when the pulse of its rising edge meets every row below.

| criterion | figure | bound |
|---|---|---|
| (a) written | each latch after D has returned | the new value, within 10 % of VDD |
| (b) width | P at 50 %, one pulse | inside the pulse width window of the corner (`build/window/obp_pgen_1.json`) |
| (c) peak | P | at least 0.9 of VDD |
| (d) delay | CLK rising to P rising, and to P falling, at 50 % | each within 10 % of its delay after the reference edge of the same block |

Criterion (d) is the push-out bound of the flops' constraints, applied to both edges of P, because a falling CLK ramp that arrives during the pulse can end it through the NAND2 rather than MFB, later than its `combinational_fall` arc states. The search steps down from a high or low time of 1.0 ns in steps of 50 ps, one trial a round, until a trial fails. It then splits the span between the greatest failing and the least working trial into four, three trials a round, until the span is 2 ps or less, and the least working trial is the table entry. A working trial under a failing one stops the characterisation with a message, and so does a search that needs more than 32 trials.

`tests/results/` holds the checks of the characterised figures that `make` runs after characterisation. One delay and one slew of each edge must equal a deck written apart from the characteriser (`tests/cases/char/second_delay.sp`, ngspice measures) within 1 %, the pin capacitance must lie within 30 % of the gate area times the oxide capacitance of the kit's model cards plus the extracted wiring, and the energy of a rise and a fall must lie within 30 % of the CV2 of the switched nodes (gate, zero-bias junction and wiring capacitance of ab, po, no, y and X).

The least CLK high and low of obp_pgen_1 at the slow corner and 329.4 ps are simulated again in a deck written apart from the characteriser (`tests/cases/char/least_phase.sp`, with its own latches, ramps and ngspice measures). At 1.01 times the table entry of each phase the cell must meet the four criteria of the search, judged from that deck's measures, and at 0.7 times the entry it must miss one of them. The same check at the entry itself is kept as an expected failure for the low phase, whose rise of P comes 10.2 % late in that deck against 9.96 % in the characteriser's run, a difference of about 1 ps of low time.

## Sizing

Device sizes of the BBM cells and of the study references come from `python -m obpulse.sizing CELL` (`make size-CELL`), a differential-evolution loop (scipy) over ngspice at the typical corner. `cells/CELL/sizing.toml` gives the target delay, the input slew and load, the sized devices with their W and L ranges, the widest finger, and the seed, population and number of generations. The loop searches the logarithm of each size and puts every candidate on the PCell grid before it is simulated (L on 5 nm, fingers on 5 nm, and on 10 nm below 0.3 um), splitting a device into the fewest fingers that fit the cell's device rows. It runs exactly its number of generations, with one run folder and one single-thread ngspice process for each worker.

Each candidate is one transient run: a rising and a falling input edge (18.6 ps from 20 % to 80 %, 10 fF on the output), each followed, with the input held, by a 0.2 V step with 50 ps edges on the substrate and then on the NWell, which the bench drives as their own nodes.

| limit | measure | bound |
|---|---|---|
| delay | the 50 % delay after a rising and after a falling input edge, each | the target within 2 % |
| symmetry | the slower edge over the faster at the slow corner, for candidates inside the delay band | at most 1.30 |
| over- and undershoot | every inner net and the output, after each input edge | 0.10 V outside VSS and VDD |
| steady state | every net against its rail (the output against the one it must reach) at t_max after each input edge | 5 % of VDD, with t_max 2 ns for delay cells and 1 ns for pulse generators |
| bulk disturbance | every net against its level when the steps begin | 10 % of VDD, and no output crossing of VDD/2 |

Each edge binds the target on its own, because a cell that meets the mean alone can be fast on one edge and slow on the other (obp_dly_1 sized that way came out at 241 ps rising and 525 ps falling on its extracted netlist). The edge that passes a low through the triode PMOS MPT slows more at the slow corner, so candidates inside the typical band are run again at the slow corner and the ratio of their edges there is a constraint. scipy keeps an infeasible trial only where it is no worse on every constraint, so the two edges share one constraint, the distance of the worse edge from the target, and the report counts refusals on each edge apart. The objective is the charge drawn from VDD over both edges. A candidate whose run fails (an ngspice error, a missing or garbled raw file, a missing signal, an output that never switches) is counted by kind in the run's report and is never chosen.

Candidates are simulated with the drain and source areas and perimeters that the PCell draws (`pcell_grid.diffusion`, compared with drawn PCells by `tests/test_sizing.py`). The cell macros put the drain on the first pad and every second one after it, so with an even finger count the drain takes both end pads, and `pcell_grid.diffusion` gives it their area. Each finger is written as a device of its own with its share of the pads (`pcell_grid.finger_diffusion`), as the extraction writes it, because the kit's model ran obp_dly_1 5 % faster with its fingers in one device each (347.0 and 345.9 ps against 365.3 and 368.5 ps on the same bench and wiring), and `tests/results/test_obp_dly_1.py` checks that the sizing netlist of obp_dly_1 has the devices of its extraction. They are simulated with the wiring capacitors of the cell's last extraction. With that wiring the devices take the kit's post-layout option (`pre_layout=0`), as in an extracted netlist, because the kit's pre-layout option adds its own estimate of the same parasitics. On the bare schematic, the output of the unit input inverter (ab) overshoots by 0.13 V with the smallest loads, and a first run of the loop on it found no candidate within the 0.10 V limit in 32 generations. On the extracted netlist of the same cell, ab stays within 0.09 V. The sizes are then checked on the new extraction by the safeguard bench at both corners.

New sizes change the layout, and a new finger count changes its wiring most. So obp_dly_1 is sized in passes, each with the wiring of the layout of the pass before. With the delay bound on both edges, a first pass with free finger counts (`cells/obp_dly_1/sizing.toml`, then with MPT and MP2 no wider than 1.2 um) found no candidate in 40 generations, the least bad at 301.8 ps rising and 443.1 ps falling. Sweeps of single sizes on the sizing bench, run from a script outside the repository, showed that the falling edge shortens mainly with the widths of MPT and MP2, so their ranges in `sizing.toml` were raised to 2.4 and 1.8 um, and they gave start points inside the band. The loop did not improve on such a start within 40 generations, because scipy accepts an infeasible trial only where it is no worse on every constraint, so most of the population never reaches the narrow band. After the sizing bench was changed to write each finger as its own device, the cell was drawn from a start point with seven fingers of MPT and six of MP2, and the last pass ran at those finger counts on the wiring of that layout (`cells/obp_dly_1/refine.toml`, `--seeded`, which `make size-obp_dly_1` runs). It kept its start point (355.1 ps rising, 352.8 ps falling, 44.02 fC per input pulse, 1.167 between the edges at the slow corner), and `runs/sizing/obp_dly_1.md` records it. The cell drawn from it is the layout whose wiring the pass used, except that the drains of the input inverter were later joined clear of the A gate and pin, and its safeguard bench reads 354.58 and 352.43 ps on the extracted netlist. The BBM study variants had three passes with free finger counts, each on the wiring of the layout of the pass before and the last with each finger as its own device, and the chain cells, which have one finger a device, one or two passes. Each pass was seeded with the variant's sizes before it, or with those of obp_dly_1 or obp_ref_chain for the first. obp_ref_chain itself was seeded with sizes from a sweep of its four devices on the sizing bench, by the same script, because a run from its earlier sizes found none within the overshoot limit.

A pulse generator (`kind = "pulse"`, with a `[pulse]` table) is sized for the least charge per input pulse with its pulse inside the window of `build/window/obp_pgen_1.json`, narrowed by a guard of 5 % at each end. Each candidate is one transient of four instances, at 18.6 and 329.4 ps input slew, each with no load and with P at its max_capacitance of 48 fF (eight sg13g2_dlhrq_1 from `build/extracted/sg13g2_dlhrq_1.spice` and a capacitor of the rest, each GATE pin counted at 2.425 fF, the least rise_capacitance of the kit Liberty over the corners), through a rising and a falling edge and the same bulk steps. The limits are the width window, a peak of P at the largest load, P after the falling edge, and the three safeguards, with t_max counted from the input's own 50 % crossing as in the sign-off bench. The peak (0.93 of VDD against the bench's 0.9) and the settling time (0.9 ns against 1 ns) carry a margin, because the sign-off bench, with its latches writing, read P 2.6 % lower and later than the sizing bench at the same sizes, and because its xkit takes CLK from a kit buffer, which the loop does not simulate. Candidates that meet every limit at the typical corner are run again at the slow corner against its own window. The objective is the charge of the unloaded instance at 18.6 ps. With `--seeded`, the schematic's sizes before the run are one member of the first generation.

obp_pgen_1 is sized on the wiring of its last extraction. The loop's load is eight latches and a capacitor rather than a capacitor alone, because the GATE input loads P more during its edges than a capacitor of the same value would. MK is sized too, because with it fixed MP1 had to hold pint against the keeper on a slow CLK edge, injected its channel charge into pint, and no candidate kept the overshoot limit. The loop did not find candidates at max_capacitance on its own, so sweeps of single sizes on the sizing bench, run from scripts outside the repository, gave the start point. They showed that the fall of P at max_capacitance, which sets the settling row at the slow corner, shortens with a wider MNO, as long as PB, which drives MNO, still rises in time, and that wider MNA and MNB start the pulse sooner on a slow CLK edge, which keeps the narrowest pulse inside the window. The cell was drawn from that start point, and the last pass ran on the wiring of that layout (`--seeded`, 30 generations, `runs/sizing/obp_pgen_1.md`). It kept its start point, 30.98 fC per input pulse, and the cell drawn from it is the layout whose wiring the pass used. The reports of the earlier passes are not kept.

A run rewrites the sizes in `cells/CELL/CELL.spice`, notes the run there and writes `runs/sizing/CELL.md`. With `--target-ps` and `--name` it writes a study variant instead, a new schematic and a one-line macro that draws it with the cell's own layout code. `make size-study` sizes obp_dly_1 and obp_ref_chain for 200, 750 and 1500 ps, each variant from its own sizes and on the wiring of its own layout. Sizing does not run in CI.

## Comparison study

The study follows the method of Table 1 of the paper: charge drawn from the cell's own VDD per input pulse, at equal delay. `python -m obpulse.study` (`make study`) runs every study cell on its extracted netlist at both corners, driven by the extracted sg13g2_inv_1 from an 18.6 ps ramp and loaded with 10 fF, and `make study-doc` writes `doc/study.md`, which names each run.

| point | BBM cell | reference |
|---|---|---|
| 350 ps | obp_dly_1 | obp_ref_chain, and the kit's sg13g2_dlygate4sd3_1 as shipped |
| 200, 750 and 1500 ps | obp_dly_d200, obp_dly_d750, obp_dly_d1500 | obp_ref_chain_d200, obp_ref_chain_d750, obp_ref_chain_d1500 |

obp_ref_chain is the standard delay cell of Figure 9(a) of the paper, two plain inverters between the same unit inverters, sized by the same loop to the same delay. The reference cells and the study points are drawn by the same layout code and are not library cells. `signoff/study.toml` signs them off for drc, lvs, pex, lef and original as blocks, with a function bench in place of Liberty, and carries the comparisons as rows with `stretch = true`, which are printed and gate nothing.

At the typical corner (`doc/study.md`, runs `study CELL/typ_1p20V_25C netlist SHA12 ngspice-45` of the committed netlists), obp_dly_1 has delays of 358.8 ps rising and 352.6 ps falling and draws 43.96 fC per input pulse on 47.17 um2 (26 sites). obp_ref_chain has 352.5 ps mean and 32.26 fC on 19.96 um2, and sg13g2_dlygate4sd3_1 has 392.4 ps and 48.23 fC on 16.33 um2. So the BBM cell draws 9 % less charge than the kit's delay gate at about the same delay, and 36 % more than a chain of plain inverters sized by the same loop, at more than twice the area of either. Sized on both edges, it draws more charge than when it was held to the mean delay alone (38.85 fC at 241 and 525 ps), because the falling edge, which passes a low through MPT, needs MPT and MP2 more than twice as wide. At 750 ps the BBM cell draws 5 % more than the chain and at 1500 ps 25 % more. obp_dly_d200 reaches 303.0 and 349.3 ps at best, and obp_dly_d1500 and both chains at 750 and 1500 ps break the overshoot limit, so those points are the least bad candidates of their runs. The paper's 0.18 um figures are context and not a pass mark, and they are not repeated here.

## Results

| cell | size | area | wiring capacitance |
|---|---|---|---|
| obp_dly_1 | 12.48 by 3.78 um (26 sites) | 47.174 um2 | 9.650 fF |
| obp_pgen_1 | 7.68 by 3.78 um (16 sites) | 29.030 um2 | 6.614 fF |

Figures are from `make signoff` (signoff 1.6c) on the commit that moved the ab strap of obp_dly_1 clear of its A gate, read from `build/signoff/obpulse/report.json`. sg13g2_dlygate4sd3_1 is 4.32 by 3.78 um (9 sites, 16.33 um2).

| figure at 0.174 ns slew | obp_dly_1 typ | sg13g2_dlygate4sd3_1 typ | obp_dly_1 slow | sg13g2_dlygate4sd3_1 slow |
|---|---|---|---|---|
| rise delay at 10 fF | 395.5 ps | 447.0 ps | 646.2 ps | 672.7 ps |
| fall delay at 10 fF | 390.9 ps | 469.6 ps | 740.6 ps | 707.5 ps |
| rise plus fall energy at 10 fF | 38.34 fJ | 41.22 fJ | 30.73 fJ | 32.19 fJ |
| leakage, mean of states | 216.1 pW | 399.9 pW | 1274.7 pW | 1811.3 pW |

These figures are copied from `doc/cells/obp_dly_1.md`, which names the characterisation runs (`char obp_dly_1/CORNER netlist ecb786ffd62b ngspice-45`) and the kit Liberty files that they come from. The sizes are those of `runs/sizing/obp_dly_1.md`, sized for 350 ps on both edges at an 18.6 ps slew. At this slew and 10 fF the mean delay at the typical corner is 393.2 ps for obp_dly_1 and 458.3 ps for the kit cell.

The safeguard bench of obp_dly_1 (`benches/obp_dly_1_safeguards.sp`, largest time step 1 ps) gives, on the extracted netlist, an over- or undershoot of at most 0.084 V at the typical corner and 0.096 V at the slow corner (limit 0.10 V), where ab rises over VDD after a rising A edge, every node at its rail 2 ns after each edge, and a move of at most 4.5 % of VDD under a 0.1 V rail bounce (limit 10 %), with no output toggle, at both corners. The delays at 18.6 ps and 10 fF are 354.58 ps rising and 352.43 ps falling at the typical corner (1.006 between them, limit 1.10), and 597.18 and 697.16 ps at the slow corner (1.167, limit 1.30). The bench prints them as delay_rise_ps, delay_fall_ps and symmetry, and the rows symmetry_typ and symmetry_slow hold the last.

The bench of obp_pgen_1 gives these figures on its extracted netlist, from the same signoff run (`build/signoff/obpulse/spec/pgen/CORNER/post.log`), with P loaded to its max_capacitance of 48 fF, each the worst of the three instances.

| row | limit | typ_1p20V_25C | slow_1p08V_125C |
|---|---|---|---|
| narrowest pulse over the lower end | at least 1 | 1.047 (151.8 ps) | 1.064 (249.6 ps) |
| widest pulse over the upper end | at most 1 | 0.670 (242.7 ps) | 0.674 (395.5 ps) |
| peak of P at max_capacitance | at least 0.9 of VDD | 0.934 | 0.949 |
| latches written | 1 | 1 | 1 |
| peak of P after a falling CLK edge | at most 0.1 of VDD | 0.007 | 0.007 |
| peak of P while CLK is held high | at most 0.1 of VDD | 0.006 | 0.006 |
| supply current held high over CLK low | at most 10 | 1.54 | 1.10 |
| n before each rising edge | at most 0.05 of VDD | 0 | 0 |
| rail bounce of pint, n, PB and P | at most 0.1 of VDD | 0.039 | 0.050 |
| overshoot | at most 0.10 V | 0.071 V | 0.072 V |
| settling 1 ns after an edge | at most 0.05 of VDD | 0.001 | 0.013 |
| charge per CLK cycle, unloaded (stretch) | | 30.56 fC | 27.11 fC |
| rail bounce of nx (stretch) | | 0.094 | 0.107 |

The least CLK high and low of obp_pgen_1, its `min_pulse_width` tables at max_capacitance, are these, each with the criterion that its greatest failing trial missed. They are from runs `phases obp_pgen_1/typ_1p20V_25C netlist 24e064a02641 dlhrq fa87af2ad2f9 ngspice-45` and `phases obp_pgen_1/slow_1p08V_125C netlist 24e064a02641 dlhrq fa87af2ad2f9 ngspice-45`.

| CLK slew | high, typ_1p20V_25C | low, typ_1p20V_25C | high, slow_1p08V_125C | low, slow_1p08V_125C |
|---|---|---|---|---|
| 18.6 ps | 176.5 ps (c) | 149.2 ps (d) | 284.4 ps (c) | 241.4 ps (d) |
| 96.6 ps | 294.5 ps (d) | 207.8 ps (c) | 432.9 ps (d) | 303.1 ps (d) |
| 174.0 ps | 357.8 ps (d) | 274.2 ps (c) | 511.7 ps (d) | 367.2 ps (d) |
| 329.4 ps | 460.9 ps (d) | 382.0 ps (c) | 645.4 ps (d) | 501.5 ps (d) |

Where (d) binds, P falls more than 10 % late after a short high phase and rises more than 10 % late after a short low phase. The least high time at the slow corner and 329.4 ps is longer than a whole CLK ramp of that slew (549 ps). A sweep of every point in 10 ps steps from 50 ps to 1.0 ns, run from a script outside the repository on the same netlists, found at each point that every trial from the first failing trial of the search up to the table entry fails and every trial from there to 1.0 ns works. Under the first failing trial, the cell also works at high times of 200 to 210 ps (typical corner, 96.6 ps slew), 310 to 340 ps and 330 to 350 ps (slow corner, 96.6 and 174 ps), where the falling CLK edge ends the pulse through the NAND2 close enough to the time of its arcs. Those spans are not admitted by the tables.

The fault that removes MPC is caught by the restore row (n 0.236 of VDD from VDD at the slow corner), and the fault that lengthens MFB to 1 um by the upper end of the width row (1.008 of the upper end at the slow corner), both in the same run.

## Repository

| path | contents |
|---|---|
| `tech/` | `row.toml`, the row template, and `measure_row.py`, which measures it from the kit's cells |
| `ruby/` | shared layout code for the macros |
| `cells/NAME/` | schematic (`NAME.spice`) and layout macro (`NAME.rb`) of each cell |
| `cells/cells.toml` | pin directions and function of each cell |
| `cells/NAME/sizing.toml` | sizing setup of a sized cell |
| `obpulse/` | Python drivers: `build`, `lef`, `row` (the one reader of `tech/row.toml`), `schematic`, `pcell_grid` and `pcell_probe`, `spice` (the one ngspice runner), `measure`, `safeguards`, `sizing`, `characterise`, `sequential`, `pulse` (characteriser of pulse generators), `liberty`, `verilog`, `datasheet`, `bench` (figures of the safeguard and pulse generator benches), `window` (the pulse width window from the receiving latch), `pulse_load` (the largest load on P), `pulse_timing` (the OpenSTA check of latches clocked by P), `clock_energy` and `pulse_points` (the clock energy and waveforms of the pulse generator's datasheet page), `study` |
| `benches/` | ngspice decks of the sign-off benches |
| `views/` | committed LEF, Liberty and Verilog, compared with the rebuilt ones by sign-off |
| `signoff/` | `obpulse.toml`, the locked `obpulse.limits.toml`, `study.toml` for the study cells, and `pending` |
| `tests/` | pytest files, `cases/` (inputs written here), `fixtures/` (files from elsewhere), `results/` (checks of the characterised figures), `faults/` (the patches of the planted faults) |
| `doc/` | `design_review.rst`, `study.md`, and `cells/`, one datasheet page a cell |
| `runs/` | short reports of runs (`sizing/`, one a sizing run; `pgen_sta.md`, `pgen_load.md`; `review/`, the review sketches), CI stage times and `deck_times.py`, which times one run of each kind on one core |

Build output (GDS, extraction, logs) stays in `build/` and is never committed.
