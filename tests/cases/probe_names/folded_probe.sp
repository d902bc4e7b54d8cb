* a bench that probes the inner node of obp_case_apart as p, which reads the pin P

Xdut clk out vdd 0 obp_case_apart
Vdd vdd 0 1.2
Vclk clk 0 PWL(0 0 1n 0 1.031n 1.2)

.control
tran 10p 3n
meas tran peak max v(xdut.p)
write folded.raw v(clk) v(OUT) v(xdut.pint)
.endc
.end
