* obp_dly_1 at the typical corner: delay and output slew by ngspice measures, apart from the characteriser
.lib {models}/cornerMOSlv.lib mos_tt
.include {netlist}
.temp 25

Xcell A X VDD VSS obp_dly_1
Vsupply VDD 0 1.2
Vground VSS 0 0
* 20 % to 80 % in {slew} ns is a full ramp of {ramp} ns
Vin A 0 PULSE(0 1.2 1n {ramp}n {ramp}n 15n 40n)
Cout X 0 {load}p

.control
set num_threads=1
tran 5p 35n
meas tran rise_delay trig v(A) val=0.6 rise=1 targ v(X) val=0.6 rise=1
meas tran fall_delay trig v(A) val=0.6 fall=1 targ v(X) val=0.6 fall=1
meas tran rise_slew trig v(X) val=0.24 rise=1 targ v(X) val=0.96 rise=1
meas tran fall_slew trig v(X) val=0.96 fall=1 targ v(X) val=0.24 fall=1
.endc
.end
