# obpulse

obpulse is a library of pulse-clocked flip-flops, pulse generators and delay cells for IHP SG13G2, built on the break-before-make (BBM) inverter of "Break-before-Make CMOS Inverter for Power-Efficient Delay Implementation". The cells sit in the 3.78 um rows of sg13g2_stdcell (9 tracks of 0.42 um, a 0.48 um site, rails and pins on Metal1), so they abut the kit's cells and can be placed beside them without a new floorplan.

Every cell is rebuilt from source on each run. A KLayout Ruby macro draws the layout from the kit's PCells (SG13_dev), a Python 3.11 driver runs it in batch, and the `signoff` command judges the result. The LEF abstract is written from the layout, with the antenna gate and diffusion areas of each pin taken from the netlist that `signoff extract` writes. The same extracted netlist is characterised with ngspice at the two corners of the specification, and Liberty, Verilog and a datasheet page are written from those results.

## Set-up

The machine must provide the IHP SG13G2 PDK under `$PDK_ROOT` (default `/opt/pdk`), KLayout, Magic, Netgen, ngspice, OpenROAD (read by the LEF tests), Python 3.11 and the `signoff` command. `signoff` is the project's sign-off tool and is not part of this repository. Only a last line of `SIGNOFF PASS` from it is signed off. `SIGNOFF OPEN` means that every failing item is listed in `signoff/pending`.

    make          # builds every listed cell and its views, then runs signoff run signoff/obpulse.toml
    make test     # runs the unit tests, then the same as make
    make views    # copies the rebuilt LEF, Liberty, Verilog and datasheets over the committed ones

The Python packages are pinned in `requirements.txt` and installed into `build/venv`. `.ci/run` installs the Debian packages and the virtual environment and then runs `make test`.

Liberty is written and read with liberty-parser (PyPI), which serves both directions. The library header is written as plain text, because liberty-parser puts every attribute ahead of the groups and `default_operating_conditions` must follow the `operating_conditions` group that it names.

Extraction uses Magic through `signoff extract`, which writes the netlist that every characterisation run must simulate. klayout-pex, the other extractor that the specification allows, is served here only for Python 3.12, so it is not used.

## Cells

| cell | function | state |
|---|---|---|
| obp_dly_1 | X follows A after the BBM delay (PtNf form, with unit inverters at input and output) | drawn and characterised; drc, abutment, lvs, pex, lef, original, liberty, logic, arcs and rebuilt pass |

Each cell has a datasheet page in `doc/cells/`. The other cells of the plan, the routed block and the demonstrator are not built yet. Each is a row of `signoff/pending`, which CI prints.

## Characterisation

`python -m obpulse.characterise CELL` simulates `build/extracted/CELL.spice` with the kit's models (cornerMOSlv.lib, and cornerRES.lib and cornerCAP.lib where the corner names them) and writes `build/char/CELL/CORNER.json`. A missing netlist is an error, so `make` runs `signoff extract` first.

| corner | models | VDD | temperature | Liberty |
|---|---|---|---|---|
| typ_1p20V_25C | mos_tt | 1.20 V | 25 C | `views/lib/obp_typ_1p20V_25C.lib` |
| slow_1p08V_125C | mos_ss, res_wcs, cap_wcs | 1.08 V | 125 C | `views/lib/obp_slow_1p08V_125C.lib` |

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
| leakage (flops) | each reachable state is set by a transient, and the operating point is then solved from its final net voltages |

Each run is a single-thread ngspice process in its own folder under `build/char/CELL/CORNER/runs/`, and the runs are spread over every core the process may use. The transient step is 10 ps and every measure interpolates. An ngspice error, a measure that finds no crossing, or an output that has not settled within 2 % of its rail before the next edge stops the run with a message, and nothing is written. The same netlist gives the same tables on any number of workers.

A flop is named by an `ff` entry in `cells/cells.toml` (`clocked_on`, `next_state`, and `clear` or `preset` as one pin, inverted or not), and its outputs follow IQ or IQN. Its CLK pin takes slews up to 0.3294 ns and its data, clear and preset pins up to 0.6408 ns, which Liberty states as max_transition. Internal power of flops is not characterised yet. `runs/kit_flop.md` compares the characteriser with the kit's Liberty on sg13g2_dfrbpq_1.

`tests/results/` holds the checks of the characterised figures that `make` runs after characterisation. One delay and one slew of each edge must equal a deck written apart from the characteriser (`tests/cases/char/second_delay.sp`, ngspice measures) within 1 %, the pin capacitance must lie within 30 % of the gate area times the oxide capacitance of the kit's model cards plus the extracted wiring, and the energy of a rise and a fall must lie within 30 % of the CV2 of the switched nodes (gate, zero-bias junction and wiring capacitance of ab, po, no, y and X).

## Results

| cell | size | area | wiring capacitance |
|---|---|---|---|
| obp_dly_1 | 6.24 by 3.78 um (13 sites) | 23.587 um2 | 4.817 fF |

Figures are from `make signoff` (signoff 1.6c) on the commit that added obp_dly_1, read from `build/signoff/obpulse/report.json`.

| figure at 0.174 ns slew | obp_dly_1 typ | sg13g2_dlygate4sd3_1 typ | obp_dly_1 slow | sg13g2_dlygate4sd3_1 slow |
|---|---|---|---|---|
| rise delay at 10 fF | 642.9 ps | 447.0 ps | 1100.6 ps | 672.7 ps |
| fall delay at 10 fF | 1117.6 ps | 469.6 ps | 2480.5 ps | 707.5 ps |
| rise plus fall energy at 10 fF | 25.20 fJ | 41.22 fJ | 19.93 fJ | 32.19 fJ |
| leakage, mean of states | 186.7 pW | 399.9 pW | 705.3 pW | 1811.3 pW |

These figures are copied from `doc/cells/obp_dly_1.md`, which names the characterisation runs (`char obp_dly_1/CORNER netlist b009af9d96be ngspice-45`) and the kit Liberty files that they come from. obp_dly_1 is not yet sized by the sizing loop, and the two cells do not have the same delay, so the energy figures are no comparison at equal delay.

## Repository

| path | contents |
|---|---|
| `tech/` | `row.toml`, the row template, and `measure_row.py`, which measures it from the kit's cells |
| `ruby/` | shared layout code for the macros |
| `cells/NAME/` | schematic (`NAME.spice`) and layout macro (`NAME.rb`) of each cell |
| `cells/cells.toml` | pin directions and function of each cell |
| `obpulse/` | Python drivers: `build`, `lef`, `row` (the one reader of `tech/row.toml`), `schematic`, `pcell_grid`, `spice` (the one ngspice runner), `measure`, `characterise`, `sequential`, `liberty`, `verilog`, `datasheet` |
| `views/` | committed LEF, Liberty and Verilog, compared with the rebuilt ones by sign-off |
| `signoff/` | `obpulse.toml`, the locked `obpulse.limits.toml`, and `pending` |
| `tests/` | pytest files, `cases/` (inputs written here), `fixtures/` (files from elsewhere), `results/` (checks of the characterised figures) |
| `doc/` | `design_review.rst`, and `cells/`, one datasheet page a cell |
| `runs/` | short reports of runs, CI stage times and `deck_times.py`, which times one run of each kind on one core |

Build output (GDS, extraction, logs) stays in `build/` and is never committed.
