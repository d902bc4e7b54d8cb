require_relative "../../ruby/obpulse"

b = Obp::Builder.new(Obp.params)

# rows and the one routing track through the gap
n_y = 0.56
p_y = 2.14
track = 1.58
margin = 0.12
activ_space = 0.21
site = b.row["row"]["site_width"]
grid_x = b.row["pins"]["grid_x"]

# four inverters left to right, each clear of the last
input = b.inverter("MPI", "MNI", b.inverter_drain("MPI", "MNI", margin), p_y, n_y, track)
first = b.inverter("MP1", "MN1", b.inverter_drain("MP1", "MN1", input.right + activ_space), p_y, n_y, track)
second = b.inverter("MP2", "MN2", b.inverter_drain("MP2", "MN2", first.right + activ_space), p_y, n_y, track)

# the output drain column is moved right onto a routing grid line, so that the X pin covers a crossing
drain_x = b.inverter_drain("MPO", "MNO", second.right + activ_space)
line = ((drain_x + 0.07 + 0.08) / grid_x - 1e-6).ceil * grid_x
output = b.inverter("MPO", "MNO", Obp.snap(line - 0.15), p_y, n_y, track)

b.frame(((output.right + margin) / site - 1e-6).ceil * site)

# inner nets along the track
[[input, first, "ab"], [first, second, "m"], [second, output, "y"]].each do |from, to, name|
  b.metal_box(from.output_x, track - 0.08, to.input_x, track + 0.08)
  b.node_label(name, from.output_x + 0.08, (from.n.pad_span[1] + from.p.pad_span[0]) / 2.0)
end

# pins
b.pin("A", b.column(input.n.left_pad), input.n.pad_span[1] + 0.18, input.output_x - 0.18, input.p.pad_span[0] - 0.20)
b.pin("X", output.output_x, output.n.pad_span[0], output.output_x + 0.16, output.p.pad_span[1])

b.write
