require_relative "../../ruby/obpulse"

builder = Obp::Builder.new(Obp.params)
b = builder

# device rows: unit inverters full height, core devices narrow at fixed heights
n_inv = 0.56
p_inv = 2.14
n_core = 0.72
p_core = 2.56
margin = 0.12
rail_vss = 0.0
rail_vdd = b.row["row"]["height"]

# a multi-finger MNF sits higher, so that its po strap row keeps the 0.22 um wide-metal space to the VSS rail
n_raised = 0.78

# channel tracks, centres
# track_no leaves the MN2 gate contact 0.18 um above the pad metal of a 0.30 um MN2
track_no = 1.34
track_ab = 1.58
track_vss = 1.98
track_jog = 2.26
bus_top = [3.28, 3.41]
bus_top_contact = 3.30
bus_bottom = [0.23, 0.36]
bus_bottom_contact = 0.48

# strap rows that join the pads of one terminal of a multi-finger device
row_below_p = [2.22, 2.38]
row_above_p = [3.04, 3.20]
row_below_n = [0.44, 0.60]

# fingers of at most 0.30 um keep every core device in its pad row, so the tracks above hold for all of them
%w[MP1 MPT MP2 MN1 MNF MN2].each do |name|
  shape = b.probe(name)
  height = shape.pad_span[1] - shape.pad_span[0]
  raise "#{name} is too wide for this layout (activ #{height.round(3)} um high)" if height > 0.30 + 1e-6
end
%w[MPI MPO MNI MNO].each do |name|
  shape = b.probe(name)
  raise "#{name} has #{shape.gates.size} fingers; this layout draws one" unless shape.gates.size == 1
end

# input inverter
mpi = b.device("MPI", margin, p_inv)
mni = b.device("MNI", margin, n_inv)

# stage one: MP1 over an empty n row
x_core = mpi.right_pad[1] + 0.21
mp1 = b.device("MP1", x_core, p_core)

# the PtNf pair on one po column, with a gap after MP1 for the MPT gate tie and the top bus contact
# the po strap row under a multi-finger MP1 ends at its last pad, so the tie moves 0.16 um further out
x_pair = mp1.right_pad[0] + (mp1.fingers > 1 ? 0.72 : 0.56)
mpt = b.device("MPT", x_pair, p_core)
mnf_y = b.probe("MNF").fingers > 1 ? n_raised : n_core
mnf = b.device("MNF", x_pair, mnf_y)

# MN1 shares the no pad of a one-finger MNF and stands apart from a raised one
mn1 = b.device("MN1", mnf.fingers > 1 ? mnf.right_pad[1] + 0.21 : mnf.right_pad[0], n_core)
no_n_x = b.column(mn1.left_pad)

# MN2 shares the VSS pad of MN1 unless MP2, lined up over it, would then overlap MPT or the no jog
mn2_shape = b.probe("MN2")
mp2_shape = b.probe("MP2")
mn2_shared = mn1.right_pad[0]
mp2_left = mpt.right_pad[1] + 0.21
if mp2_shape.fingers > 1
  mp2_left = [mp2_left, no_n_x + 0.16 + 0.18 - b.column(mp2_shape.terminal_pads(:right).first)].max
end
mn2_clear = mp2_left + mp2_shape.right_pad[0] - mn2_shape.right_pad[0]
can_share = mn1.fingers.odd? && mn2_shape.fingers.odd?
shared_vss = can_share && mn2_clear <= mn2_shared + 1e-6
mn2_x = shared_vss ? mn2_shared : [mn2_clear, mn1.right_pad[1] + 0.21].max
mn2 = b.device("MN2", mn2_x, n_core)
mp2 = b.device("MP2", mn2.right_pad[0] - mp2_shape.right_pad[0], p_core)

# end pads keep the terminals of a single finger, so an even finger count has one terminal at both ends
mp1_po = mp1.terminal_pads(:right)
mpt_po = mpt.terminal_pads(:left)
mnf_po = mnf.terminal_pads(:left)
mn1_no = mn1.terminal_pads(:left)
mp2_y = mp2.terminal_pads(:right)
mn2_y = mn2.terminal_pads(:right)

# output inverter, clear of the bottom bus contact, with X on a routing track
bus_cx = mn2.right_pad[1] + 0.07 + 0.15
out_shape = b.probe("MPO")
x_out = [bus_cx + 0.13 + 0.18 - 0.07, bus_cx + 0.15 + 0.07, mp2.right_pad[1] + 0.21].max
x_offset = b.column(out_shape.right_pad)
x_out = b.track_column(x_out + x_offset) - x_offset
mpo = b.device("MPO", x_out, p_inv)
mno = b.device("MNO", x_out, n_inv)

[mni, mno].each { |d| raise "#{d.name} is too wide for this layout" if d.pad_span[1] > 1.30 + 1e-6 }
[mpi, mpo].each { |d| raise "#{d.name} is too wide for this layout" if d.pad_span[1] > 3.30 + 1e-6 }

site = b.row["row"]["site_width"]
width = ((mpo.right_pad[1] + margin) / site - 1e-6).ceil * site
b.frame(width)

n_inv_top = mni.pad_span[1]
p_inv_bottom = mpi.pad_span[0]

# supply stubs
[mpi, mpo].each { |d| b.metal_box(b.column(d.left_pad), d.pad_span[1], b.column(d.left_pad) + 0.16, rail_vdd) }
[mni, mno].each { |d| b.metal_box(b.column(d.left_pad), rail_vss, b.column(d.left_pad) + 0.16, d.pad_span[0]) }
[[mp1, mp1_po], [mp2, mp2_y]].each do |d, signal|
  (d.pads - signal).each { |pad| b.metal_box(b.column(pad), d.pad_span[1] - 0.02, b.column(pad) + 0.16, rail_vdd) }
end
vss_pads = (mn1.pads - mn1_no) + (mn2.pads - mn2_y)
vss_pads.uniq.each { |pad| b.metal_box(b.column(pad), rail_vss, b.column(pad) + 0.16, n_core + 0.02) }

# inverter gates through the gap
[[mpi, mni], [mpo, mno]].each do |p, n|
  b.poly_box([p.gate[0], n.gate[0]].min, n.channel[1], [p.gate[1], n.gate[1]].max, p.channel[0])
end

# input pin A
a_cx = mpi.gate[0] - 0.08
b.poly_contact(a_cx, track_ab, :x)
ab_x = b.column(mpi.right_pad)
b.pin("A", b.column(mpi.left_pad), n_inv_top + 0.18, ab_x - 0.18, track_ab + 0.23)

# ab: drain straps, a loop across the gap, wire to the MP1 gate, poly strip under the po, tie and no straps
# to the MN1 gates
# the drains are joined 0.34 um to the right of their column rather than along it, because a strap beside
# the A gate and pin couples the input edge onto ab, which then overshoots VDD at the slow corner
mp1_strips = b.gate_strips(mp1)
mn1_strips = b.gate_strips(mn1)
loop_x = ab_x + 0.16 + 0.18
loop_bottom = n_inv_top - 0.16
loop_top = (mp1.fingers > 1 ? row_below_p[0] : mp1.pad_span[0]) - 0.18
b.metal_box(ab_x, n_inv, ab_x + 0.16, n_inv_top)
b.metal_box(ab_x, loop_top - 0.16, ab_x + 0.16, mpi.pad_span[1])
b.metal_box(ab_x, loop_bottom, loop_x + 0.16, n_inv_top)
b.metal_box(ab_x, loop_top - 0.16, loop_x + 0.16, loop_top)
b.metal_box(loop_x, loop_bottom, loop_x + 0.16, loop_top)
ab_cx = Obp.snap(mp1_strips.first[1] - 0.15)
mp1_strips.each { |strip| b.poly_box(strip[0], track_ab - 0.06, strip[1], mp1.channel[0]) }
b.poly_contact(ab_cx, track_ab)
b.metal_box(loop_x, track_ab - 0.08, ab_cx + 0.08, track_ab + 0.08)
b.poly_box(mp1_strips.first[0], track_ab - 0.06, mn1_strips.last[1], track_ab + 0.07)
mn1_strips.each { |strip| b.poly_box(strip[0], mn1.channel[1], strip[1], track_ab + 0.07) }
b.node_label("ab", loop_x + 0.08, (loop_bottom + loop_top) / 2.0)

# po: strap from the MNF pad to the MPT pad, bridge to the MP1 pad, riser to the top bus that feeds the MP2 gates
po_x = b.column(mpt.left_pad)
gap_cx = Obp.snap(x_pair - 0.23)
raise "the MPT gate tie is too close to the MP1 gate" if gap_cx - 0.15 < mp1.gates.last[1] + 0.18 - 1e-6
b.metal_box(po_x, mnf_y + 0.02, po_x + 0.16, p_core + 0.28)
b.metal_box(b.column(mp1.right_pad), p_core, po_x + 0.16, p_core + 0.30)
b.metal_box(b.column(mp1.right_pad), p_core, gap_cx + 0.08, bus_top_contact)
b.poly_contact(gap_cx, bus_top_contact, :x)
mp2_strips = b.gate_strips(mp2)
b.poly_box(gap_cx - 0.15, bus_top[0], mp2_strips.last[1], bus_top[1])
mp2_strips.each { |strip| b.poly_box(strip[0], mp2.channel[1], strip[1], bus_top[1]) }
b.node_label("po", po_x + 0.08, 1.80)

# po strap rows: under MP1, over MPT into the riser, under MNF
b.strap_pads(mp1_po, row_below_p, p_core + 0.02) if mp1.fingers > 1
if mpt.fingers > 1
  b.strap_pads(mpt_po, row_above_p, p_core + 0.28)
  # the row meets the riser under the top bus contact, filled up to the contact metal so that no notch is left
  b.metal_box(gap_cx, row_above_p[0], gap_cx + 0.13, bus_top_contact + 0.08)
  b.metal_box(gap_cx, row_above_p[0], po_x, row_above_p[1])
end
b.strap_pads(mnf_po, row_below_n, mnf_y + 0.02) if mnf.fingers > 1

# MPT gates tied low through a wall in the gap, down past the empty n row to the VSS rail
mpt_strips = b.gate_strips(mpt)
mpt_strips.each { |strip| b.poly_box(strip[0], track_vss - 0.065, strip[1], mpt.channel[0]) }
b.poly_box(gap_cx, track_vss - 0.065, mpt_strips.last[1], track_vss + 0.065)
b.poly_contact(gap_cx, track_vss)
b.metal_box(gap_cx - 0.08, rail_vss, gap_cx + 0.08, track_vss)

# no: drops from the MPT pads, jog to the MN1 pad, then the trunk over the MNF and MN1 pads to the MN2 gate contact
no_p = (mpt.pads - mpt_po).map { |pad| b.column(pad) }
no_p.each { |x| b.metal_box(x, track_jog - 0.08, x + 0.16, p_core + 0.02) }
jog = no_p + [no_n_x]
b.metal_box(jog.min, track_jog - 0.08, jog.max + 0.16, track_jog + 0.08)
b.metal_box(no_n_x, n_core + 0.28, no_n_x + 0.16, track_jog + 0.08)
no_mnf = mnf.fingers > 1 ? (mnf.pads - mnf_po).map { |pad| b.column(pad) } : []
no_mnf.each { |x| b.metal_box(x, mnf_y + 0.28, x + 0.16, track_no + 0.08) }
mn1_no.drop(1).each { |pad| b.metal_box(b.column(pad), n_core + 0.28, b.column(pad) + 0.16, track_no + 0.08) }

y_x = b.column(mn2.right_pad)
y_first = b.column(mn2_y.first)
mn2_strips = b.gate_strips(mn2)
mn2_cx = Obp.snap([(mn2_strips.first[0] + mn2_strips.first[1]) / 2.0, y_first - 0.18 - 0.08].min)
raise "the MN2 gate contact is too close to the MN1 gate" if mn2_cx - 0.15 < mn1.gates.last[1] + 0.18 - 1e-6
if mn2.fingers > 1
  # a bar on the gate end caps; one at the contact would leave a notch over gates longer than the strip
  b.poly_box([mn2_cx - 0.15, mn2_strips.first[0]].min, mn2.pad_span[1] + 0.07, mn2_strips.last[1], mn2.pad_span[1] + 0.20)
else
  b.poly_box(mn2_strips.first[0], mn2.channel[1], mn2_strips.first[1], track_no + 0.15)
end
b.poly_contact(mn2_cx, track_no)
b.metal_box(([no_n_x] + no_mnf).min, track_no - 0.08, mn2_cx, track_no + 0.08)
if mn1.fingers.even? && mn2_cx - 0.08 < b.column(mn1.right_pad) + 0.16 + 0.18
  # the contact sits just past the strap of the MN1 end pad; fill between them rather than leave a notch
  b.metal_box(b.column(mn1.right_pad), track_no - 0.13, mn2_cx, track_no + 0.13)
end
b.node_label("no", no_n_x + 0.08, 1.80)

# y: strap from MN2 to MP2, strap rows over MN2 and under MP2, wire to the output inverter, bottom bus to the MNF gates
raise "MP2 and MN2 drains are not lined up" if (b.column(mp2.right_pad) - y_x).abs > 1e-6
mnf_strips = b.gate_strips(mnf)
b.metal_box(y_x, n_core + 0.02, y_x + 0.16, p_core + 0.28)
mn2_y[0...-1].each { |pad| b.metal_box(b.column(pad), n_core + 0.28, b.column(pad) + 0.16, track_ab + 0.08) }
b.strap_pads(mp2_y, row_below_p, p_core + 0.02) if mp2.fingers > 1
out_cx = mpo.gate[0] - 0.10
b.poly_contact(out_cx, track_ab, :x)
b.metal_box(y_first, track_ab - 0.08, out_cx, track_ab + 0.08)
mnf_strips.each { |strip| b.poly_box(strip[0], bus_bottom[0], strip[1], mnf.channel[0]) }
b.poly_box(mnf_strips.first[0], bus_bottom[0], bus_cx, bus_bottom[1])
b.poly_contact(bus_cx, bus_bottom_contact, :x)
b.metal_box(y_x, bus_bottom_contact - 0.08, y_x + 0.16, n_core + 0.02)
b.metal_box(y_x, bus_bottom_contact - 0.08, bus_cx, bus_bottom_contact + 0.08)
b.node_label("y", y_x + 0.08, 2.0)

# output pin X
x_x = b.column(mpo.right_pad)
b.pin("X", x_x, n_inv, x_x + 0.16, mpo.pad_span[1])

b.write
