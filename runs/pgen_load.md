# Largest load on P of obp_pgen_1

Written by `python -m obpulse.pulse_load` from run `pulse_load obp_pgen_1 24e064a02641 fa87af2ad2f9 486a3b4596b6 ngspice-45`. Each load is eight sg13g2_dlhrq_1 GATE pins, at the kit Liberty's rise_capacitance of the corner, and a capacitor of the rest. A load passes when every binding row of the pgen bench that the runs of CLK edges judge holds at both corners, at both CLK slew limits and with CLK from a kit buffer, against the window of each corner found by obpulse.window at that same load (GATE pins at 2.81 fF there).

| load | result |
|---|---|
| 39 fF | passes |
| 48 fF | passes |
| 53 fF | passes |
| 55 fF | passes |
| 56 fF | typ_1p20V_25C: width_lower 0.9954 |
| 58 fF | typ_1p20V_25C: width_lower 0.9893 |
| 78 fF | typ_1p20V_25C: width_lower 0.9167, load_peak 0.8752; slow_1p08V_125C: width_lower 0.928, load_peak 0.8941, settle_share 0.1045 |

The largest load that passes is 55 fF, and 56 fF fails.
The max_capacitance that the cell states on P, 48 fF, is within the largest passing load and meets the target of 39 fF.
