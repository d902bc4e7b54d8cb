* obp_pgen_1 with nothing on P at the typical corner: pulse width by an ngspice measure, apart from obpulse.bench
.lib {models}/cornerMOSlv.lib mos_tt
.include {netlist}
.temp 25

Xcell clk out vdd 0 obp_pgen_1
Vsupply vdd 0 1.2
* 18.6 ps from 20 % to 80 % is a full ramp of 31 ps
Vclk clk 0 PWL(0 0 5n 0 5.031n 1.2)

.control
set num_threads=1
tran 2p 8n 0 10p
meas tran width trig v(out) val=0.6 rise=1 targ v(out) val=0.6 fall=1
.endc
.end
