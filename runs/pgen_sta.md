# OpenSTA on two kit latches clocked by obp_pgen_1

The chain in `tests/cases/sta/pgen_chain.v` is a kit sg13g2_dfrbpq_1 whose Q drives the D of an sg13g2_dlhrq_1 (upper), whose Q drives the D of a second sg13g2_dlhrq_1 (lower), whose Q drives the D of a second sg13g2_dfrbpq_1. P of one obp_pgen_1 clocks both latches, and the clock port drives the CLK of obp_pgen_1 and of both flops. RESET_B is tied high. `tests/cases/sta/pgen_chain.tcl` reads the kit's Liberty and ours for one corner, sets a 4 ns clock with set_propagated_clock and an 18.6 ps input transition, and reports setup and hold at each latch D with the clock path expanded, then the path into the second flop, report_clock_min_period and report_check_types.

The Liberty is the committed `views/lib/obp_typ_1p20V_25C.lib`, whose obp_pgen_1 comes from run `char obp_pgen_1/typ_1p20V_25C netlist 24e064a02641 ngspice-45`. The run was made with

    build/venv/bin/python -m obpulse.pulse_timing --liberty build/lib/obp_typ_1p20V_25C.lib

which runs

    KIT_LIBERTY=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib \
    OBP_LIBERTY=build/lib/obp_typ_1p20V_25C.lib \
    sta -no_init -no_splash -exit tests/cases/sta/pgen_chain.tcl

with OpenSTA 3.1.0, refuses any warning or error in its output, and checks each P edge in the report against our Liberty. The slow corner was run the same way with `--liberty build/lib/obp_slow_1p08V_125C.lib --kit` and the kit's slow Liberty.

## Result

| corner | latch | opens at P rise | closes at P fall | setup slack | hold slack |
|---|---|---|---|---|---|
| typ_1p20V_25C | upper | 87.4 ps | 254.5 ps | 3926.7 ps | -61.3 ps |
| typ_1p20V_25C | lower | 87.4 ps | 254.5 ps | 3817.3 ps | 52.3 ps |
| slow_1p08V_125C | upper | 139.7 ps | 414.0 ps | 3891.8 ps | -111.9 ps |
| slow_1p08V_125C | lower | 139.7 ps | 414.0 ps | 3706.1 ps | 77.8 ps |

OpenSTA times both latches as open from P rising to P falling. The setup check of each latch is taken at the rising edge of GATE, reached through the combinational_rise arc of obp_pgen_1 (87.4 ps at 4.68 fF at the typical corner), and the latch may borrow up to the time from that edge to P falling less its setup time. The hold check is taken at the falling edge of GATE, reached through the combinational_fall arc (254.5 ps at 5.45 fF), which the report shows as the falling edge of a clock clk'. Each P delay equals our cell_rise or cell_fall table, interpolated at the slew and load of the report, within 0.1 ps.

The hold check at the upper latch fails by 61.3 ps at the typical corner and by 111.9 ps at the slow corner. The first flop launches on the same CLK edge that opens the latch, and its Q reaches upper/D at 156.5 ps, while the latch is still open. This is the race of any flop that feeds a pulsed latch on the same clock, and OpenSTA reports it as it is. The lower latch holds, because the upper latch changes its Q only after the lower one has closed. The path from the lower latch into the last flop meets setup by 3617.4 ps and hold by 301.0 ps at the typical corner.

report_clock_min_period gives 0.38 ns and does not say which path sets it. report_check_types -min_pulse_width -verbose shows the check of least slack, the low phase of first/CLK. OpenSTA makes no minimum pulse width check at a GATE pin clocked by P. With cell_fall edited to cell_rise plus 30 ps in a copy of the Liberty, a pulse of 31.7 ps against the 79.8 ps that sg13g2_dlhrq_1 needs, `report_check_types -min_pulse_width -violators` listed nothing (run on the Liberty of the first extraction of obp_pgen_1). A block that uses obp_pgen_1 needs the project's own check of P fall less P rise at each GATE pin.

Without `pulse_clock` on P, OpenSTA 3.1.0 reports no setup check at either latch and then stops with a segmentation fault in report_clock_min_period. `tests/test_pulse_timing.py` keeps that case as a failing one, and `tests/results/test_obp_pgen_1.py` runs the check on the built typical Liberty.

## Report at the typical corner

    Startpoint: first (rising edge-triggered flip-flop clocked by clk)
    Endpoint: upper (positive level-sensitive latch clocked by clk)
    Path Group: clk
    Path Type: max

            Cap        Slew       Delay        Time   Description
    ---------------------------------------------------------------------------------------
                               0.000000    0.000000   clock clk (rise edge)
                               0.000000    0.000000   clock source latency
       0.009362    0.018600    0.000000    0.000000 ^ clk (in)
                   0.018600    0.000000    0.000000 ^ first/CLK (sg13g2_dfrbpq_1)
       0.002509    0.022947    0.160707    0.160707 ^ first/Q (sg13g2_dfrbpq_1)
                   0.022947    0.000000    0.160707 ^ upper/D (sg13g2_dlhrq_1)
                                           0.160707   data arrival time

                               4.000000    4.000000   clock clk (rise edge)
                               0.000000    4.000000   clock source latency
       0.008468    0.018600    0.000000    4.000000 ^ clk (in)
       0.004684    0.035152    0.089968    4.089969 ^ pulser/P (obp_pgen_1)
                   0.035152    0.000000    4.089969 ^ upper/GATE (sg13g2_dlhrq_1)
                               0.000000    4.089969   clock reconvergence pessimism
                               0.000000    4.089969   time borrowed from endpoint
                                           4.089969   data required time
    ---------------------------------------------------------------------------------------
                                           4.089969   data required time
                                          -0.160707   data arrival time
    ---------------------------------------------------------------------------------------
                                           3.929262   slack (MET)

    Time Borrowing Information
    ------------------------------------------------
    clk nominal pulse width                 0.000000
    clock latency difference                0.163750
    library setup time                     -0.097879
    ------------------------------------------------
    max time borrow                         0.065871
    actual time borrow                      0.000000
    ------------------------------------------------


    Startpoint: first (rising edge-triggered flip-flop clocked by clk)
    Endpoint: upper (positive level-sensitive latch clocked by clk')
    Path Group: clk
    Path Type: min

            Cap        Slew       Delay        Time   Description
    ---------------------------------------------------------------------------------------
                               0.000000    0.000000   clock clk (rise edge)
                               0.000000    0.000000   clock source latency
       0.008468    0.018600    0.000000    0.000000 ^ clk (in)
                   0.018600    0.000000    0.000000 ^ first/CLK (sg13g2_dfrbpq_1)
       0.001908    0.017153    0.156467    0.156467 v first/Q (sg13g2_dfrbpq_1)
                   0.017153    0.000000    0.156467 v upper/D (sg13g2_dlhrq_1)
                                           0.156467   data arrival time

                               0.000000    0.000000   clock clk' (fall edge)
                               0.000000    0.000000   clock source latency
       0.009362    0.018600    0.000000    0.000000 ^ clk (in)
       0.005451    0.042021    0.263590    0.263590 v pulser/P (obp_pgen_1)
                   0.042021    0.000000    0.263590 v upper/GATE (sg13g2_dlhrq_1)
                               0.000000    0.263590   clock reconvergence pessimism
                              -0.035428    0.228162   library hold time
                                           0.228162   data required time
    ---------------------------------------------------------------------------------------
                                           0.228162   data required time
                                          -0.156467   data arrival time
    ---------------------------------------------------------------------------------------
                                          -0.071695   slack (VIOLATED)


    Startpoint: upper (positive level-sensitive latch clocked by clk)
    Endpoint: lower (positive level-sensitive latch clocked by clk)
    Path Group: clk
    Path Type: max

            Cap        Slew       Delay        Time   Description
    ---------------------------------------------------------------------------------------
                               0.000000    0.000000   clock clk (rise edge)
                               0.000000    0.000000   clock source latency
       0.009362    0.018600    0.000000    0.000000 ^ clk (in)
       0.005625    0.036550    0.091659    0.091659 ^ pulser/P (obp_pgen_1)
                   0.036550    0.000000    0.091659 ^ upper/GATE (sg13g2_dlhrq_1)
       0.002468    0.021260    0.183357    0.275016 v upper/Q (sg13g2_dlhrq_1)
                   0.021260    0.000000    0.275016 v lower/D (sg13g2_dlhrq_1)
                                           0.275016   data arrival time

                               4.000000    4.000000   clock clk (rise edge)
                               0.000000    4.000000   clock source latency
       0.008468    0.018600    0.000000    4.000000 ^ clk (in)
       0.004684    0.035152    0.089968    4.089969 ^ pulser/P (obp_pgen_1)
                   0.035152    0.000000    4.089969 ^ lower/GATE (sg13g2_dlhrq_1)
                               0.001690    4.091659   clock reconvergence pessimism
                               0.000000    4.091659   time borrowed from endpoint
                                           4.091659   data required time
    ---------------------------------------------------------------------------------------
                                           4.091659   data required time
                                          -0.275016   data arrival time
    ---------------------------------------------------------------------------------------
                                           3.816643   slack (MET)

    Time Borrowing Information
    ------------------------------------------------
    clk nominal pulse width                 0.000000
    clock latency difference                0.163750
    library setup time                     -0.046927
    ------------------------------------------------
    max time borrow                         0.116823
    actual time borrow                      0.000000
    ------------------------------------------------


    Startpoint: upper (positive level-sensitive latch clocked by clk)
    Endpoint: lower (positive level-sensitive latch clocked by clk')
    Path Group: clk
    Path Type: min

            Cap        Slew       Delay        Time   Description
    ---------------------------------------------------------------------------------------
                               0.000000    0.000000   clock clk (rise edge)
                               0.000000    0.000000   clock source latency
       0.008468    0.018600    0.000000    0.000000 ^ clk (in)
       0.004684    0.035152    0.089969    0.089969 ^ pulser/P (obp_pgen_1)
                   0.035152    0.000000    0.089969 ^ upper/GATE (sg13g2_dlhrq_1)
       0.001908    0.019679    0.181265    0.271233 v upper/Q (sg13g2_dlhrq_1)
                   0.019679    0.000000    0.271233 v lower/D (sg13g2_dlhrq_1)
                                           0.271233   data arrival time

                               0.000000    0.000000   clock clk' (fall edge)
                               0.000000    0.000000   clock source latency
       0.009362    0.018600    0.000000    0.000000 ^ clk (in)
       0.005451    0.042021    0.263590    0.263590 v pulser/P (obp_pgen_1)
                   0.042021    0.000000    0.263590 v lower/GATE (sg13g2_dlhrq_1)
                              -0.001690    0.261899   clock reconvergence pessimism
                              -0.035987    0.225912   library hold time
                                           0.225912   data required time
    ---------------------------------------------------------------------------------------
                                           0.225912   data required time
                                          -0.271233   data arrival time
    ---------------------------------------------------------------------------------------
                                           0.045322   slack (MET)


    Startpoint: lower (positive level-sensitive latch clocked by clk)
    Endpoint: last (rising edge-triggered flip-flop clocked by clk)
    Path Group: clk
    Path Type: min

        Delay      Time   Description
    -------------------------------------------------------------
       0.0000    0.0000   clock clk (rise edge)
       0.0900    0.0900   clock network delay (propagated)
       0.0000    0.0900 ^ lower/GATE (sg13g2_dlhrq_1)
       0.1800    0.2700 v lower/Q (sg13g2_dlhrq_1)
       0.0000    0.2700 v last/D (sg13g2_dfrbpq_1)
                 0.2700   data arrival time

       0.0000    0.0000   clock clk (rise edge)
       0.0000    0.0000   clock network delay (propagated)
       0.0000    0.0000   clock reconvergence pessimism
                 0.0000 ^ last/CLK (sg13g2_dfrbpq_1)
      -0.0341   -0.0341   library hold time
                -0.0341   data required time
    -------------------------------------------------------------
                -0.0341   data required time
                -0.2700   data arrival time
    -------------------------------------------------------------
                 0.3041   slack (MET)


    Startpoint: lower (positive level-sensitive latch clocked by clk)
    Endpoint: last (rising edge-triggered flip-flop clocked by clk)
    Path Group: clk
    Path Type: max

        Delay      Time   Description
    -------------------------------------------------------------
       0.0000    0.0000   clock clk (rise edge)
       0.0917    0.0917   clock network delay (propagated)
       0.0000    0.0917 ^ lower/GATE (sg13g2_dlhrq_1)
       0.1816    0.2732 v lower/Q (sg13g2_dlhrq_1)
       0.0000    0.2732 v last/D (sg13g2_dfrbpq_1)
                 0.2732   data arrival time

       4.0000    4.0000   clock clk (rise edge)
       0.0000    4.0000   clock network delay (propagated)
       0.0000    4.0000   clock reconvergence pessimism
                 4.0000 ^ last/CLK (sg13g2_dfrbpq_1)
      -0.1127    3.8873   library setup time
                 3.8873   data required time
    -------------------------------------------------------------
                 3.8873   data required time
                -0.2732   data arrival time
    -------------------------------------------------------------
                 3.6140   slack (MET)


    clk period_min = 0.39 fmax = 2590.92
    Pin: first/CLK
    Check: sequential_clock_pulse_width

      Delay    Time   Description
    ---------------------------------------------------------
       2.00    2.00   clock clk (fall edge)
       0.00    2.00   clock network delay (propagated)
       0.00    2.00   first/CLK
               2.00   open edge arrival time

       4.00    4.00   clock clk (rise edge)
       0.00    4.00   clock network delay (propagated)
       0.00    4.00   first/CLK
       0.00    4.00   clock reconvergence pessimism
               4.00   close edge arrival time
    ---------------------------------------------------------
               0.13   required pulse width (low)
               2.00   actual pulse width
    ---------------------------------------------------------
               1.87   slack (MET)


    max slew

    Pin pulser/CLK ^
    max slew    0.33
    slew        0.02
    ----------------
    Slack       0.31 (MET)

    max fanout

    Pin first/Q  
    max fanout      8
    fanout          1
    -----------------
    Slack           7 (MET)

    max capacitance

    Pin pulser/P ^
    max capacitance    0.05
    capacitance        0.01
    -----------------------
    Slack              0.04 (MET)
