# Largest load on P of obp_pgen_1

Written by `python -m obpulse.pulse_load` from run `pulse_load obp_pgen_1 3d36234cee3b fa87af2ad2f9 ngspice-45`. Each load is eight sg13g2_dlhrq_1 GATE pins, budgeted at 2.81 fF each, and a capacitor of the rest. A load passes when every binding row of the pgen bench that the runs of CLK edges judge holds at both corners and both CLK slew limits, against the window of each corner found by obpulse.window with GATE at that same load.

| load | result |
|---|---|
| 39 fF | passes |
| 48 fF | passes |
| 49 fF | slow_1p08V_125C: settle_share 0.05031 |
| 50 fF | slow_1p08V_125C: settle_share 0.0567 |
| 53 fF | slow_1p08V_125C: settle_share 0.07798 |
| 58 fF | slow_1p08V_125C: settle_share 0.118 |
| 78 fF | typ_1p20V_25C: width_lower 0.9277, load_peak 0.8721; slow_1p08V_125C: width_lower 0.9509, load_peak 0.896, settle_share 0.3052 |

The largest load that passes is 48 fF, and 49 fF fails.
The cell's stated max_capacitance on P is 48 fF, which meets the target of 39 fF.
