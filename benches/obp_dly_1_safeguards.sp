* obp_dly_1 safeguards: input edges, then rail bounce with A held high and held low

Xdut a x vdd vss obp_dly_1
Cload x 0 10f

* 18.6 ps from 20 % to 80 % is a straight ramp of 31 ps
Va a 0 PWL(0 0 1n 0 1.031n {vdd} 14.5n {vdd} 14.531n 0)

* the cell's own rails step by 0.1 V with 50 ps edges, apart from the source of A
Vvdd vdd 0 PWL(0 {vdd} 6.5n {vdd} 6.55n {vdd-0.1} 8.5n {vdd-0.1} 8.55n {vdd}
+ 20n {vdd} 20.05n {vdd-0.1} 22n {vdd-0.1} 22.05n {vdd})
Vvss vss 0 PWL(0 0 10.5n 0 10.55n 0.1 12.5n 0.1 12.55n 0
+ 24n 0 24.05n 0.1 26n 0.1 26.05n 0)

* the 31 ps input edge kicks ab over VDD for about 20 ps, and a largest step of 1 ps reads that peak
* within 0.001 V of a 0.5 ps step
.control
set filetype=binary
set num_threads=1
tran 2p 28n 0 1p
write safeguards.raw v(a) v(x) v(xdut.ab) v(xdut.po) v(xdut.no) v(xdut.y) v(vdd) v(vss)
.endc
.end
