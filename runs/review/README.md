# Review sketches

The first two decks check the cases S1 and S2 of the second review of the obpulse architecture. Both are schematic sketches at the typical corner (mos_tt, 1.2 V, 25 C) with near-minimum devices, the kit's sg13g2_nand2_1, sg13g2_inv_1 and sg13g2_nor2_1 for the gates, and no wiring. Devices written out in the decks carry drain and source areas for a 0.34 um diffusion, as in the kit's cell netlists. CLK and D are linear ramps of 18.6 ps from 20 % to 80 % unless a table gives another CLK slew. Every time is taken at 50 % of VDD and interpolated by ngspice's `meas`, and neither deck writes waveforms.

Each deck runs as one single-thread ngspice process in a scratch folder that holds the kit's `.spiceinit`:

    export PDK_ROOT=/opt/pdk PDK=ihp-sg13g2
    deck=$PWD/runs/review/pgen_load.sp      # or pfrq_hold.sp, pgen_falling.sp
    run=$(mktemp -d)
    cp $PDK_ROOT/$PDK/libs.tech/ngspice/.spiceinit $run/
    (cd $run && ngspice -b $deck)

On this machine (ngspice-45) pgen_load.sp took 5 s and pfrq_hold.sp 5 min 30 s.

The pulse generator is the same in both decks: MP1 0.30 um and MPC 0.15 um PMOS, MN1 0.74 um NMOS, MFB 0.15/0.32 um, and a keeper of 0.15/1.0 um gated by PB. MFB's length was chosen so that the flop of pfrq_hold.sp has a write margin of 1.5, the smallest the plan allows, because that is the most favourable pulse for the hold bound. MP1 is driven by CLK directly, without the delayed drive that the falling-edge row asks for.

## S1, load on P

pgen_load.sp drives P from sg13g2_inv_1 into a capacitor and steps the load at both CLK slew limits. The table gives the 2 fF and 100 fF points and the slope of P from 0.2 to 0.5 V.

| CLK slew | load on P | CLK to P | pulse width | peak of P | slope of P |
|---|---|---|---|---|---|
| 18.6 ps | 2 fF | 67.5 ps | 150.8 ps | 1.242 V | 29.2 mV/ps |
| 18.6 ps | 100 fF | 344.4 ps | 345.8 ps | 0.864 V | 2.1 mV/ps |
| 329.4 ps | 2 fF | 156.5 ps | 144.3 ps | 1.237 V | 16.2 mV/ps |
| 329.4 ps | 100 fF | 441.9 ps | 321.3 ps | 0.835 V | 2.1 mV/ps |

Between those points, at 18.6 ps, P peaked at 1.219 V with 10 fF, 1.170 V with 20 fF and 1.012 V with 50 fF, and its width grew from 188 to 224 and 292 ps.

The case held. At 100 fF the NAND2 ended the pulse with P at 72 % of VDD, while the same cell with 2 fF reached full swing with a width of 151 ps. The failure differs from the one described in two respects. P rose at 2.1 mV/ps rather than 3 mV/ps, and the pulse became wider at 50 %, not narrower, so a lower bound on the width alone does not catch it, but the upper end (the hold bound of the receiving flops) does. Whether a 0.86 V pulse still writes a latch was not simulated.

A copy of the deck with MFB gated from an internal sg13g2_inv_1 output and P driven from PB by a separate sg13g2_inv_4, run at 18.6 ps, kept P at 1.21 V with 2 fF but reached only 0.64 V at 50 fF and 0.38 V at 100 fF, because PB then drives both inverters. Taking MFB off P does not by itself make the pulse tolerate a load. The output stage has to be sized for the max_capacitance that Liberty states.

## S2, hold against clock-to-Q

pfrq_hold.sp contains the pulsed latch with reset: the pulse generator, sg13g2_inv_1 on D, a transmission gate of 0.42 um NMOS (gate P) and 0.74 um PMOS (gate PB) into s, m = NOR2(s, RESET), a clocked inverter of 0.15 um devices from m back to s that is off while P is high, and Q = NOR2(s, RESET) with 2 fF. RESET is held low. A first run with D settled gives the pulser delay d, the pulse width W, t_write (P rising to m crossing, for both data values) and clock-to-Q for both edges of Q. The sweep then moves the D edge in 5 ps steps from 0 to 200 ps after the CLK edge, for four cases on successive edges: the latch holds the opposite or the same value, and D returns to the opposite value late, for both data values. The hold time is the first delay from which Q keeps, 850 to 900 ps after the edge, the value that D had at the edge in all four cases.

| figure | sketch | variant with both transmission gate devices 0.74 um and MFB 0.28 um long |
|---|---|---|
| d | 67.7 ps | 69.3 ps |
| W | 145.7 ps | 141.3 ps |
| t_write, m falling and rising | 97.0 and 95.3 ps | 93.8 and 84.7 ps |
| write margin | 1.50 | 1.51 |
| clock-to-Q, Q falling and rising | 176.1 and 175.0 ps | 174.9 and 165.4 ps |
| bound (shortest clock-to-Q less 30 ps) | 145.0 ps | 135.4 ps |
| hold (last failing and first passing step) | 155 and 160 ps | 155 and 160 ps |
| hold against the bound | 15 ps over | 25 ps over |
| hold with sg13g2_buf_1 before the D inverter | 105 ps (40 ps inside) | 105 ps (30 ps inside) |

The case held. With the smallest pulse that the write margin allows, the hold time exceeded the bound by 15 ps, and by 25 ps when the transmission gate was made symmetric. The estimate of the case (0.5 t_write + 30 ps, less about 20 ps for the D inverter) gives about 58 ps at this t_write. The sketch gave less because hold came out 53 ps below d + W, while clock-to-Q was about 10 ps above d + t_write. The worst of the four cases is a latch that held 1 and took 0 with D rising late. The slower write is s rising, through a PMOS that PB turns off before P falls and an NMOS that passes a weak 1, and the late value pulls s down through the NMOS, the last device to turn off. The slow edge thus sets W, and the fast edge sets both the hold and the shortest clock-to-Q (Q rising), much as the case says. At 150 and 155 ps Q fell on time and then returned to 1, so a shift link would see a glitch rather than a late edge.

The deck carries a second copy of the latch with sg13g2_buf_1 (about 50 ps in the kit's typical Liberty) between the D pin and the D inverter. Its hold fell to 105 ps. That delay also adds to setup, cell area (7.26 um2 for the kit's cell) and energy. The variant column was run from a copy of the deck with the two sizes changed and the sweep taken from 100 to 230 ps. The slow corner was not run for either case.

## R2, falling CLK edge

pgen_falling.sp includes the schematic of obp_pgen_1 as sized (`cells/obp_pgen_1/obp_pgen_1.spice`, sizing run of `runs/sizing/obp_pgen_1.md`), in which MP1 and MPC are driven by CLK itself, with 39 fF on P and no wiring. CLK rises in 31 ps and falls with a 20 % to 80 % time swept from 329.4 ps to 6 ns. The slow corner was run from a copy of the deck with mos_ss, 1.08 V and 125 C.

| CLK fall slew | peak of P after the fall, typ_1p20V_25C | peak of P after the fall, slow_1p08V_125C |
|---|---|---|
| 329.4 ps | 1.9 mV | 2.2 mV |
| 1 ns | 0.9 mV | 1.1 mV |
| 2.5 ns | 0.4 mV | 0.5 mV |
| 6 ns | 0.2 mV | 0.3 mV |

The case of the review did not occur with this sizing. While CLK falls, the keeper holds pint to n and MN1 holds n low until CLK is under the NMOS threshold, so pint cannot reach the NAND2 threshold while the NAND2 still reads CLK high, and no delayed drive of MP1 was added. The pulse on the rising edge peaked at 1.180 V (typical) and 1.070 V (slow). The falling-edge rows of the sign-off bench judge the extracted cell at 18.6 and 329.4 ps.
