* sg13g2_inv_1 with 100 fF behind an sg13g2_inv_1 driver at the typical corner: delays by ngspice measures, apart from obpulse.study
.lib {models}/cornerMOSlv.lib mos_tt
.include {netlist}
.temp 25

* the extracted inverter's ports are Y A VDD VSS
Xdriver a drive vdd 0 sg13g2_inv_1
Xcell y a vdd_cell 0 sg13g2_inv_1
Vsupply vdd 0 1.2
Vcell vdd_cell 0 1.2
* 18.6 ps from 20 % to 80 % is a full ramp of 31 ps
Vdrive drive 0 PULSE(1.2 0 1n 31p 31p 10n 40n)
Cout y 0 100f

.control
set num_threads=1
tran 2p 22n
meas tran fall_delay trig v(a) val=0.6 rise=1 targ v(y) val=0.6 fall=1
meas tran rise_delay trig v(a) val=0.6 fall=1 targ v(y) val=0.6 rise=1
.endc
.end
