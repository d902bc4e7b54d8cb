* obp_pgen_1 at the least CLK high and low time of its Liberty, with P at max_capacitance

* one pulser a case, each on its own CLK, driving eight sg13g2_dlhrq_1 GATE pins and the rest of max_capacitance
Xhigh_fast clk_high_fast p_high_fast vdd 0 obp_pgen_1
Xlatch_high_fast_1 q_high_fast_1 d p_high_fast reset_b vdd 0 sg13g2_dlhrq_1
Xlatch_high_fast_2 q_high_fast_2 d p_high_fast reset_b vdd 0 sg13g2_dlhrq_1
Xlatch_high_fast_3 q_high_fast_3 d p_high_fast reset_b vdd 0 sg13g2_dlhrq_1
Xlatch_high_fast_4 q_high_fast_4 d p_high_fast reset_b vdd 0 sg13g2_dlhrq_1
Xlatch_high_fast_5 q_high_fast_5 d p_high_fast reset_b vdd 0 sg13g2_dlhrq_1
Xlatch_high_fast_6 q_high_fast_6 d p_high_fast reset_b vdd 0 sg13g2_dlhrq_1
Xlatch_high_fast_7 q_high_fast_7 d p_high_fast reset_b vdd 0 sg13g2_dlhrq_1
Xlatch_high_fast_8 q_high_fast_8 d p_high_fast reset_b vdd 0 sg13g2_dlhrq_1

Xhigh_slow clk_high_slow p_high_slow vdd 0 obp_pgen_1
Xlatch_high_slow_1 q_high_slow_1 d p_high_slow reset_b vdd 0 sg13g2_dlhrq_1
Xlatch_high_slow_2 q_high_slow_2 d p_high_slow reset_b vdd 0 sg13g2_dlhrq_1
Xlatch_high_slow_3 q_high_slow_3 d p_high_slow reset_b vdd 0 sg13g2_dlhrq_1
Xlatch_high_slow_4 q_high_slow_4 d p_high_slow reset_b vdd 0 sg13g2_dlhrq_1
Xlatch_high_slow_5 q_high_slow_5 d p_high_slow reset_b vdd 0 sg13g2_dlhrq_1
Xlatch_high_slow_6 q_high_slow_6 d p_high_slow reset_b vdd 0 sg13g2_dlhrq_1
Xlatch_high_slow_7 q_high_slow_7 d p_high_slow reset_b vdd 0 sg13g2_dlhrq_1
Xlatch_high_slow_8 q_high_slow_8 d p_high_slow reset_b vdd 0 sg13g2_dlhrq_1

Xlow_fast clk_low_fast p_low_fast vdd 0 obp_pgen_1
Xlatch_low_fast_1 q_low_fast_1 d p_low_fast reset_b vdd 0 sg13g2_dlhrq_1
Xlatch_low_fast_2 q_low_fast_2 d p_low_fast reset_b vdd 0 sg13g2_dlhrq_1
Xlatch_low_fast_3 q_low_fast_3 d p_low_fast reset_b vdd 0 sg13g2_dlhrq_1
Xlatch_low_fast_4 q_low_fast_4 d p_low_fast reset_b vdd 0 sg13g2_dlhrq_1
Xlatch_low_fast_5 q_low_fast_5 d p_low_fast reset_b vdd 0 sg13g2_dlhrq_1
Xlatch_low_fast_6 q_low_fast_6 d p_low_fast reset_b vdd 0 sg13g2_dlhrq_1
Xlatch_low_fast_7 q_low_fast_7 d p_low_fast reset_b vdd 0 sg13g2_dlhrq_1
Xlatch_low_fast_8 q_low_fast_8 d p_low_fast reset_b vdd 0 sg13g2_dlhrq_1

Xlow_slow clk_low_slow p_low_slow vdd 0 obp_pgen_1
Xlatch_low_slow_1 q_low_slow_1 d p_low_slow reset_b vdd 0 sg13g2_dlhrq_1
Xlatch_low_slow_2 q_low_slow_2 d p_low_slow reset_b vdd 0 sg13g2_dlhrq_1
Xlatch_low_slow_3 q_low_slow_3 d p_low_slow reset_b vdd 0 sg13g2_dlhrq_1
Xlatch_low_slow_4 q_low_slow_4 d p_low_slow reset_b vdd 0 sg13g2_dlhrq_1
Xlatch_low_slow_5 q_low_slow_5 d p_low_slow reset_b vdd 0 sg13g2_dlhrq_1
Xlatch_low_slow_6 q_low_slow_6 d p_low_slow reset_b vdd 0 sg13g2_dlhrq_1
Xlatch_low_slow_7 q_low_slow_7 d p_low_slow reset_b vdd 0 sg13g2_dlhrq_1
Xlatch_low_slow_8 q_low_slow_8 d p_low_slow reset_b vdd 0 sg13g2_dlhrq_1

* max_capacitance (runs/pgen_load.md) less eight GATE pins at the kit Liberty's rise_capacitance of the
* corner, as in the pgen bench. Any other supply gives no pin capacitance, which the post script refuses
* through v(wire).
.param load=48f
.param gate={vdd == 1.2 ? 2.587f : vdd == 1.08 ? 2.425f : 0}
.param wire={load - 8*gate}
Cwire_high_fast p_high_fast 0 {wire}
Cwire_high_slow p_high_slow 0 {wire}
Cwire_low_fast p_low_fast 0 {wire}
Cwire_low_slow p_low_slow 0 {wire}
Vwire wire 0 {wire}

* least CLK high and low time of obp_pgen_1 by supply, which the post script holds to the min_pulse_width
* of CLK in the corner's Liberty
.param high_fast={vdd == 1.2 ? 176.5p : vdd == 1.08 ? 284.4p : 0}
.param high_slow={vdd == 1.2 ? 460.9p : vdd == 1.08 ? 645.4p : 0}
.param low_fast={vdd == 1.2 ? 149.2p : vdd == 1.08 ? 241.4p : 0}
.param low_slow={vdd == 1.2 ? 382.0p : vdd == 1.08 ? 501.5p : 0}

* CLK: straight ramps of slew / 0.6 (31 ps for 18.6 ps, 549 ps for 329.4 ps). A short phase that ends
* before its ramp reaches the rail turns where the two ramps meet, on a 10 fs top so that the PWL times
* still increase.
.param ramp_fast=31p ramp_slow=549p
.param top_high_fast={min(ramp_fast, (ramp_fast + high_fast)/2)}
.param end_high_fast={max(high_fast, top_high_fast + 10f)}
.param swing_high_fast={vdd*min(1, (ramp_fast + high_fast)/(2*ramp_fast))}
.param top_high_slow={min(ramp_slow, (ramp_slow + high_slow)/2)}
.param end_high_slow={max(high_slow, top_high_slow + 10f)}
.param swing_high_slow={vdd*min(1, (ramp_slow + high_slow)/(2*ramp_slow))}
.param top_low_fast={min(ramp_fast, (ramp_fast + low_fast)/2)}
.param end_low_fast={max(low_fast, top_low_fast + 10f)}
.param swing_low_fast={vdd*min(1, (ramp_fast + low_fast)/(2*ramp_fast))}
.param top_low_slow={min(ramp_slow, (ramp_slow + low_slow)/2)}
.param end_low_slow={max(low_slow, top_low_slow + 10f)}
.param swing_low_slow={vdd*min(1, (ramp_slow + low_slow)/(2*ramp_slow))}

* test edges: a short high phase starts at test1 and at test2, or a short low phase ends there after at
* least 5 ns high. A full pulse at preset stores the 1 that test2 overwrites.
.param first=2n test1=8n preset_fall=13n preset=15n preset_end=19n test2=23n
Vclk_high_fast clk_high_fast 0 PWL(0 0 {test1} 0 {test1+top_high_fast} {swing_high_fast}
+ {test1+end_high_fast} {swing_high_fast} {test1+high_fast+ramp_fast} 0
+ {preset} 0 {preset+ramp_fast} {vdd} {preset_end} {vdd} {preset_end+ramp_fast} 0
+ {test2} 0 {test2+top_high_fast} {swing_high_fast}
+ {test2+end_high_fast} {swing_high_fast} {test2+high_fast+ramp_fast} 0)
Vclk_high_slow clk_high_slow 0 PWL(0 0 {test1} 0 {test1+top_high_slow} {swing_high_slow}
+ {test1+end_high_slow} {swing_high_slow} {test1+high_slow+ramp_slow} 0
+ {preset} 0 {preset+ramp_slow} {vdd} {preset_end} {vdd} {preset_end+ramp_slow} 0
+ {test2} 0 {test2+top_high_slow} {swing_high_slow}
+ {test2+end_high_slow} {swing_high_slow} {test2+high_slow+ramp_slow} 0)
Vclk_low_fast clk_low_fast 0 PWL(0 0 {first} 0 {first+ramp_fast} {vdd}
+ {test1-low_fast} {vdd} {test1-low_fast+top_low_fast} {vdd-swing_low_fast}
+ {test1-low_fast+end_low_fast} {vdd-swing_low_fast} {test1+ramp_fast} {vdd}
+ {preset_fall} {vdd} {preset_fall+ramp_fast} 0 {preset} 0 {preset+ramp_fast} {vdd}
+ {test2-low_fast} {vdd} {test2-low_fast+top_low_fast} {vdd-swing_low_fast}
+ {test2-low_fast+end_low_fast} {vdd-swing_low_fast} {test2+ramp_fast} {vdd})
Vclk_low_slow clk_low_slow 0 PWL(0 0 {first} 0 {first+ramp_slow} {vdd}
+ {test1-low_slow} {vdd} {test1-low_slow+top_low_slow} {vdd-swing_low_slow}
+ {test1-low_slow+end_low_slow} {vdd-swing_low_slow} {test1+ramp_slow} {vdd}
+ {preset_fall} {vdd} {preset_fall+ramp_slow} 0 {preset} 0 {preset+ramp_slow} {vdd}
+ {test2-low_slow} {vdd} {test2-low_slow+top_low_slow} {vdd-swing_low_slow}
+ {test2-low_slow+end_low_slow} {vdd-swing_low_slow} {test2+ramp_slow} {vdd})

* latches: reset, then D at each test's value from 3 ns before its edge to 3 ns after it, and at 1 for preset
Vvdd vdd 0 {vdd}
Vreset reset_b 0 PWL(0 0 1n 0 1.05n {vdd})
Vd d 0 PWL(0 0 5n 0 5.05n {vdd} 11n {vdd} 11.05n 0 12n 0 12.05n {vdd} 18n {vdd} 18.05n 0 26n 0 26.05n {vdd})

.control
set filetype=binary
set num_threads=1
tran 2p 28n 0 10p
write pgen_min_pulse.raw v(vdd) v(d) v(reset_b) v(wire)
+ v(clk_high_fast) v(p_high_fast) v(xhigh_fast.n) v(xhigh_fast.pint)
+ v(q_high_fast_1) v(q_high_fast_2) v(q_high_fast_3) v(q_high_fast_4)
+ v(q_high_fast_5) v(q_high_fast_6) v(q_high_fast_7) v(q_high_fast_8)
+ v(clk_high_slow) v(p_high_slow) v(xhigh_slow.n) v(xhigh_slow.pint)
+ v(q_high_slow_1) v(q_high_slow_2) v(q_high_slow_3) v(q_high_slow_4)
+ v(q_high_slow_5) v(q_high_slow_6) v(q_high_slow_7) v(q_high_slow_8)
+ v(clk_low_fast) v(p_low_fast) v(xlow_fast.n) v(xlow_fast.pint)
+ v(q_low_fast_1) v(q_low_fast_2) v(q_low_fast_3) v(q_low_fast_4)
+ v(q_low_fast_5) v(q_low_fast_6) v(q_low_fast_7) v(q_low_fast_8)
+ v(clk_low_slow) v(p_low_slow) v(xlow_slow.n) v(xlow_slow.pint)
+ v(q_low_slow_1) v(q_low_slow_2) v(q_low_slow_3) v(q_low_slow_4)
+ v(q_low_slow_5) v(q_low_slow_6) v(q_low_slow_7) v(q_low_slow_8)
.endc

.end
