require_relative "../../ruby/obpulse"

params = Obp.params
b = Obp::Builder.new(params)

# size envelope: model, finger counts, finger width and length in um
ENVELOPE = {
  "MP1" => ["sg13_lv_pmos", 1..1, [0.15, 1.12], [0.13, 0.5]],
  "MPC" => ["sg13_lv_pmos", 1..1, [0.15, 1.12], [0.13, 0.5]],
  "MN1" => ["sg13_lv_nmos", 1..1, [0.15, 0.74], [0.13, 0.5]],
  "MFB" => ["sg13_lv_nmos", 1..1, [0.15, 0.74], [0.13, 1.0]],
  "MK" => ["sg13_lv_nmos", 1..1, [0.15, 0.30], [0.5, 2.0]],
  "MPA" => ["sg13_lv_pmos", 1..1, [0.15, 1.12], [0.13, 0.13]],
  "MPB" => ["sg13_lv_pmos", 1..1, [0.15, 1.12], [0.13, 0.13]],
  "MNA" => ["sg13_lv_nmos", 1..1, [0.15, 0.74], [0.13, 0.13]],
  "MNB" => ["sg13_lv_nmos", 1..1, [0.15, 0.74], [0.13, 0.13]],
  "MPO" => ["sg13_lv_pmos", 1..4, [0.15, 1.12], [0.13, 0.13]],
  "MNO" => ["sg13_lv_nmos", 1..4, [0.15, 0.74], [0.13, 0.13]]
}.freeze

params["devices"].each_key do |name|
  model, fingers, width, length = ENVELOPE[name]
  raise "#{name} is not a device of this layout" unless model
  size = b.size_of(name)
  raise "#{name} is a #{size['model']}; this layout draws a #{model}" unless size["model"] == model
  counts = fingers.min == fingers.max ? fingers.min.to_s : "#{fingers.min} to #{fingers.max}"
  raise "#{name} has #{size['ng']} fingers; this layout draws #{counts}" unless fingers.include?(size["ng"])
  finger = size["w"] / size["ng"]
  if finger < width[0] - 1e-6 || finger > width[1] + 1e-6
    raise "#{name} finger width #{finger.round(3)} um is outside the #{width[0]} to #{width[1]} um that this layout draws"
  end
  if size["l"] < length[0] - 1e-6 || size["l"] > length[1] + 1e-6
    raise "#{name} length #{size['l']} um is outside the #{length[0]} to #{length[1]} um that this layout draws"
  end
end

def snap_up(value)
  ((value - 1e-6) * 200).ceil / 200.0
end

def snap_down(value)
  ((value + 1e-6) * 200).floor / 200.0
end

def height(shape)
  shape.pad_span[1] - shape.pad_span[0]
end

psd = b.row["psd"]
rail_vss = b.row["rails"]["vss_y"]
rail_vdd = b.row["rails"]["vdd_y"]
site = b.row["row"]["site_width"]
grid_x = b.row["pins"]["grid_x"]
grid_y = b.row["pins"]["grid_y"]

# rows: nmos gates 0.30 um over the tap pSD, the nand2 nmos up to 0.31 um under the NWell, pmos gates 0.30 um
# inside their pSD
n_bottom = psd["tap_top"] + 0.30
n_top = b.row["nwell"]["bottom"] - 0.31
p_top = psd["pmos_top"] - 0.30
margin = 0.12

# metal rows under the gap: n along the rail at the wide-metal space, pint from MNB under the nand2, and pint
# over the nmos row
rail_edge = rail_vss + b.row["rails"]["width"] / 2.0
n_wire = [rail_edge + 0.22, rail_edge + 0.38]
pint_low = [0.62, 0.78]
pint_track = [0.94, 1.10]

# nmos contact heights: low rows 0.07 over n_bottom, the nand2 row 0.07 under n_top, the MNB gate contact
# 0.14 um under the tallest MNB, and the MK-MFB pint pad 0.18 um over the n wire; MK sits on that pad
low_contact = n_bottom + 0.15
high_contact = n_top - 0.15
below_contact = n_top - 0.74 - 0.22
pint_contact = n_wire[1] + 0.26
mk_bottom = pint_contact - 0.15

# the gap, sized for the tallest devices (nmos to 1.44 um under the nand2, pmos from 2.18 um): the PB
# contact over the nand2 nmos, PB back from MPB over the pmos row, the clock contact 0.18 um under that,
# and the PB bar between the end caps
pb_contact = n_top + 0.22
pb_path = [2.04, 2.20]
clock_contact = pb_path[0] - 0.31
bar = [1.64, 1.77]
n_riser_top = 1.90

# poly links beyond both rows, which pass under the rail stubs
bottom_link = [0.28, 0.41]
top_link = [p_top + 0.07, p_top + 0.20]

# the shared MPA-MP1 VDD pad keeps its contacts 0.18 um over the PB path
vdd_floor = pb_path[1] + 0.23

# room left on the pmos row for the largest MPC between the MP1 drain and an n pad over the MFB drain:
# end pad, activ space, narrow pads round a 0.5 um gate
mpc_span = 0.23 + 0.21 + 0.07 + 0.30 + 0.5 + 0.14

names = %w[MNB MNA MPA MPB MP1 MN1 MK MFB MNO MPO]
shape = names.to_h { |name| [name, b.probe(name)] }

y = {}
%w[MNB MNA].each { |name| y[name] = n_top - height(shape[name]) }
%w[MN1 MNO].each { |name| y[name] = n_bottom }
y["MK"] = mk_bottom
y["MFB"] = n_bottom + height(shape["MFB"]) >= mk_bottom + 0.30 - 1e-6 ? n_bottom : mk_bottom
%w[MPA MPB MP1 MPO].each { |name| y[name] = p_top - height(shape[name]) }
y.transform_values! { |value| Obp.snap(value) }

# a wide device stands 0.03 um back from a pad that it shares with a device whose activ reaches past its
# own, so that its gate end caps keep the 0.07 um to that activ that a narrow device's keep
stand_back = lambda do |own, other|
  wide = shape[own].channel[1] - shape[own].channel[0] >= 0.30 - 1e-6
  reach = y[other] < y[own] - 1e-6 || y[other] + height(shape[other]) > y[own] + height(shape[own]) + 1e-6
  wide && reach ? 0.03 : 0.0
end

# x of the right one of two devices on a shared pad, and the shared contact column
x = {}
shared = {}
pair = lambda do |left, right|
  column = x[left] + shape[left].right_pad[0] + 0.07 + stand_back.call(left, right)
  shared[[left, right]] = column
  x[right] = column + stand_back.call(right, left) - 0.07
end

# columns along the cell from x = 0, moved to the margin before anything is drawn
x["MNB"] = 0.0
pair.call("MNB", "MNA")
pb_column = x["MNA"] + shape["MNA"].right_pad[0] + 0.07
x["MPA"] = x["MNA"] + shape["MNA"].gate[0] - shape["MPA"].gate[0]
x["MPB"] = x["MPA"] - stand_back.call("MPA", "MPB") - stand_back.call("MPB", "MPA") - shape["MPB"].right_pad[0]
pair.call("MPB", "MPA")
pair.call("MPA", "MP1")
pint_pmos = x["MP1"] + shape["MP1"].right_pad[0] + 0.07

# MN1 after a gap that takes the pint riser 0.18 um clear of the PB6 and VSS metal; MPC room checked
# before MK and MFB are set
x["MN1"] = pb_column + 0.61
pair.call("MN1", "MK")
pair.call("MK", "MFB")
n_riser = x["MFB"] + shape["MFB"].right_pad[0] + 0.07
short = snap_up(pint_pmos + mpc_span - n_riser)
if short > 0
  x["MN1"] += short
  pair.call("MN1", "MK")
  pair.call("MK", "MFB")
  n_riser = x["MFB"] + shape["MFB"].right_pad[0] + 0.07
end

# output stage past a gap that holds the MFB gate contact
x["MNO"] = n_riser + 0.67
x["MPO"] = x["MNO"]
shift = margin - [x["MNB"], x["MPB"]].min
x.transform_values! { |value| Obp.snap(value + shift) }
shared.transform_values! { |value| Obp.snap(value + shift) }
pb_column = Obp.snap(pb_column + shift)
n_riser = Obp.snap(n_riser + shift)

placed = {}
(names - %w[MNO MPO]).each { |name| placed[name] = b.device(name, x[name], y[name], wiring: false) }
%w[MNO MPO].each { |name| placed[name] = b.device(name, x[name], y[name]) }
mnb, mna, mpa, mpb, mp1, mn1, mk, mfb, mno, mpo = placed.values_at(*names)

width = [mno.right_pad[1], mpo.right_pad[1]].max + margin
b.frame(((width / site) - 1e-6).ceil * site)

# supplies
vss_nand = b.column(mnb.left_pad)
strip = b.pad_contacts(mnb.left_pad, high_contact - 0.08, high_contact + 0.08)
b.metal_box(vss_nand - 0.07, rail_vss, vss_nand + 0.09, strip[1])
vss_mn1 = b.column(mn1.left_pad)
b.pad_contacts(mn1.left_pad, low_contact - 0.08, low_contact + 0.08)
b.metal_box(vss_mn1, rail_vss, vss_mn1 + 0.16, low_contact)
vdd_shared = shared[%w[MPA MP1]]
[[b.column(mpb.left_pad), mpb.pad_span[0] + 0.07],
 [vdd_shared, [vdd_floor, [mpa, mp1].map { |device| device.pad_span[0] }.max + 0.07].max]].each do |column, floor|
  strip = b.contacts_at(column, floor, p_top - 0.07)
  b.metal_box(column, strip[1] - 0.05, column + 0.16, rail_vdd)
end
mno.pads.each_index.select(&:odd?).each do |index|
  column = b.column(mno.pads[index])
  b.metal_box(column, rail_vss, column + 0.16, mno.pad_span[0] + 0.05)
end
mpo.pads.each_index.select(&:odd?).each do |index|
  column = b.column(mpo.pads[index])
  b.metal_box(column, mpo.pad_span[1] - 0.05, column + 0.16, rail_vdd)
end

# nx: a floating pad, given a Metal1 area over 0.09 um2
nx = shared[%w[MNB MNA]]
b.contacts_at(nx, high_contact - 0.08, high_contact + 0.08)
b.metal_box(nx - 0.10, high_contact - 0.19, nx + 0.26, high_contact + 0.13)
b.node_label("nx", nx + 0.08, high_contact)

# clock: MNA and MN1 on a link under the nmos row, MPA and MP1 on a link over the pmos row, joined through
# the MNA-MPA column
b.poly_box(mna.gate[0], mna.channel[1], mna.gate[1], mpa.channel[0])
[mna, mn1].each { |device| b.gate_poly(device, bottom_link[0], device.channel[0]) }
b.poly_box(mna.gate[0], bottom_link[0], mn1.gate[1], bottom_link[1])
[mpa, mp1].each { |device| b.gate_poly(device, device.channel[1], top_link[1]) }
b.poly_box(mpa.gate[0], top_link[0], mp1.gate[1], top_link[1])

# pint: MNB gate contact under MNB, a run under the nand2 and a riser in the gap to MN1, the track over the
# nmos row to the MK-MFB pad, and the MP1 drain down to the track; MPB joined to MNB across the gap
mnb_contact_x = snap_up([vss_nand + 0.40, (mnb.gate[0] + mnb.gate[1]) / 2.0].max)
raise "the MNB gate contact is too close to the MNA gate" if mnb_contact_x + 0.33 > mna.gate[0] + 1e-6
b.poly_contact(mnb_contact_x, below_contact, :x)
b.gate_poly(mnb, below_contact, mnb.channel[0])
b.gate_poly(mnb, mnb.channel[1], bar[1])
b.gate_poly(mpb, bar[0], mpb.channel[0])
b.poly_box([mnb.gate[0], mpb.gate[0]].min, bar[0], [mnb.gate[1], mpb.gate[1]].max, bar[1])
riser = [pb_column + 0.34, pb_column + 0.50]
pint_column = shared[%w[MK MFB]]
pint_pmos = b.column(mp1.right_pad)
b.metal_box(mnb_contact_x - 0.13, below_contact - 0.08, mnb_contact_x + 0.13, pint_low[1])
b.metal_box(mnb_contact_x - 0.13, pint_low[0], riser[1], pint_low[1])
b.metal_box(riser[0], pint_low[0], riser[1], pint_track[1])
b.box(b.cont, pint_column, pint_contact - 0.08, pint_column + 0.16, pint_contact + 0.08)
b.metal_box(pint_column - 0.05, pint_contact - 0.08, pint_column + 0.21, pint_track[1])
b.metal_box(riser[0], pint_track[0], pint_column + 0.21, pint_track[1])
strip = b.pad_contacts(mp1.right_pad, mp1.pad_span[0] + 0.07, p_top - 0.07)
b.metal_box(pint_pmos, pint_track[0], pint_pmos + 0.16, strip[0])
b.node_label("pint", (pint_pmos + 0.16 + shared[%w[MN1 MK]]) / 2.0, (pint_track[0] + pint_track[1]) / 2.0)

# PB: the MNA drain up to a contact on the PB bar, the MPB-MPA drain along the pmos row and down to it; the
# bar reaches MK and every gate of the output stage
pb_contact_x = snap_up(mna.gate[1] + 0.33)
b.poly_contact(pb_contact_x, pb_contact, :y)
b.poly_box(pb_contact_x, bar[0], [mno.gates.last[1], mpo.gates.last[1]].max, bar[1])
b.pad_contacts(mna.right_pad, high_contact - 0.08, high_contact + 0.08)
b.metal_box(pb_column, high_contact - 0.13, pb_column + 0.16, pb_path[1])
b.metal_box(pb_column, pb_contact - 0.08, pb_contact_x + 0.08, pb_contact + 0.08)
pb_pmos = shared[%w[MPB MPA]]
strip = b.contacts_at(pb_pmos, [mpb, mpa].map { |device| device.pad_span[0] }.max + 0.07, p_top - 0.07)
b.metal_box(pb_pmos, pb_path[0], pb_pmos + 0.16, strip[0])
b.metal_box(pb_pmos, pb_path[0], pb_column + 0.16, pb_path[1])
b.node_label("PB", pb_column + 0.08, (high_contact + pb_contact) / 2.0)
b.poly_box(mk.gate[0], mk.channel[1], mk.gate[1], bar[1])
mno.gates.each { |gate| b.poly_box(gate[0], mno.channel[1], gate[1], bar[1]) }
mpo.gates.each { |gate| b.poly_box(gate[0], bar[0], gate[1], mpo.channel[0]) }

# clock contact left of the MNA-MPA column, its pad 0.18 um from the PB contact pad and its metal 0.18 um from
# the MNA drain; the pin on it
clock_x = snap_down([pb_contact_x - 0.48, pb_column - 0.26].min)
column_right = [mnb.gate[1], mpb.gate[1]].max
raise "the clock contact is too close to the MNB-MPB column" if clock_x - 0.15 < column_right + 0.18 - 1e-6
raise "the clock contact misses the MNA-MPA column" if clock_x + 0.15 < mna.gate[0] + 1e-6
b.poly_contact(clock_x, clock_contact, :y)
b.metal_box(clock_x - 0.28, clock_contact - 0.13, clock_x + 0.08, clock_contact + 0.13)
clock_grid = ((clock_x + 0.08) / grid_x + 1e-6).floor * grid_x
clock_grid_y = ((clock_contact - 0.13) / grid_y - 1e-6).ceil * grid_y
raise "no clock pin site left of the clock contact" if clock_grid - 0.08 < 0.09
b.pin("CLK", [clock_grid - 0.08, clock_x - 0.08].min, clock_contact - 0.13, clock_x + 0.08,
      [clock_grid_y + 0.08, clock_contact - 0.13 + 0.16].max)

# n: MN1 drain and the MFB source along the rail, the MFB source pad up into the gap
n_column = b.column(mn1.right_pad)
b.contacts_at(n_column, low_contact - 0.08, low_contact + 0.08)
b.pad_contacts(mfb.right_pad, mfb.pad_span[0] + 0.07, mfb.pad_span[1] - 0.07)
b.metal_box(n_column, n_wire[0], n_riser + 0.16, n_wire[1])
b.metal_box(n_riser, n_wire[0], n_riser + 0.16, n_riser_top)
b.node_label("n", (n_column + n_riser) / 2.0 + 0.08, (n_wire[0] + n_wire[1]) / 2.0)

# MPC: VDD pad toward MP1, n pad over the MFB source, clock on the link over the pmos row
mpc_shape = b.probe("MPC")
mpc = b.device("MPC", n_riser - 0.07 - mpc_shape.right_pad[0], Obp.snap(p_top - height(mpc_shape)), wiring: false)
strip = b.pad_contacts(mpc.left_pad, mpc.pad_span[0] + 0.07, p_top - 0.07)
b.metal_box(b.column(mpc.left_pad), strip[1] - 0.05, b.column(mpc.left_pad) + 0.16, rail_vdd)
strip = b.pad_contacts(mpc.right_pad, mpc.pad_span[0] + 0.07, p_top - 0.07)
b.metal_box(n_riser, n_riser_top - 0.10, n_riser + 0.16, strip[0])
b.gate_poly(mpc, mpc.channel[1], top_link[1])
b.poly_box(mp1.gate[0], top_link[0], mpc.gate[1], top_link[1])

# P: MFB gate on a link under its n pad to a contact in the gap, wired to the first output drain
p_contact_x = n_riser + 0.45
b.gate_poly(mfb, bottom_link[0], mfb.channel[0])
b.poly_box(mfb.gate[0], bottom_link[0], p_contact_x + 0.15, bottom_link[1])
b.poly_box(p_contact_x - 0.15, bottom_link[0], p_contact_x + 0.15, low_contact)
b.poly_contact(p_contact_x, low_contact, :y)
b.metal_box(p_contact_x - 0.08, low_contact - 0.08, b.column(mno.pads[0]) + 0.16, low_contact + 0.08)
drains_n = mno.pads.each_index.select(&:even?).map { |index| b.column(mno.pads[index]) }
drains_p = mpo.pads.each_index.select(&:even?).map { |index| b.column(mpo.pads[index]) }
drains_n.each { |column| b.metal_box(column, mno.pad_span[1] - 0.05, column + 0.16, clock_grid_y + 0.08) }
drains_p.each { |column| b.metal_box(column, clock_grid_y - 0.08, column + 0.16, mpo.pad_span[0] + 0.05) }

# the output drains strapped over the PB bar, out to the grid line that costs the least metal, and the pin
# there at the clock pin height
strap = [(drains_n + drains_p).min, (drains_n + drains_p).max + 0.16]
lines = (((n_riser + 0.42) / grid_x - 1e-6).ceil..((b.width - 0.17) / grid_x + 1e-6).floor).map { |k| k * grid_x }
p_grid = lines.min_by { |line| [strap[0] - (line - 0.08), 0].max + [(line + 0.08) - strap[1], 0].max }
raise "no output pin site between the n riser and the cell edge" unless p_grid
strap = [[strap[0], p_grid - 0.08].min, [strap[1], p_grid + 0.08].max]
b.metal_box(strap[0], clock_grid_y - 0.08, strap[1], clock_grid_y + 0.08)
b.pin("P", p_grid - 0.08, clock_grid_y - 0.08, p_grid + 0.08, clock_grid_y + 0.08)

b.write
