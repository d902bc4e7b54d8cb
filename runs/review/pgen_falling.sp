* obp_pgen_1 sketch: peak of P on slow falling CLK edges, with MP1 and MPC driven by CLK itself

.lib cornerMOSlv.lib mos_tt
.include ../../cells/obp_pgen_1/obp_pgen_1.spice

.param vdd=1.2 slew=329.4p
.temp 25
.options method=gear

VDD VDD 0 {vdd}
VSS VSS 0 0

* clk ramp, 20 % to 80 % in slew; the rise is always fast, the fall is swept
VCLK CLK 0 PWL(0 0 1n 0 1.031n {vdd} 3n {vdd} {3n+slew/0.6} 0)
X1 CLK P VDD VSS obp_pgen_1
CP P 0 39f

.control
set num_threads=1
option interp
echo "corner fall_slew peak_after_fall_V peak_of_pulse_V"
foreach s 329.4p 1000p 2500p 6000p
  alterparam slew=$s
  reset
  tran 2p 16n 0 2p
  meas tran pulse max v(P) from=1n to=2.9n
  meas tran second max v(P) from=3n to=16n
  echo "tt $s $&second $&pulse"
end
.endc

.end
