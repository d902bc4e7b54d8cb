* study cells as non-inverting delays: swing after each input edge, output edges per input edge

VDD VDD 0 {vdd}
VSS VSS 0 0
VA A 0 PULSE(0 {vdd} 1n 100p 100p 49.9n 100n 2)

* each study cell drives 10 fF from the shared input, and its name joins the foreach list below
Xobp_ref_chain A X_obp_ref_chain VDD VSS obp_ref_chain
Cobp_ref_chain X_obp_ref_chain VSS 10f
Xobp_ref_chain_d200 A X_obp_ref_chain_d200 VDD VSS obp_ref_chain_d200
Cobp_ref_chain_d200 X_obp_ref_chain_d200 VSS 10f
Xobp_ref_chain_d750 A X_obp_ref_chain_d750 VDD VSS obp_ref_chain_d750
Cobp_ref_chain_d750 X_obp_ref_chain_d750 VSS 10f
Xobp_ref_chain_d1500 A X_obp_ref_chain_d1500 VDD VSS obp_ref_chain_d1500
Cobp_ref_chain_d1500 X_obp_ref_chain_d1500 VSS 10f
Xobp_dly_d200 A X_obp_dly_d200 VDD VSS obp_dly_d200
Cobp_dly_d200 X_obp_dly_d200 VSS 10f
Xobp_dly_d750 A X_obp_dly_d750 VDD VSS obp_dly_d750
Cobp_dly_d750 X_obp_dly_d750 VSS 10f
Xobp_dly_d1500 A X_obp_dly_d1500 VDD VSS obp_dly_d1500
Cobp_dly_d1500 X_obp_dly_d1500 VSS 10f

.control
tran 10p 201n
let level = v(VDD)[0]
let input = v(A) gt level / 2
let samples = length(input)
let input_edges = floor(mean(abs(input[1,samples - 1] - input[0,samples - 2])) * (samples - 1) + 0.5)
foreach cell obp_ref_chain obp_ref_chain_d200 obp_ref_chain_d750 obp_ref_chain_d1500 obp_dly_d200 obp_dly_d750 obp_dly_d1500
  meas tran {$cell}_high1 find v(X_$cell) at=50n
  meas tran {$cell}_low1 find v(X_$cell) at=100n
  meas tran {$cell}_high2 find v(X_$cell) at=150n
  meas tran {$cell}_low2 find v(X_$cell) at=200n
  let swings = vector(4)
  let swings[0] = {$cell}_high1 / level
  let swings[1] = 1 - {$cell}_low1 / level
  let swings[2] = {$cell}_high2 / level
  let swings[3] = 1 - {$cell}_low2 / level
  let swing = vecmin(swings)
  let above = v(X_$cell) gt level / 2
  let points = length(above)
  let changes = abs(above[1,points - 1] - above[0,points - 2])
  let edges = floor(mean(changes) * (points - 1) + 0.5) / input_edges
  echo {$cell}_swing = $&swing
  echo {$cell}_edges = $&edges
end
.endc

.end
