* obp_pgen_1 sketch: pulse at P against the load on P

.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice

.param vdd=1.2 slew=18.6p cload=2f
.temp 25
.options method=gear

VDD VDD 0 {vdd}
VSS VSS 0 0

* clk ramp, 20 % to 80 % in slew
VCLK CLK 0 PWL(0 0 200p 0 {200p+slew/0.6} {vdd} 1.5n {vdd} {1.5n+slew/0.6} 0)

* bbm stage
* node p is named pint because spice folds case and would merge it with P
XMP1 pint CLK VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMN1 n CLK VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.252p as=0.252p pd=2.16u ps=2.16u
XMFB pint P n VSS sg13_lv_nmos w=0.15u l=0.32u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMPC n CLK VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMK pint PB n VSS sg13_lv_nmos w=0.15u l=1.00u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u

* and gate
XNAND PB CLK pint VDD VSS sg13g2_nand2_1
XINV P PB VDD VSS sg13g2_inv_1

CP P 0 {cload}

.control
set num_threads=1
option interp
* rate is the slope of P from 0.2 to 0.5 V
echo "slew load delay_ps width_ps peak_V rate_mV_per_ps"
foreach s 18.6p 329.4p
  foreach c 2f 10f 20f 50f 100f
    alterparam slew=$s
    alterparam cload=$c
    reset
    tran 1p 1.5n 0 1p
    meas tran tclk when v(CLK)=0.6 rise=1
    meas tran trise when v(P)=0.6 rise=1
    meas tran tfall when v(P)=0.6 fall=1
    meas tran peak max v(P) from=0 to=1.4n
    meas tran t02 when v(P)=0.2 rise=1
    meas tran t05 when v(P)=0.5 rise=1
    let delay = (trise - tclk) * 1e12
    let width = (tfall - trise) * 1e12
    let rate = 0.3 / (t05 - t02) * 1e-9
    echo "$s $c $&delay $&width $&peak $&rate"
  end
end
.endc

.end
