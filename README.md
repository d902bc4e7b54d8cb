# obpulse

obpulse is a library of pulse-clocked flip-flops, pulse generators and delay cells for IHP SG13G2, built on the break-before-make (BBM) inverter of "Break-before-Make CMOS Inverter for Power-Efficient Delay Implementation". The cells sit in the 3.78 um rows of sg13g2_stdcell (9 tracks of 0.42 um, a 0.48 um site, rails and pins on Metal1), so they abut the kit's cells and can be placed beside them without a new floorplan.

Every cell is rebuilt from source on each run. A KLayout Ruby macro draws the layout from the kit's PCells (SG13_dev), a Python 3.11 driver runs it in batch, and the `signoff` command judges the result. The LEF abstract is written from the layout, with the antenna gate and diffusion areas of each pin taken from the netlist that `signoff extract` writes.

## Set-up

The machine must provide the IHP SG13G2 PDK under `$PDK_ROOT` (default `/opt/pdk`), KLayout, Magic, Netgen, ngspice, OpenROAD (read by the LEF tests), Python 3.11 and the `signoff` command. `signoff` is the project's sign-off tool and is not part of this repository. Only a last line of `SIGNOFF PASS` from it is signed off. `SIGNOFF OPEN` means that every failing item is listed in `signoff/pending`.

    make          # builds every listed cell and its views, then runs signoff run signoff/obpulse.toml
    make test     # runs the unit tests, then the same as make

The Python packages are pinned in `requirements.txt` and installed into `build/venv`. `.ci/run` installs the Debian packages and the virtual environment and then runs `make test`.

Extraction uses Magic through `signoff extract`, which writes the netlist that every characterisation run must simulate. klayout-pex, the other extractor that the specification allows, is served here only for Python 3.12, so it is not used.

## Cells

| cell | function | state |
|---|---|---|
| obp_dly_1 | X follows A after the BBM delay (PtNf form, with unit inverters at input and output) | drawn; drc, abutment, lvs, pex, lef and original pass |

The other cells of the plan, the characterisation, the routed block and the demonstrator are not built yet. Each is a row of `signoff/pending`, which CI prints.

## Results

| cell | size | area | wiring capacitance |
|---|---|---|---|
| obp_dly_1 | 6.24 by 3.78 um (13 sites) | 23.587 um2 | 4.817 fF |

Figures are from `make signoff` (signoff 1.6c) on the commit that added obp_dly_1, read from `build/signoff/obpulse/report.json`.

## Repository

| path | contents |
|---|---|
| `tech/` | `row.toml`, the row template, and `measure_row.py`, which measures it from the kit's cells |
| `ruby/` | shared layout code for the macros |
| `cells/NAME/` | schematic (`NAME.spice`) and layout macro (`NAME.rb`) of each cell |
| `cells/cells.toml` | pin directions and function of each cell |
| `obpulse/` | Python drivers: `build`, `lef`, `row` (the one reader of `tech/row.toml`), `schematic`, `pcell_grid` |
| `views/` | committed LEF, compared with the rebuilt one by sign-off |
| `signoff/` | `obpulse.toml`, the locked `obpulse.limits.toml`, and `pending` |
| `tests/` | pytest files, `cases/` (inputs written here), `fixtures/` (files from elsewhere) |
| `doc/` | `design_review.rst` |
| `runs/` | short reports of runs and CI stage times |

Build output (GDS, extraction, logs) stays in `build/` and is never committed.
