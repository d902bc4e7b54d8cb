# The characteriser on the kit's sg13g2_dfrbpq_1

The sequential part of `obpulse/characterise.py` was run on the kit's sg13g2_dfrbpq_1, extracted by `signoff extract`, at the typical corner, with this entry for the cell:

    [sg13g2_dfrbpq_1]
    inputs = ["CLK", "D", "RESET_B"]
    outputs = ["Q"]
    function = "Q = IQ"
    ff = {clocked_on = "CLK", next_state = "D", clear = "!RESET_B"}

The run (`char sg13g2_dfrbpq_1/typ_1p20V_25C netlist d26c0f2fafab ngspice-45`) made 24 leakage, 3 capacitance, 70 delay and 120 constraint runs in 84 s on 8 cores, 9.9 core-minutes in all. Its Liberty, written by `obpulse/liberty.py`, was read by OpenSTA with no warning and by Yosys, and `obpulse/verilog.py` wrote a model from it. The figures below are at the first point of every table (18.6 ps slews, 1 fF), beside those of the kit's typical Liberty.

| figure | characteriser | kit Liberty |
|---|---|---|
| CLK to Q, rising | 134.7 ps | 156.3 ps |
| CLK to Q, falling | 145.9 ps | 154.3 ps |
| RESET_B to Q (clear) | 194.9 ps | 221.5 ps |
| setup of D, rising | 170.1 ps | 112.5 ps |
| setup of D, falling | 150.1 ps | 112.5 ps |
| hold of D, rising | -24.8 ps | -58.7 ps |
| hold of D, falling | -35.1 ps | -34.2 ps |
| recovery of RESET_B | 172.9 ps | 119.8 ps |
| removal of RESET_B | -101.4 ps | -100.3 ps |
| CLK high, least width | 79.8 ps | 92.6 ps |
| CLK low, least width | 164.2 ps | 131.1 ps |
| RESET_B low, least width | 81.5 ps | 111.8 ps |
| leakage, 12 states | 395 to 536 pW | 443 to 594 pW |

The delays and the leakage of every state lie 5 % to 14 % below the kit's. The constraints are taken at a clock-to-output push-out of 10 %, and the kit's own criterion is not published, so setup and recovery come out about 50 ps longer than the kit's while removal and the falling hold agree. `tests/test_sequential.py` repeats the first point of each kind and holds each constraint to the kit's within half its size plus 20 ps, which catches a reversed sign or a swapped check.
