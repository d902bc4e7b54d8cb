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

    # place a pcell transistor with its lower-left activ corner at (x, y) and flatten it
    def device(name, x, y)
      raise "device #{name} drawn twice" if @devices[name]
      kind, pcell = pcell_for(name)
      activ_box = pcell.bbox_per_layer(activ)
      shift = RBA::Trans.new(Obp.dbu(x) - activ_box.left, Obp.dbu(y) - activ_box.bottom)

      PCELL_LAYERS_KEPT.each do |pair|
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
