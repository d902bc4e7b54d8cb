require "json"

module Obp

  UM = 1000

  def self.dbu(value)
    (value * UM).round
  end

  def self.snap(value)
    (value * 200).round / 200.0
  end

  def self.utf8(text)
    text.to_s.dup.force_encoding("UTF-8")
  end

  # one placed transistor, in um, read back from the pcell's own shapes
  class Device
    attr_reader :name, :kind, :gates, :pads, :channel, :pad_span

    def initialize(name, kind, gates, pads, channel, pad_span)
      @name = name
      @kind = kind
      @gates = gates
      @pads = pads
      @channel = channel
      @pad_span = pad_span
    end

    def left_pad
      @pads.first
    end

    def right_pad
      @pads.last
    end

    def gate
      @gates.first
    end
  end

  class Builder
    attr_reader :layout, :top, :row, :devices, :width

    PCELL_LAYERS_KEPT = [[1, 0], [5, 0], [6, 0], [8, 0]]

    def initialize(params)
      @params = params
      @row = params["row"]
      @sizes = params["devices"]
      @layout = RBA::Layout.new
      @layout.dbu = 1.0 / UM
      @layout.technology_name = "sg13g2"
      @top = @layout.create_cell(params["cell"])
      @devices = {}
      @drawn = []
      @width = nil
    end

    def layer(pair)
      @layout.layer(pair[0], pair[1])
    end

    def activ; layer([1, 0]); end
    def poly; layer([5, 0]); end
    def cont; layer([6, 0]); end
    def metal; layer([8, 0]); end

    def box(target, x1, y1, x2, y2)
      xa, xb = [x1, x2].minmax
      ya, yb = [y1, y2].minmax
      [xa, xb, ya, yb].each do |v|
        raise "coordinate #{v} is off the 5 nm grid" if (Obp.dbu(v) % 5) != 0 || (v * UM - Obp.dbu(v)).abs > 1e-3
      end
      @top.shapes(target).insert(RBA::Box.new(Obp.dbu(xa), Obp.dbu(ya), Obp.dbu(xb), Obp.dbu(yb)))
    end

    def text(target, name, x, y)
      @top.shapes(target).insert(RBA::Text.new(Obp.utf8(name), RBA::Trans.new(Obp.dbu(x), Obp.dbu(y))))
    end

    # row frame
    def frame(width)
      @width = width
      height = @row["row"]["height"]
      site = @row["row"]["site_width"]
      steps = (width / site).round
      raise "cell width #{width} is not a whole number of sites" if (steps * site - width).abs > 1e-6

      box(layer(@row["boundary"]["layer"]), 0, 0, width, height)

      rails = @row["rails"]
      half = rails["width"] / 2.0
      pin_layer = layer(@row["pins"]["layer"])
      text_layer = layer(@row["pins"]["text_layer"])
      [["VSS", rails["vss_y"]], ["VDD", rails["vdd_y"]]].each do |name, y|
        box(layer(rails["layer"]), 0, y - half, width, y + half)
        box(pin_layer, 0, y - half, width, y + half)
        text(text_layer, name, width / 2.0, y)
      end

      taps = @row["taps"]
      tap_half = taps["activ_height"] / 2.0
      size = taps["contact_size"]
      [rails["vss_y"], rails["vdd_y"]].each do |y|
        box(layer(taps["activ_layer"]), 0, y - tap_half, width, y + tap_half)
        x = taps["contact_offset"]
        while x + size <= width + 1e-9
          box(layer(taps["contact_layer"]), x, y - size / 2.0, x + size, y + size / 2.0)
          x += taps["contact_pitch"]
        end
      end

      well = @row["nwell"]
      box(layer(well["layer"]), -well["overhang"], well["bottom"], width + well["overhang"], well["top"])

      implant = @row["psd"]
      over = implant["overhang"]
      box(layer(implant["layer"]), -over, implant["pmos_bottom"], width + over, implant["pmos_top"])
      box(layer(implant["layer"]), -over, implant["tap_bottom"], width + over, implant["tap_top"])
    end

    def size_of(name)
      size = @sizes[name]
      raise "device #{name} is not in the schematic" unless size
      size
    end

    def pcell_for(name)
      @pcells ||= {}
      return @pcells[name] if @pcells[name]
      size = size_of(name)
      kind = { "sg13_lv_nmos" => "nmos", "sg13_lv_pmos" => "pmos" }[size["model"]]
      raise "device #{name} has model #{size['model']}, which the layout cannot draw" unless kind

      parameters = {
        Obp.utf8("w") => Obp.utf8(format("%.3fu", size["w"])),
        Obp.utf8("l") => Obp.utf8(format("%.3fu", size["l"])),
        Obp.utf8("ng") => Obp.utf8(size["ng"].to_s)
      }
      pcell = @layout.create_cell(Obp.utf8(kind), Obp.utf8("SG13_dev"), parameters)
      raise "pcell library SG13_dev did not give a #{kind} for #{name}" unless pcell
      if pcell.bbox_per_layer(activ).empty? || pcell.bbox_per_layer(poly).empty?
        raise "pcell #{kind} for #{name} (w=#{size['w']} l=#{size['l']} ng=#{size['ng']}) drew no device"
      end
      @pcells[name] = [kind, pcell]
    end

    # geometry of a device as if placed with its activ corner at the origin
    def probe(name)
      kind, pcell = pcell_for(name)
      activ_box = pcell.bbox_per_layer(activ)
      measure(name, kind, pcell, RBA::Trans.new(-activ_box.left, -activ_box.bottom))
    end

    # place a pcell transistor with its lower-left activ corner at (x, y) and flatten it; without wiring only
    # its activ and gate poly are kept, and the caller draws the contacts
    def device(name, x, y, wiring: true)
      raise "device #{name} drawn twice" if @devices[name]
      kind, pcell = pcell_for(name)
      activ_box = pcell.bbox_per_layer(activ)
      shift = RBA::Trans.new(Obp.dbu(x) - activ_box.left, Obp.dbu(y) - activ_box.bottom)

      (wiring ? PCELL_LAYERS_KEPT : PCELL_LAYERS_KEPT.first(2)).each do |pair|
        source = @layout.layer(pair[0], pair[1])
        @top.shapes(source).insert(RBA::Region.new(pcell.begin_shapes_rec(source)).transformed(shift))
      end

      placed = measure(name, kind, pcell, shift)
      @devices[name] = placed
      @drawn << name
      placed
    end

    def measure(name, kind, pcell, shift)
      gate_region = RBA::Region.new(pcell.begin_shapes_rec(poly)) & RBA::Region.new(pcell.begin_shapes_rec(activ))
      gates = gate_region.merged.each.map { |p| p.bbox.transformed(shift) }.sort_by(&:left)
      contacts = RBA::Region.new(pcell.begin_shapes_rec(cont)).merged
      columns = {}
      contacts.each do |p|
        b = p.bbox.transformed(shift)
        columns[b.left] ||= []
        columns[b.left] << b
      end
      activ_box = pcell.bbox_per_layer(activ).transformed(shift)
      pads = columns.keys.sort.map do |left|
        # pad = 0.30 um of activ around the contact column
        [(left - 70) / UM.to_f, (left + 230) / UM.to_f]
      end
      raise "pcell for #{name} has #{gates.size} gates and #{pads.size} contact columns" unless pads.size == gates.size + 1
      channel = [gates.first.bottom / UM.to_f, gates.first.top / UM.to_f]
      gate_spans = gates.map { |g| [g.left / UM.to_f, g.right / UM.to_f] }
      pad_span = [activ_box.bottom / UM.to_f, activ_box.top / UM.to_f]
      Device.new(name, kind, gate_spans, pads, channel, pad_span)
    end

    # drawing helpers in um
    def metal_box(x1, y1, x2, y2)
      box(metal, x1, y1, x2, y2)
    end

    def poly_box(x1, y1, x2, y2)
      box(poly, x1, y1, x2, y2)
    end

    # a 0.16 um contact on a 0.30 um poly pad; metal endcaps of 0.05 um along x or y
    def poly_contact(cx, cy, endcaps = :y)
      box(poly, cx - 0.15, cy - 0.15, cx + 0.15, cy + 0.15)
      box(cont, cx - 0.08, cy - 0.08, cx + 0.08, cy + 0.08)
      if endcaps == :x
        box(metal, cx - 0.13, cy - 0.08, cx + 0.13, cy + 0.08)
      else
        box(metal, cx - 0.08, cy - 0.13, cx + 0.08, cy + 0.13)
      end
    end

    # x of the contact column of a pad
    def column(pad)
      pad[0] + 0.07
    end

    def covers_grid?(x1, y1, x2, y2)
      pitch_x = @row["pins"]["grid_x"]
      pitch_y = @row["pins"]["grid_y"]
      xs = ((x1 / pitch_x - 1e-6).ceil..(x2 / pitch_x + 1e-6).floor).to_a
      ys = ((y1 / pitch_y - 1e-6).ceil..(y2 / pitch_y + 1e-6).floor).to_a
      !xs.empty? && !ys.empty?
    end

    def pin(name, x1, y1, x2, y2)
      raise "pin #{name} covers no crossing of the routing grid" unless covers_grid?(x1, y1, x2, y2)
      box(metal, x1, y1, x2, y2)
      box(layer(@row["pins"]["layer"]), x1, y1, x2, y2)
      text(layer(@row["pins"]["text_layer"]), name, (x1 + x2) / 2.0, (y1 + y2) / 2.0)
    end

    # inner node label, outside every pin shape, so probes still resolve under a layout fault
    def node_label(name, x, y)
      text(layer(@row["pins"]["text_layer"]), name, x, y)
    end

    def write
      missing = @sizes.keys - @drawn
      raise "schematic devices not drawn: #{missing.sort.join(', ')}" unless missing.empty?
      raise "cell frame was not drawn" unless @width

      others = []
      @layout.each_cell { |c| others << c.cell_index unless c.cell_index == @top.cell_index }
      others.each { |index| @layout.delete_cell(index) if @layout.is_valid_cell_index?(index) }
      @layout.write(Obp.utf8(@params["gds"]))
    end
  end

  def self.params
    path = $params
    raise "no parameters file: run with -rd params=FILE" if path.nil? || path.empty?
    JSON.parse(File.read(path))
  end
end

module Obp

  # a pmos over an nmos with both drains in one contact column and the gates joined at a poly contact
  class Inverter
    attr_reader :p, :n, :input_x, :output_x, :right

    def initialize(p, n, input_x, output_x, right)
      @p = p
      @n = n
      @input_x = input_x
      @output_x = output_x
      @right = right
    end
  end

  class Builder
    # centre of the input contact, left of the gates, so its metal stays clear of the drain strap
    INPUT_CONTACT_OFFSET = 0.10

    # least x of the drain pads that keeps every shape of the inverter at or right of left
    def inverter_drain(p_name, n_name, left)
      shapes = [probe(p_name), probe(n_name)]
      contact_x = shapes.map { |d| d.gate[0] - d.right_pad[0] }.min - INPUT_CONTACT_OFFSET
      reach = (shapes.map { |d| -d.right_pad[0] } + [contact_x - 0.15]).min
      ((left - reach) * 200 - 1e-6).ceil / 200.0
    end

    # p_name over n_name with the drain pads at drain_x, and the gates joined at a poly contact in the gap at track
    def inverter(p_name, n_name, drain_x, p_y, n_y, track)
      p_shape = probe(p_name)
      n_shape = probe(n_name)
      p = device(p_name, drain_x - p_shape.right_pad[0], p_y)
      n = device(n_name, drain_x - n_shape.right_pad[0], n_y)
      if n.pad_span[1] + 0.20 > track - 0.08 + 1e-6 || p.pad_span[0] - 0.20 < track + 0.08 - 1e-6
        raise "the gap between #{n_name} and #{p_name} holds no contact at #{track}"
      end
      psd = @row["psd"]
      if p.channel[0] < psd["pmos_bottom"] + 0.30 - 1e-6 || p.channel[1] > psd["pmos_top"] - 0.30 + 1e-6
        raise "#{p_name} gate is not enclosed by pSD by 0.30 um"
      end
      if n.channel[0] < psd["tap_top"] + 0.30 - 1e-6 || n.channel[1] > psd["pmos_bottom"] - 0.30 + 1e-6
        raise "#{n_name} gate comes within 0.30 um of pSD"
      end
      rail_vss = @row["rails"]["vss_y"]
      rail_vdd = @row["rails"]["vdd_y"]

      # supply stubs and the drain strap
      [[n, rail_vss], [p, rail_vdd]].each do |d, rail|
        middle = Obp.snap((d.pad_span[0] + d.pad_span[1]) / 2.0)
        metal_box(column(d.left_pad), rail, column(d.left_pad) + 0.16, middle)
      end
      output_x = column(p.right_pad)
      metal_box(output_x, Obp.snap((n.pad_span[0] + n.pad_span[1]) / 2.0), output_x + 0.16,
                Obp.snap((p.pad_span[0] + p.pad_span[1]) / 2.0))

      # gates into a poly band at the track
      input_x = Obp.snap([p.gate[0], n.gate[0]].min - INPUT_CONTACT_OFFSET)
      gate_right = [p.gate[1], n.gate[1]].max
      poly_box(n.gate[0], n.channel[1], n.gate[1], track)
      poly_box(p.gate[0], track, p.gate[1], p.channel[0])
      poly_box(input_x - 0.15, track - 0.15, gate_right, track + 0.15)
      poly_contact(input_x, track, :x)

      right = [p.right_pad[1], n.right_pad[1]].max
      Inverter.new(p, n, input_x, output_x, right)
    end
  end
end

module Obp
  class Builder
    # left edge of a strap at or right of x_min, centred on a vertical routing track
    def track_column(x_min, width = 0.16)
      pitch = @row["pins"]["grid_x"]
      track = ((x_min + width / 2.0) / pitch - 1e-6).ceil * pitch
      Obp.snap(track - width / 2.0)
    end

    # where a gate leaves its device: the left end of the first gate, at most 0.30 um long
    def gate_strip(device)
      [device.gate[0], [device.gate[0] + 0.30, device.gate[1]].min]
    end
  end
end

module Obp
  class Device
    def fingers
      @gates.size
    end

    # pads on the terminal of the end pad at side (:left or :right), as fingers alternate source and drain
    def terminal_pads(side)
      last = @pads.size - 1
      @pads.each_index.select { |index| side == :left ? index.even? : (last - index).even? }.map { |index| @pads[index] }
    end
  end

  class Builder
    # gate_strip of every finger
    def gate_strips(device)
      device.gates.map { |gate| [gate[0], [gate[0] + 0.30, gate[1]].min] }
    end

    # pads of one terminal joined by a strap row from span[0] to span[1], with a riser from each pad edge at y
    def strap_pads(pads, span, y)
      columns = pads.map { |pad| column(pad) }
      columns.each { |x| metal_box(x, [span[0], y].min, x + 0.16, [span[1], y].max) }
      metal_box(columns.min, span[0], columns.max + 0.16, span[1])
    end
  end
end

module Obp
  class Builder
    CONTACT_PITCH = 0.41

    # contacts down the column of a pad from the top contact's top edge at y_high to no lower than y_low,
    # with a metal strip over them; returns the strip as [bottom, top]
    def pad_contacts(pad, y_low, y_high)
      contacts_at(column(pad), y_low, y_high)
    end

    # the same at the column x
    def contacts_at(x, y_low, y_high)
      raise "no room for a contact between #{y_low.round(3)} and #{y_high.round(3)} um" if y_high - y_low < 0.16 - 1e-6
      top = Obp.snap(y_high)
      while top - 0.16 >= y_low - 1e-6
        box(cont, x, top - 0.16, x + 0.16, top)
        bottom = top - 0.16
        top = Obp.snap(top - CONTACT_PITCH)
      end
      strip = [Obp.snap(bottom - 0.05), Obp.snap(y_high + 0.05)]
      metal_box(x, strip[0], x + 0.16, strip[1])
      strip
    end

    # gate poly of a one-finger device carried from y1 to y2 over its own width
    def gate_poly(device, y1, y2)
      poly_box(device.gate[0], y1, device.gate[1], y2)
    end
  end
end
