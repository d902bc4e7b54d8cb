* a bench that probes obp_case_apart by the names of its schematic

Xdut clk out vdd 0 obp_case_apart
Vdd vdd 0 1.2
Vclk clk 0 PWL(0 0 1n 0 1.031n 1.2)

.control
tran 10p 3n
write apart.raw v(clk) v(out) v(xdut.pint) v(xdut.P)
.endc
.end
