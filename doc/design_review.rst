Design review
=============

The obpulse architecture, the plan for this library, went through three reviews. The first was made from the requirements and the plan alone, by reviews that had no part in the plan, each hunting one kind of failure across the whole design (ordinary operation, limits and errors, budgets). Every finding was checked against the plan and the kit's files, as set out in "Design review of the plan". The second review found two more cases by reading the plan and the specification, and each was checked with a schematic sketch in ngspice. The third review covered the changes made after the first landing (rows T1 to T5). It ran OpenSTA 3.1.0 on Liberty variants of a pulse generator clocking two sg13g2_dlhrq_1, and ngspice sketches at both corners. A fourth review covered the changes after the third landing, a delay target that binds both edges and the constraint sweep of the sequential characteriser (rows U1 to U5). Only U3 is listed here so far, because the other four concern the characteriser and are taken up with its repair.

The plan was changed for every finding. The delay cell obp_dly_1 and the pulse generator obp_pgen_1 are built. obp_dly_1 is drawn, characterised and sized by the sizing loop with its safeguards, which covers R7 and R11. obp_pgen_1 is sized by the same loop, drawn, characterised and judged by its own bench at both corners, which covers the pulse generator's part of R2 to R5, R12, S1, T1, T2 and T4. T5 is covered by the LEF writer's tests. obp_dly_1 is sized again with the delay target on both edges and a slow-corner symmetry constraint, which covers U3. The flops' part of these rows, and S2, T3 and the rest, are covered by later steps of the plan. Steps are numbered as in the obpulse architecture, section "Order of work", and the open items are listed in signoff/pending.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - R1
     - With the input inverter writing NOT D onto s and a NAND2 storage gate, obp_pfrq_1 showed Q = 1 while RESET_B was low. With a NOR2 storage gate, the set cell could never store D.
     - high
     - Reset cells store with NOR2(s, RESET), where RESET is RESET_B inverted inside the cell, and the set cell with NAND2(s, SET_B). Q comes from a second gate of the same kind, so reset and set reach Q even during a pulse.
     - Sign-off's logic check of every flop at both corners, with reset released while CLK is idle, from obp_pfrq_1 (steps 6 and 7) on.
   * - R2
     - On a slow falling CLK edge, MP1 starts to recharge p while the NAND2 still reads CLK as high, so P fires and the flop takes D on the falling edge.
     - high
     - CLK max_transition stays at 0.3294 ns, and the falling-edge row binds at that slew. In obp_pgen_1 as sized, MP1 and MPC are driven by CLK itself: the keeper holds pint to n, which MN1 holds low until CLK is under the NMOS threshold, and the NAND2 reads CLK low before MP1 can lift pint past its threshold. In runs/review/pgen_falling.sp no second pulse appeared on the schematic for falling edges of up to 6 ns at either corner, so no delayed copy of CLK was added, which would switch its own capacitance on every cycle.
     - The rows pgen_falling_edge and pgen_falling_edge_q of the obp_pgen_1 bench (P after a falling CLK edge at 18.6 and 329.4 ps slew, latch outputs unchanged), at both corners on the extracted netlist, and runs/review/pgen_falling.sp. Each flop's bench repeats the row (step 6).
   * - R3
     - After the pulse, p floats while CLK is held high. At the slow corner, leakage lifts it to the NAND2 threshold, so a stopped clock fires a pulse without an edge.
     - high
     - A weak long-channel keeper (MK, 0.15 by 1 um) from pint to n, gated by PB, holds pint low for the rest of the high phase.
     - The rows pgen_idle_high, pgen_idle_high_q and pgen_idle_high_current of the obp_pgen_1 bench (CLK high for 100 us with D toggled: peak of P, latch outputs, and supply current against the leakage with CLK low) at both corners. Each flop's bench repeats them (step 6).
   * - R4
     - A lengthened MFB widens the pulse of obp_pgen_1, but the width was only printed and the cell has no hold arc, so the fault could never be caught.
     - high
     - Every pulser has a pulse-width window whose two ends bind at both corners. A second fault strengthens MFB in obp_pfrq_1 until its pulse no longer writes.
     - The rows pgen_width_lower and pgen_width_upper of the obp_pgen_1 bench, and the fault pgen_feedback_lengthened (L of MFB raised to 1 um), which signoff's faults check runs against pgen_width_upper. The strengthened-MFB fault of obp_pfrq_1 against its written and write margin rows follows in step 6.
   * - R5
     - A pulse too short to write left t_write without a crossing, so ngspice voided the run instead of failing it. After a layout fault, probes of unlabelled inner nets did not resolve.
     - high
     - The write bench prints ``written`` (0 or 1) and a margin of 0 when m never crosses. Every probed inner node carries a text label in the top cell, outside the pin shapes, and the pgen bench post script prints a number for every row in every outcome.
     - The labels pint, n, PB and nx of obp_pgen_1 (tests/test_pgen_sizes.py checks that each lies on its own Metal1 outside the pins, also with MPC removed), and the fault pgen_precharge_removed against the row pgen_restore, run by signoff's faults check. The write-limit fault of obp_pfrq_1 follows in step 6.
   * - R6
     - The write margin was taken on s alone and at the widest pulse, so it accepted pulses that the latch loop cannot hold.
     - high
     - t_write ends when m crosses 50 %. The margin is the worst of both CLK slew limits and both data values.
     - The written and write margin rows of every flop, from obp_pfrq_1 (step 6) on.
   * - R7
     - The PCell floors sizes that are off its grid, for example L = 0.1349 um to 0.130 um, which LVS finds 3.6 % off the schematic against a tolerance of 1 %.
     - high
     - The sizing loop decodes every candidate onto the PCell grid (5 nm, and 10 nm for fingers under 0.3 um) before it simulates it.
     - tests/test_sizing.py (every decoded candidate lies on the grid, and decoded sizes drawn by the PCell read back unchanged), tests/test_pcell_grid.py and tests/test_build.py (an off-grid size stops the build), and LVS of every cell.
   * - R8
     - The CI budget did not close on 2 cores, and running many copies of a cell in one deck cost more than running them apart.
     - high
     - Every grid point is its own single-thread run with a 10 ps step and interpolated measures. Constraint tables use 3 by 3 points read off the push-out curve. The budget is set in core-minutes on 2 cores, and the demonstrator runs outside CI.
     - The stage times that ``make`` prints now, and runs/ci_times.md with the measured characterisation times (step 2). A stage over its budget becomes a row of signoff/pending.
   * - R9
     - OpenSTA counts registers in its Sequential group, so its Clock group alone leaves out the flops' clock energy. A one-bit pulser switches about as much as the kit flop's clock inverters, so obp_pfrq_1 can at best tie sg13g2_dfrbpq_1.
     - high
     - Clock power is the Clock and Sequential groups with data held, with the registers' share listed and one figure compared with a hand calculation. The per-bit CLK energy is measured as soon as obp_pfrq_1 exists, and sharing one pulser among several latches is the lever for the saving.
     - The per-bit clock energy row (study:pfrq_clock_energy, step 6) and doc/demonstrator.md (step 10).
   * - R10
     - The pulse had no upper bound, so on a direct Q to D or Q to SCD link the hold time could exceed the shortest clock-to-Q less skew.
     - medium
     - Every flop has a hold-bound row (hold at most the shortest clock-to-Q less 30 ps), and every pulse-width window has an upper end.
     - The hold-bound row (bench:hold_bound) of every flop (steps 6 and 7), and the scan agreement check (step 8).
   * - R11
     - In the extracted netlist the taps merge the bulks with the rails, so a substrate step moves VSS itself and cannot judge the sizing.
     - medium
     - The sizing bench disturbs the substrate and the NWell as separate bulk nodes on the schematic. The sign-off bench applies a rail bounce of 0.1 V and judges each node against its own rail.
     - The substrate safeguard of the sizing loop (obpulse/sizing.py, tests/test_safeguards.py), and the rail bounce row of every cell's safeguard bench, in place for obp_dly_1 and added with each later cell.
   * - R12
     - MPC and MN1 conduct together on every rising CLK edge, because CLK passes both thresholds.
     - low
     - None in the topology, because the overlap is inherent to a precharge device on CLK. The sizing loop counts its charge in the objective, the charge per input pulse.
     - The charge per input pulse in runs/sizing/obp_pgen_1.md and the stretch row pgen_charge of the obp_pgen_1 bench. The pulse generator study follows in step 5.
   * - S1
     - P is both the output pin and the gate of MFB, so a load on P slows the feedback and the NAND2 ends the pulse before P reaches VDD. In runs/review/pgen_load.sp, P peaked at 0.86 V (72 % of VDD) with 100 fF and its width grew from 151 to 346 ps, while a width row at no stated load passes.
     - high
     - The pulse width and full-swing rows of every pulser are taken at zero load and at the Liberty max_capacitance of P, at both CLK slew limits, with eight sg13g2_dlhrq_1 and the rest of the load as a capacitor. The output stage is sized by the loop with the same latches on P, and MFB stays on P. Moving MFB onto an internal node does not help alone. In a copy of the same deck a separate sg13g2_inv_4 reached only 0.64 V at 50 fF.
     - runs/review/pgen_load.sp (schematic, typical corner), and the rows pgen_width_lower, pgen_width_upper and pgen_load_peak of the obp_pgen_1 bench at both corners.
   * - S2
     - With the pulse at the least that the write margin allows (1.5 t_write), the hold time of obp_pfrq_1 exceeds its shortest clock-to-Q less 30 ps, so a direct shift link can race. In runs/review/pfrq_hold.sp the hold was 160 ps against a bound of 145 ps, and 25 ps over the bound with a symmetric transmission gate and the pulse set again to 1.5 t_write.
     - high
     - Every flop has a non-inverting delay between its data input and the inverter that drives the transmission gate, sized so that the hold-bound row passes at both corners and counted in setup, area and energy. In the same deck, sg13g2_buf_1 in that place brought the hold to 105 ps, 40 ps inside the bound.
     - runs/review/pfrq_hold.sp (schematic, typical corner), and the hold-bound row with the delay before the D inverter (bench:hold_bound) of obp_pfrq_1 (steps 6 and 7) and of every later flop.
   * - T1
     - The max_capacitance target of the pulse generator counted the average GATE capacitance of sg13g2_dlhrq_1 (2.19 fF). OpenSTA counts the top of its rise_capacitance_range (2.81 fF), so eight latches with 16 fF of wiring came to 38.5 fF and OpenSTA reported a max_capacitance violation of 4.5 fF.
     - medium
     - Each GATE pin is budgeted at 2.81 fF, so the target load is 39 fF for obp_pgen_1 and 78 fF for obp_pgen_2. The largest load at which the load rows pass is searched by obpulse/pulse_load.py and written to Liberty as max_capacitance. P nets are marked dont_touch in every flow.
     - The row pgen_load_peak of the obp_pgen_1 bench at the max_capacitance of cells/cells.toml, and runs/pgen_load.md.
   * - T2
     - OpenSTA timed a latch clocked by P as open from P rising to P falling only with pulse_clock, a positive_unate combinational_rise arc, a negative_unate combinational_fall arc and a propagated clock. Any other form dropped the setup check, took a zero-width pulse or opened the latch for half the period. With a 30 ps pulse it made no minimum pulse width check, where sg13g2_dlhrq_1 needs 79.8 ps.
     - medium
     - Liberty of every pulse generator uses that arc form, and blocks time P as a propagated clock. Every block that uses obp_pgen_1 gets its own check of the P fall less P rise arrival at each GATE pin against the lower end of the pulse width window.
     - runs/pgen_sta.md (OpenSTA 3.1.0 on obp_pgen_1 clocking two sg13g2_dlhrq_1, with tests/test_pulse_timing.py and tests/results/test_obp_pgen_1.py), and the pulse width check of the routed exerciser (step 9).
   * - T3
     - With t_write taken as the bench defines it (D at the Liberty setup time), hold met its bound by 14 ps at one CLK slew. At 329.4 ps CLK slew the pulser delay grows by about 89 ps at the typical corner (112 ps at the slow corner), so hold at that slew against clock-to-Q at 18.6 ps was about 68 ps over.
     - high
     - The hold-bound row pairs hold and clock-to-Q at the same CLK slew, at each end of the slew range, at both corners. A CLK slew mismatch between neighbouring flops counts as skew inside the 30 ps. The data delay is sized against these pairs, and its setup cost at the slow corner is counted.
     - The hold-bound row of every flop (bench:hold_bound, steps 6 and 7).
   * - T4
     - A deck with a 1 V source on P and 1 kOhm from each of P and p to ground read v(p) = 1.000 V and drew 2.0 mA, so ngspice treats the two names as one node and a probe of p silently reads P.
     - medium
     - The inner node is named pint in every netlist, label and bench of a pulser.
     - tests/test_probe_names.py, which refuses two node or probe names that differ only in case in any netlist under cells/ or deck under benches/, and the rows of the obp_pgen_1 bench that probe pint.
   * - T5
     - signoff runs no antenna rules and its lef check covers size, site, rails, pins and obstructions only, so antenna figures off by a factor of 2 would pass every run.
     - low
     - The LEF writer takes ANTENNAGATEAREA and ANTENNADIFFAREA from the netlist that ``signoff extract`` writes from the layout. Its area code is run on the kit's sg13g2_inv_1 and sg13g2_dfrbpq_1 and must give every gate and diffusion area of the kit's LEF.
     - tests/test_lef.py, in place now: the kit's two cells within 1 % (sg13g2_inv_1: 0.2418 and 0.6324 um2), obp_dly_1 against a calculation from its drawn devices, and OpenROAD reading the LEF without a warning. check_antennas on the routed exerciser follows in step 9.
   * - U3
     - A band of 2 % on each edge admits a ratio of 1.041 between the edges at the typical corner. Extraction added 1.7 % for obp_dly_1 as first sized, and at the slow corner the edge that passes a low through the triode PMOS slowed 2.12 times against 1.71 for the other, so 1.041 times 1.017 times 1.240 comes to 1.31, over the slow-corner symmetry row of 1.30, with nothing in the loop to see it.
     - medium
     - Candidates of a delay cell that meet the typical band on both edges are run again at the slow corner, and the slower edge over the faster there, at most 1.30, is a constraint of the loop. obp_dly_1 was sized that way for 350 ps on both edges.
     - The loop's tests in tests/test_sizing.py (a ratio just past 1.30 refused with either edge the slower, only candidates inside the band run at the slow corner, a failed slow run fails the candidate), runs/sizing/obp_dly_1.md (1.167 at the slow corner for the chosen sizes, on the wiring of the cell first drawn from them), and the rows symmetry_typ and symmetry_slow of obp_dly_1 on its extracted netlist (1.006 at the typical corner and 1.167 at the slow corner, from ``make signoff``).
   * - F1
     - With P at max_capacitance and CLK from a kit buffer, P sat 0.080 of VDD above VSS 1 ns after CLK (slow corner).
     - medium
     - The bench loads P so, and obp_pgen_1 was re-sized at 48 fF.
     - pgen_settling, both corners.
   * - F2
     - A rising A kicked ab of obp_dly_1 0.105 V over VDD, and obp_pgen_1 stated no least CLK high or low.
     - medium
     - ab's strap runs clear of the A gate, and Liberty states min_pulse_width on CLK.
     - overshoot and pgen_min_pulse_written, both corners.
   * - F3
     - At the slow process and supply, the falling delay of obp_dly_1 grows as temperature falls, past its 125 C Liberty.
     - medium
     - None in the cell; README asks for timing at the lowest operating temperature.
     - Nothing; no Liberty below 125 C.

The sketches for S1 and S2 use near-minimum devices and the kit's gate cells without wiring, at the typical corner (tt, 1.2 V, 25 C) only, and their sizes were written into the decks rather than found by the sizing loop. MFB was sized so that the sketched flop has a write margin of 1.50, which is the most favourable pulse for the hold bound. The slow corner, the extracted netlists and a latch receiving a reduced-swing pulse were not simulated. The decks, the command that runs them and the full figures are in runs/review/README.md.
