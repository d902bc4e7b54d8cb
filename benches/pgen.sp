* obp_pgen_1: pulse width, pulse under load, latch writes, falling edges, idle high, restore and rail bounce

* xbare drives nothing; xload and xkit each drive eight sg13g2_dlhrq_1 GATE pins and the rest of max_capacitance
Xbare clk p_bare vdd_bare vss_bare obp_pgen_1
Xload clk p_load vdd_load vss_load obp_pgen_1
Xlatch1 q1 d p_load reset_b vdd_latch 0 sg13g2_dlhrq_1
Xlatch2 q2 d p_load reset_b vdd_latch 0 sg13g2_dlhrq_1
Xlatch3 q3 d p_load reset_b vdd_latch 0 sg13g2_dlhrq_1
Xlatch4 q4 d p_load reset_b vdd_latch 0 sg13g2_dlhrq_1
Xlatch5 q5 d p_load reset_b vdd_latch 0 sg13g2_dlhrq_1
Xlatch6 q6 d p_load reset_b vdd_latch 0 sg13g2_dlhrq_1
Xlatch7 q7 d p_load reset_b vdd_latch 0 sg13g2_dlhrq_1
Xlatch8 q8 d p_load reset_b vdd_latch 0 sg13g2_dlhrq_1

* xkit takes CLK from a kit buffer, loaded so that its edge comes just under the CLK max_transition
* (329.4 ps 20-80), because a driven edge reaches VDD later than a straight ramp of the same slew
Xdrive clk_kit clk vdd_latch 0 sg13g2_buf_1
Cdrive clk_kit 0 {drive}
Xkit clk_kit p_kit vdd_kit vss_kit obp_pgen_1
Xlatch9 q9 d p_kit reset_b vdd_latch 0 sg13g2_dlhrq_1
Xlatch10 q10 d p_kit reset_b vdd_latch 0 sg13g2_dlhrq_1
Xlatch11 q11 d p_kit reset_b vdd_latch 0 sg13g2_dlhrq_1
Xlatch12 q12 d p_kit reset_b vdd_latch 0 sg13g2_dlhrq_1
Xlatch13 q13 d p_kit reset_b vdd_latch 0 sg13g2_dlhrq_1
Xlatch14 q14 d p_kit reset_b vdd_latch 0 sg13g2_dlhrq_1
Xlatch15 q15 d p_kit reset_b vdd_latch 0 sg13g2_dlhrq_1
Xlatch16 q16 d p_kit reset_b vdd_latch 0 sg13g2_dlhrq_1

* max_capacitance (runs/pgen_load.md) less eight GATE pins at the kit Liberty's rise_capacitance of the
* corner, which is the most wiring that STA admits. The corner is known here by its supply only, and any
* other supply gives no pin capacitance, which the post script refuses through v(wire).
.param load=48f
.param gate={vdd == 1.2 ? 2.587f : vdd == 1.08 ? 2.425f : 0}
.param drive={vdd == 1.2 ? 72f : vdd == 1.08 ? 45f : 0}
.param wire={load - 8*gate}
Cwire_load p_load 0 {wire}
Cwire_kit p_kit 0 {wire}
Vwire wire 0 {wire}

.param ramp=31p bounce=0.1
.param fall1=19n rise2=32n fall2=47n
.param d1=3n d2=8n d3=35n d4=1 d5=2 d6=3

* CLK: straight ramps of slew / 0.6 (31 ps for 18.6 ps, 549 ps for 329.4 ps)
Vclk clk 0 PWL(0 0 5n 0 {5n+ramp} {vdd} {fall1} {vdd} {fall1+ramp} 0
+ {rise2} 0 {rise2+ramp} {vdd} {fall2} {vdd} {fall2+ramp} 0)

* latches: reset, then D one way before each rising edge and the other way after its pulse
Vlatch vdd_latch 0 {vdd}
Vreset reset_b 0 PWL(0 0 1n 0 1.05n {vdd})
Vd d 0 PWL(0 0 {d1} 0 {d1+50p} {vdd} {d2} {vdd} {d2+50p} 0 {d3} 0 {d3+50p} {vdd}
+ {d4} {vdd} {d4+50p} 0 {d5} 0 {d5+50p} {vdd} {d6} {vdd} {d6+50p} 0)

* each instance's own rails: VDD down by 0.1 V, then VSS up by 0.1 V, in each phase of CLK
Vvdd_bare vdd_bare 0 PWL(0 {vdd} 10n {vdd} 10.05n {vdd-bounce} 12n {vdd-bounce} 12.05n {vdd}
+ 23n {vdd} 23.05n {vdd-bounce} 25n {vdd-bounce} 25.05n {vdd}
+ 38n {vdd} 38.05n {vdd-bounce} 40n {vdd-bounce} 40.05n {vdd}
+ 51n {vdd} 51.05n {vdd-bounce} 53n {vdd-bounce} 53.05n {vdd})
Vvss_bare vss_bare 0 PWL(0 0 14n 0 14.05n {bounce} 16n {bounce} 16.05n 0
+ 27n 0 27.05n {bounce} 29n {bounce} 29.05n 0
+ 42n 0 42.05n {bounce} 44n {bounce} 44.05n 0
+ 55n 0 55.05n {bounce} 57n {bounce} 57.05n 0)
Vvdd_load vdd_load 0 PWL(0 {vdd} 10n {vdd} 10.05n {vdd-bounce} 12n {vdd-bounce} 12.05n {vdd}
+ 23n {vdd} 23.05n {vdd-bounce} 25n {vdd-bounce} 25.05n {vdd}
+ 38n {vdd} 38.05n {vdd-bounce} 40n {vdd-bounce} 40.05n {vdd}
+ 51n {vdd} 51.05n {vdd-bounce} 53n {vdd-bounce} 53.05n {vdd})
Vvss_load vss_load 0 PWL(0 0 14n 0 14.05n {bounce} 16n {bounce} 16.05n 0
+ 27n 0 27.05n {bounce} 29n {bounce} 29.05n 0
+ 42n 0 42.05n {bounce} 44n {bounce} 44.05n 0
+ 55n 0 55.05n {bounce} 57n {bounce} 57.05n 0)
Vvdd_kit vdd_kit 0 PWL(0 {vdd} 10n {vdd} 10.05n {vdd-bounce} 12n {vdd-bounce} 12.05n {vdd}
+ 23n {vdd} 23.05n {vdd-bounce} 25n {vdd-bounce} 25.05n {vdd}
+ 38n {vdd} 38.05n {vdd-bounce} 40n {vdd-bounce} 40.05n {vdd}
+ 51n {vdd} 51.05n {vdd-bounce} 53n {vdd-bounce} 53.05n {vdd})
Vvss_kit vss_kit 0 PWL(0 0 14n 0 14.05n {bounce} 16n {bounce} 16.05n 0
+ 27n 0 27.05n {bounce} 29n {bounce} 29.05n 0
+ 42n 0 42.05n {bounce} 44n {bounce} 44.05n 0
+ 55n 0 55.05n {bounce} 57n {bounce} 57.05n 0)

.control
set filetype=binary
set num_threads=1

tran 2p 60n 0 10p
write pgen_fast.raw v(clk) v(vdd_latch) v(d) v(reset_b)
+ v(p_bare) v(vdd_bare) v(vss_bare) v(p_load) v(vdd_load) v(vss_load)
+ v(xbare.pint) v(xbare.n) v(xbare.PB) v(xbare.nx) v(xload.pint) v(xload.n) v(xload.PB) v(xload.nx)
+ v(clk_kit) v(p_kit) v(vdd_kit) v(vss_kit) v(xkit.pint) v(xkit.n) v(xkit.PB) v(xkit.nx) v(wire)
+ v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(q16)
+ i(vvdd_bare) i(vvdd_load) i(vvdd_kit)

alterparam ramp=549p
reset
tran 2p 60n 0 10p
write pgen_slow.raw v(clk) v(vdd_latch) v(d) v(reset_b)
+ v(p_bare) v(vdd_bare) v(vss_bare) v(p_load) v(vdd_load) v(vss_load)
+ v(xbare.pint) v(xbare.n) v(xbare.PB) v(xbare.nx) v(xload.pint) v(xload.n) v(xload.PB) v(xload.nx)
+ v(clk_kit) v(p_kit) v(vdd_kit) v(vss_kit) v(xkit.pint) v(xkit.n) v(xkit.PB) v(xkit.nx) v(wire)
+ v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(q16)
+ i(vvdd_bare) i(vvdd_load) i(vvdd_kit)

* idle high: one edge, CLK high for 100 us while D toggles, then CLK low, with steady rails
alterparam ramp=31p
alterparam bounce=0
alterparam fall1=100.005u
alterparam rise2=1
alterparam fall2=2
alterparam d3=20u
alterparam d4=40u
alterparam d5=60u
alterparam d6=80u
reset
* gear integration here: with the trapezoidal rule the supply current rings by about 1 uA with CLK low,
* thousands of times the leakage that the idle row compares with
option method=gear
tran 1n 125u 0 20n
write pgen_idle.raw v(clk) v(vdd_latch) v(d) v(reset_b)
+ v(p_bare) v(vdd_bare) v(vss_bare) v(p_load) v(vdd_load) v(vss_load)
+ v(xbare.pint) v(xbare.n) v(xbare.PB) v(xbare.nx) v(xload.pint) v(xload.n) v(xload.PB) v(xload.nx)
+ v(clk_kit) v(p_kit) v(vdd_kit) v(vss_kit) v(xkit.pint) v(xkit.n) v(xkit.PB) v(xkit.nx) v(wire)
+ v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(q16)
+ i(vvdd_bare) i(vvdd_load) i(vvdd_kit)
.endc

.end
