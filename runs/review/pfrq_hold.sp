* obp_pfrq_1 sketch: hold time against clock-to-Q

.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice

.param vdd=1.2 slew=18.6p delta=400p
.param tr={slew/0.6}
.temp 25
.options method=gear

* pulse generator
* node p is named pint because spice folds case and would merge it with P
.subckt pgen CLK P PB VDD VSS
XMP1 pint CLK VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMN1 n CLK VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.252p as=0.252p pd=2.16u ps=2.16u
XMFB pint P n VSS sg13_lv_nmos w=0.15u l=0.32u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMPC n CLK VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMK pint PB n VSS sg13_lv_nmos w=0.15u l=1.00u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XNAND PB CLK pint VDD VSS sg13g2_nand2_1
XINV P PB VDD VSS sg13g2_inv_1
.ends

* pulsed latch with reset
.subckt pfrq CLK D RESET Q VDD VSS
XPG CLK P PB VDD VSS pgen
XDI db D VDD VSS sg13g2_inv_1
XTN db P s VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.143p as=0.143p pd=1.52u ps=1.52u
XTP db PB s VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 ad=0.252p as=0.252p pd=2.16u ps=2.16u
XSTORE m s RESET VDD VSS sg13g2_nor2_1
XFP1 fp m VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XFP2 s P fp VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XFN2 s PB fn VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XFN1 fn m VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XOUT Q s RESET VDD VSS sg13g2_nor2_1
.ends

* the same latch with a buffer before the D inverter
.subckt pfrq_delayed CLK D RESET Q VDD VSS
XBUF dd D VDD VSS sg13g2_buf_1
XLATCH CLK dd RESET Q VDD VSS pfrq
.ends

VDD VDD 0 {vdd}
VSS VSS 0 0
VRST RESET 0 0

XDUT CLK D RESET Q VDD VSS pfrq
CQ Q 0 2f
XFIX CLK D RESET QFIX VDD VSS pfrq_delayed
CQFIX QFIX 0 2f

* clock and data ramps are linear, 20 % to 80 % in slew
* clock, rising edges every 1 ns from 0.5 ns
VCLK CLK 0 PULSE(0 {vdd} {0.5n-tr/2} {tr} {tr} {0.45n-tr} 1n)

* data: four prep and test pairs
* prep edges at 0.5, 2.5, 4.5, 6.5 ns hold 1, 0, 0, 1
* test edges at 1.5, 3.5, 5.5, 7.5 ns see 0, 0, 1, 1 and then the opposite value delta after the edge
VD D 0 PWL(
+ 0 {vdd}
+ {1.0n-tr/2} {vdd} {1.0n+tr/2} 0
+ {1.5n+delta-tr/2} 0 {1.5n+delta+tr/2} {vdd}
+ {2.0n-tr/2} {vdd} {2.0n+tr/2} 0
+ {3.5n+delta-tr/2} 0 {3.5n+delta+tr/2} {vdd}
+ {4.0n-tr/2} {vdd} {4.0n+tr/2} 0
+ {5.0n-tr/2} 0 {5.0n+tr/2} {vdd}
+ {5.5n+delta-tr/2} {vdd} {5.5n+delta+tr/2} 0
+ {6.0n-tr/2} 0 {6.0n+tr/2} {vdd}
+ {7.5n+delta-tr/2} {vdd} {7.5n+delta+tr/2} 0
+ 8.5n 0)

.control
set num_threads=1
option interp

* clean run, D changes 400 ps after each test edge
tran 2p 8.4n 0 2p
meas tran tclk when v(CLK)=0.6 rise=2
meas tran tprise when v(xdut.P)=0.6 rise=2
meas tran tpfall when v(xdut.P)=0.6 fall=2
meas tran tmfall when v(xdut.m)=0.6 fall=1 from=1.5n
meas tran tqfall when v(Q)=0.6 fall=1 from=1.5n
meas tran tclk3 when v(CLK)=0.6 rise=6
meas tran tprise3 when v(xdut.P)=0.6 rise=6
meas tran tmrise when v(xdut.m)=0.6 rise=1 from=5.5n
meas tran tqrise when v(Q)=0.6 rise=1 from=5.5n
let d = (tprise - tclk) * 1e12
let width = (tpfall - tprise) * 1e12
let write_mfall = (tmfall - tprise) * 1e12
let write_mrise = (tmrise - tprise3) * 1e12
let ckq_fall = (tqfall - tclk) * 1e12
let ckq_rise = (tqrise - tclk3) * 1e12
let margin = width / max(write_mfall, write_mrise)
let bound = min(ckq_fall, ckq_rise) - 30
set bound = "$&bound"
echo "d_ps $&d width_ps $&width t_write_ps $&write_mfall $&write_mrise margin $&margin"
echo "ckq_fall_ps $&ckq_fall ckq_rise_ps $&ckq_rise bound_ps $bound"

* hold sweep
* a test passes when Q, 850 to 900 ps after the edge, shows the value that D had at the edge
echo "delta_ps plan: pass1 pass2 pass3 pass4 ckq_fall_ps ckq_rise_ps delayed: pass1 pass2 pass3 pass4"
set hold = -1
set holdfix = -1
set dly = 0
while $dly le 200
  let sec = $dly * 1e-12
  alterparam delta = $&sec
  reset
  tran 2p 8.4n 0 2p
  meas tran q1 find v(Q) at=2.4n
  meas tran q2 find v(Q) at=4.4n
  meas tran q3 find v(Q) at=6.4n
  meas tran q4 find v(Q) at=8.35n
  meas tran f1 find v(QFIX) at=2.4n
  meas tran f2 find v(QFIX) at=4.4n
  meas tran f3 find v(QFIX) at=6.4n
  meas tran f4 find v(QFIX) at=8.35n
  meas tran tqfall when v(Q)=0.6 fall=1 from=1.5n to=2.4n
  meas tran tqrise when v(Q)=0.6 rise=1 from=5.5n to=6.4n
  let pass1 = q1 lt 0.6
  let pass2 = q2 lt 0.6
  let pass3 = q3 gt 0.6
  let pass4 = q4 gt 0.6
  let fix1 = f1 lt 0.6
  let fix2 = f2 lt 0.6
  let fix3 = f3 gt 0.6
  let fix4 = f4 gt 0.6
  let ckq_fall = (tqfall - 1.5n) * 1e12
  let ckq_rise = (tqrise - 5.5n) * 1e12
  echo "$dly plan: $&pass1 $&pass2 $&pass3 $&pass4 $&ckq_fall $&ckq_rise delayed: $&fix1 $&fix2 $&fix3 $&fix4"
  let passed = pass1 * pass2 * pass3 * pass4
  let fixed = fix1 * fix2 * fix3 * fix4
  if passed eq 0
    set hold = -1
  else
    if $hold lt 0
      set hold = $dly
    end
  end
  if fixed eq 0
    set holdfix = -1
  else
    if $holdfix lt 0
      set holdfix = $dly
    end
  end
  let next = $dly + 5
  set dly = "$&next"
end
echo "hold_ps plan $hold delayed $holdfix bound_ps $bound"
.endc

.end
