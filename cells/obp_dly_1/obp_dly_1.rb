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

# channel tracks, centres
track_ab = 1.58
track_no = 1.29
track_vss = 1.98
track_jog = 2.26
bus_top = [3.28, 3.41]
bus_top_contact = 3.30
bus_bottom = [0.23, 0.36]
bus_bottom_contact = 0.48

# input inverter
mpi = b.device("MPI", margin, p_inv)
mni = b.device("MNI", margin, n_inv)

# stage one and the PtNf pair; MP1 over an empty n row, MN1 beside the pair
x_core = mpi.right_pad[1] + 0.21
mp1 = b.device("MP1", x_core, p_core)
mpt = b.device("MPT", mp1.right_pad[0], p_core)
mnf = b.device("MNF", mp1.right_pad[0], n_core)
mn1 = b.device("MN1", mnf.right_pad[0], n_core)
mn2 = b.device("MN2", mn1.right_pad[0], n_core)

# MP2 sits over MN2 with the y pads lined up
mp2_shape = b.probe("MP2")
mp2_x = mn2.right_pad[0] - mp2_shape.right_pad[0]
raise "MP2 overlaps MPT" if mp2_x < mpt.right_pad[1] + 0.21
mp2 = b.device("MP2", mp2_x, p_core)

# output inverter, clear of the bottom bus contact
bus_cx = mn2.right_pad[1] + 0.07 + 0.15
x_out = [bus_cx + 0.13 + 0.18 - 0.07, bus_cx + 0.15 + 0.07, mp2.right_pad[1] + 0.21].max
x_out = (x_out * 200 - 1e-6).ceil / 200.0
mpo = b.device("MPO", x_out, p_inv)
mno = b.device("MNO", x_out, n_inv)

# size envelope of this floorplan
[mp1, mpt, mp2].each do |d|
  raise "#{d.name} is too wide for this layout (channel top #{d.channel[1]})" if d.channel[1] > 2.79 + 1e-6
end
[mn1, mnf, mn2].each do |d|
  raise "#{d.name} is too wide for this layout (pad top #{d.pad_span[1]})" if d.pad_span[1] > 1.02 + 1e-6
end
[mpi, mpo].each { |d| raise "#{d.name} is too wide for this layout" if d.channel[1] > 3.30 + 1e-6 }
[mni, mno].each { |d| raise "#{d.name} is too wide for this layout" if d.channel[1] > 1.30 + 1e-6 }

site = b.row["row"]["site_width"]
width = ((mpo.right_pad[1] + margin) / site).ceil * site
b.frame(width)

n_inv_top = mni.pad_span[1]
p_inv_bottom = mpi.pad_span[0]

# supply stubs
[mpi, mpo].each { |d| b.metal_box(b.column(d.left_pad), d.pad_span[1], b.column(d.left_pad) + 0.16, rail_vdd) }
[mni, mno].each { |d| b.metal_box(b.column(d.left_pad), rail_vss, b.column(d.left_pad) + 0.16, d.pad_span[0]) }
[mp1, mp2].each { |d| b.metal_box(b.column(d.left_pad), d.pad_span[1] - 0.02, b.column(d.left_pad) + 0.16, rail_vdd) }
b.metal_box(b.column(mn1.right_pad), rail_vss, b.column(mn1.right_pad) + 0.16, mn1.pad_span[0] + 0.02)

# inverter gates through the gap
[[mpi, mni], [mpo, mno]].each do |p, n|
  b.poly_box([p.gate[0], n.gate[0]].min, n.channel[1], [p.gate[1], n.gate[1]].max, p.channel[0])
end

# input pin A
a_cx = mpi.gate[0] - 0.08
b.poly_contact(a_cx, track_ab, :x)
ab_x = b.column(mpi.right_pad)
b.pin("A", b.column(mpi.left_pad), n_inv_top + 0.18, ab_x - 0.18, p_inv_bottom - 0.20)

# ab: strap, wire to the MP1 gate, poly strip to the MN1 gate
b.metal_box(ab_x, n_inv, ab_x + 0.16, mpi.pad_span[1])
ab_cx = Obp.snap((mp1.gate[0] + mp1.gate[1]) / 2.0)
b.poly_box(mp1.gate[0], track_ab - 0.06, mp1.gate[1], mp1.channel[0])
b.poly_contact(ab_cx, track_ab)
b.metal_box(ab_x, track_ab - 0.08, ab_cx + 0.08, track_ab + 0.08)
b.poly_box(mp1.gate[0], track_ab - 0.06, mn1.gate[1], track_ab + 0.07)
b.poly_box(mn1.gate[0], mn1.channel[1], mn1.gate[1], track_ab + 0.07)
b.node_label("ab", ab_x + 0.08, (n_inv_top + p_inv_bottom) / 2.0)

# po strap, up to the top bus that feeds the MP2 gate
po_x = b.column(mp1.right_pad)
b.metal_box(po_x, n_core + 0.02, po_x + 0.16, bus_top_contact + 0.08)
po_cx = po_x + 0.08
b.poly_contact(po_cx, bus_top_contact, :x)
b.poly_box(po_cx - 0.15, bus_top[0], mp2.gate[1], bus_top[1])
b.poly_box(mp2.gate[0], mp2.channel[1], mp2.gate[1], bus_top[1])
b.node_label("po", po_cx, 2.0)

# MPT gate tied low by a wall over the MNF gate; the window lies between the po and no straps
no_p_x = b.column(mpt.right_pad)
wall_low = po_x + 0.16 + 0.18 + 0.08
wall_high = no_p_x - 0.18 - 0.08
raise "no room for the MPT tie between the po and no straps" if wall_low > wall_high + 1e-6
wall_cx = Obp.snap((wall_low + wall_high) / 2.0)
raise "the MPT tie misses the MNF gate" if wall_cx - 0.08 < mnf.gate[0] || wall_cx + 0.08 > mnf.gate[1]
b.poly_box(mpt.gate[0], track_vss - 0.15, mpt.gate[1], mpt.channel[0])
b.poly_contact(wall_cx, track_vss)
b.metal_box(wall_cx - 0.08, rail_vss, wall_cx + 0.08, track_vss)

# no strap with a jog from the MPT drain to the MN1 drain, then the trunk to the MN2 gate
no_n_x = b.column(mn1.left_pad)
b.metal_box(no_p_x, track_jog - 0.08, no_p_x + 0.16, p_core + 0.02)
b.metal_box(no_p_x, track_jog - 0.08, no_n_x + 0.16, track_jog + 0.08)
b.metal_box(no_n_x, n_core + 0.28, no_n_x + 0.16, track_jog + 0.08)
y_x = b.column(mn2.right_pad)
mn2_cx = Obp.snap([(mn2.gate[0] + mn2.gate[1]) / 2.0, y_x - 0.18 - 0.13].min)
b.poly_box(mn2.gate[0], mn2.channel[1], mn2.gate[1], track_no)
b.poly_contact(mn2_cx, track_no, :x)
b.metal_box(no_n_x, track_no - 0.08, mn2_cx, track_no + 0.08)
b.node_label("no", no_n_x + 0.08, 1.8)

# y strap, wire to the output inverter, bottom bus to the MNF gate
raise "MP2 and MN2 drains are not lined up" if (b.column(mp2.right_pad) - y_x).abs > 1e-6
b.metal_box(y_x, n_core + 0.02, y_x + 0.16, p_core + 0.28)
out_cx = mpo.gate[0] - 0.10
b.poly_contact(out_cx, track_ab, :x)
b.metal_box(y_x, track_ab - 0.08, out_cx, track_ab + 0.08)
b.poly_box(mnf.gate[0], bus_bottom[0], mnf.gate[1], mnf.channel[0])
b.poly_box(mnf.gate[0], bus_bottom[0], bus_cx, bus_bottom[1])
b.poly_contact(bus_cx, bus_bottom_contact, :x)
b.metal_box(y_x, bus_bottom_contact - 0.08, y_x + 0.16, n_core + 0.02)
b.metal_box(y_x, bus_bottom_contact - 0.08, bus_cx, bus_bottom_contact + 0.08)
b.node_label("y", y_x + 0.08, 2.0)

# output pin X
x_x = b.column(mpo.right_pad)
b.pin("X", x_x, n_inv, x_x + 0.16, mpo.pad_span[1])

b.write
