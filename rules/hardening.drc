DRAIN_SPACE = 2.0
CONTACT_GAP = 0.50
# the drain spacing rule holds between these two storage nodes only
LINES = %w[SB RB]
SUPPLIES = %w[VSS VDD]
LABEL_LAYERS = [[8, 0], [8, 25], [10, 0], [10, 25]]

CATEGORIES = {
  "drain_spacing" => "SB and RB source/drain diffusion closer than #{DRAIN_SPACE} um",
  "drain_missing" => "a storage node with no source/drain diffusion on its net",
  "lines_shorted" => "SB and RB on one net",
  "n_activ_ring" => "storage n+ diffusion not inside a closed p+ Activ ring tied to VSS",
  "p_activ_ring" => "storage p+ diffusion not inside a closed n+ Activ ring tied to VDD",
  "n_metal1_ring" => "storage n+ diffusion not inside a closed Metal1 ring over a p+ ring",
  "p_metal1_ring" => "storage p+ diffusion not inside a closed Metal1 ring over an n+ ring",
  "ring_contact_gap" => "ring contacts more than #{CONTACT_GAP} um apart along the ring",
}

$summary ||= $report && $report.sub(/\.lyrdb\z/, "") + ".txt"

def summarise(lines)
  text = lines.join("\n") + "\n"
  puts text
  File.write($summary, text) if $summary
end

def stop(reason)
  summarise(["cell #{$cell}", "layout #{$input}", "HARDENING ERROR #{reason}"])
  exit(2)
end

begin
  stop("no layout given (-rd input=...)") if !$input || $input.empty?
  stop("no cell given (-rd cell=...)") if !$cell || $cell.empty?
  stop("no report given (-rd report=...)") if !$report || $report.empty?
  storage = ($storage || "").split(",").map(&:strip).reject(&:empty?)
  stop("no storage nodes given (-rd storage=SB,RB,...)") if storage.empty?
  storage.each do |name|
    stop("storage node '#{name}' is not a net name") unless name.match?(/\A[A-Za-z_]\w*\z/)
    stop("storage node #{name} is a supply") if SUPPLIES.include?(name)
  end
  storage.uniq!
  pair = LINES & storage
  stop("storage names #{pair.first} without #{(LINES - pair).first}, and the drain spacing rule needs both") if pair.size == 1
  stop("no layout #{$input}") unless File.file?($input)
  stop("cannot read #{$input}") unless File.readable?($input)

  begin
    source($input, $cell)
  rescue StandardError => error
    stop("cannot read #{$cell} from #{$input}: #{error.message.lines.first.strip}")
  end
  report("hardening of #{$cell}", $report)
  verbose(false)

  # labels of the top cell
  texts = Hash.new { |hash, key| hash[key] = 0 }
  LABEL_LAYERS.each do |number, datatype|
    index = source.layout.find_layer(number, datatype)
    next unless index
    source.cell_obj.shapes(index).each(RBA::Shapes::STexts) { |shape| texts[shape.text_string] += 1 }
  end
  (storage + SUPPLIES).each do |name|
    stop("no label #{name} on Metal1 or Metal2 in the top cell #{$cell}") if texts[name].zero?
  end

  activ = input(1, 0)
  poly = input(5, 0)
  cont = input(6, 0)
  metal1 = input(8, 0)
  via1 = input(19, 0)
  metal2 = input(10, 0)
  psd = input(14, 0)
  nwell = input(31, 0)

  gate = activ & poly
  diffusion = activ - poly

  # nets from the layout's own connectivity
  connect(diffusion, cont)
  connect(cont, metal1)
  connect(metal1, via1)
  connect(via1, metal2)
  connect(metal1, labels(8, 0))
  connect(metal1, labels(8, 25))
  connect(metal2, labels(10, 0))
  connect(metal2, labels(10, 25))

  extracted = l2n_data
  nets = extracted.netlist.top_circuit.each_net.to_a
  labelled = lambda { |names| nets.select { |net| (net.name.to_s.split(",") & names).any? } }
  (storage + SUPPLIES).each do |name|
    stop("label #{name} lies on no Metal1 or Metal2 shape") if labelled.call([name]).empty?
  end
  # a storage node on a supply net would take the supply's taps for storage diffusion
  storage.each do |name|
    supply = labelled.call([name]).flat_map { |net| net.name.to_s.split(",") & SUPPLIES }.first
    stop("storage node #{name} is on one net with #{supply}") if supply
  end

  # Net shapes are taken from the extracted netlist, because joining two layers from DRC's nets() kept only
  # the first of them in KLayout 0.30.8.
  on = lambda do |layers, names|
    region = RBA::Region.new
    labelled.call(names).each do |net|
      layers.each { |layer| region += extracted.shapes_of_net(net, layer.data, true) }
    end
    DRC::DRCLayer.new(self, region)
  end

  found = {}
  count = lambda do |category, layer|
    layer.output(category, CATEGORIES[category])
    found[category] = (found[category] || 0) + layer.data.count
  end

  # every storage node has diffusion
  storage.each do |name|
    count.call("drain_missing", on.call([metal1, metal2], [name])) if on.call([diffusion], [name]).is_empty?
  end

  # drain spacing between SB and RB
  unless pair.empty?
    if labelled.call(["SB"]).any? { |net| net.name.to_s.split(",").include?("RB") }
      count.call("lines_shorted", on.call([metal1, metal2], ["SB"]).interacting(on.call([metal1, metal2], ["RB"])))
    end
    drains = LINES.to_h { |name| [name, on.call([diffusion], [name])] }
    count.call("drain_spacing", drains["SB"].separation(drains["RB"], DRAIN_SPACE.um))
    count.call("drain_spacing", drains["SB"] & drains["RB"])
  end

  # every storage diffusion in the hole of a closed ring of the other type, and of a closed Metal1 ring over it
  stored = on.call([diffusion], storage)
  n_diffusion = stored.not_overlapping(nwell)
  p_diffusion = stored.overlapping(nwell)

  tap = activ.not_interacting(gate)
  p_ring = tap.interacting(on.call([diffusion], ["VSS"])).overlapping(psd).not_overlapping(nwell)
  n_ring = tap.interacting(on.call([diffusion], ["VDD"])).overlapping(nwell).not_overlapping(psd)

  count.call("n_activ_ring", n_diffusion.not_inside(p_ring.holes))
  count.call("p_activ_ring", p_diffusion.not_inside(n_ring.holes))
  count.call("n_metal1_ring", n_diffusion.not_inside(metal1.overlapping(p_ring).holes))
  count.call("p_metal1_ring", p_diffusion.not_inside(metal1.overlapping(n_ring).holes))

  # contacts along every ring around a storage diffusion
  # Every contact is grown by half the gap, so a stretch of ring left uncovered is a gap over the limit where it
  # runs across the ring, from a hole to the outside or to another hole.
  around = (p_ring.holes + n_ring.holes).interacting(stored)
  rings = (p_ring + n_ring).interacting(around.sized(0.001.um))
  uncovered = rings - (cont & rings).sized((CONTACT_GAP / 2).um)
  holes = rings.holes
  outside = rings.hulls.sized(0.01.um) - rings.hulls
  touching = uncovered.sized(0.001.um)
  count.call("ring_contact_gap", uncovered.interacting(touching.interacting(holes, 2) +
                                                       touching.interacting(holes).interacting(outside)))

  lines = ["cell #{$cell}", "layout #{$input}", "storage nodes #{storage.join(", ")}",
           "storage diffusions #{n_diffusion.data.count} n+, #{p_diffusion.data.count} p+ " \
           "in #{around.data.count} rings"]
  CATEGORIES.each_key { |category| lines << "#{category} #{found[category] || 0}" }
  total = found.values.sum
  lines << (total.zero? ? "HARDENING PASS" : "HARDENING FAIL #{total} violations")
  summarise(lines)
  exit(total.zero? ? 0 : 1)
rescue SystemExit
  raise
rescue StandardError => error
  stop("#{error.class}: #{error.message.lines.first.to_s.strip}")
end
