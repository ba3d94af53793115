# klayout -b -r rules/guard_ring.drc -rd gds=FILE [-rd cell=uwb_vcdl] [-rd report=FILE.lyrdb]

# Every device of the cell must lie inside a closed substrate-tie guard ring. The ring is tie diffusion
# (Activ outside GatPoly and NWell) under pSD, covered by Metal1 and contacted along its whole length,
# and it is closed where its merged shape has a hole; every gate (GatPoly over Activ) must lie inside
# such a hole. The ring is built one condition at a time, so that a failure names the layer that breaks it.

# a stretch of ring this far (um) from any of its contacts counts as a gap
CONTACT_REACH = 1.0
SHOWN = 3

def ring_fail(message)
  puts "guard ring: FAIL: #{message}"
  exit(1)
end

def places(layer)
  shown = layer.data.each.first(SHOWN).map do |polygon|
    centre = polygon.bbox.center
    format("(%.2f, %.2f)", centre.x * 0.001, centre.y * 0.001)
  end
  shown.empty? ? "" : " near #{shown.join(', ')} um"
end

def mark(layer, name, description)
  layer.output(name, description) if $report && !$report.empty?
end

# inputs
($gds && !$gds.empty?) || ring_fail("no layout given (-rd gds=FILE)")
gds = File.expand_path($gds)
cell = ($cell && !$cell.empty?) ? $cell : "uwb_vcdl"
File.file?(gds) || ring_fail("#{gds}: no such file")
begin
  source(gds, cell)
rescue => error
  ring_fail("cannot read cell #{cell} of #{gds} (#{error.message})")
end

# KLayout writes the report after the script and exits 0 even when that fails, so it is opened first
if $report && !$report.empty?
  report_path = File.expand_path($report)
  begin
    File.open(report_path, "w") {}
  rescue SystemCallError => error
    ring_fail("cannot write the report #{report_path} (#{error.message})")
  end
  report("guard ring of #{cell}", report_path)
end

activ = input(1, 0)
poly = input(5, 0)
cont = input(6, 0)
metal1 = input(8, 0)
psd = input(14, 0)
nwell = input(31, 0)

gates = activ & poly
total = gates.count
ring_fail("#{cell} has no device (GatPoly over Activ)") if total == 0

# ring, one condition at a time: the ring of each stage, the layer whose shapes over the ring
# break it (or none, where it is what the stage leaves out), and the reason
tie = activ - poly
ptap_well = tie - nwell
ptap = ptap_well & psd
covered = ptap & metal1
contacted = covered & cont.inside(covered).sized(CONTACT_REACH)
stages = [
  [activ, nil, "no closed ring of Activ: the ring's Activ is cut, or there is no ring"],
  [tie, poly, "GatPoly crosses the ring"],
  [ptap_well, nwell, "NWell covers part of the ring"],
  [ptap, nil, "pSD is missing over part of the ring"],
  [covered, nil, "the ring's Metal1 is cut"],
  [contacted, nil, "part of the ring has no contact within #{CONTACT_REACH} um"]
]

# verdict. A gate counts as enclosed only while every stage so far holds it inside a hole, because
# removing GatPoly or NWell from a strip can open a hole in the strip itself; a stage that leaves
# more gates outside than the stage before breaks the ring.
reasons = []
outside = nil
previous = nil
stages.each do |ring, removed, reason|
  lost = gates.not_inside(ring.holes)
  count_before = outside ? outside.count : 0
  outside = outside ? outside | lost : lost
  count = outside.count
  if !previous
    if count == total
      reasons << reason
    elsif count > 0
      reasons << "the ring is closed, but these lie outside it#{places(outside)}"
    end
  elsif count > count_before
    closed = previous.with_holes(1, nil)
    cut = removed ? closed & removed : closed - ring
    mark(cut, "gap", "where the closed ring of the stage before breaks")
    reasons << "#{reason}#{places(cut)}"
  end
  previous = ring
end
if outside.count > 0
  mark(outside, "outside", "gates outside a closed guard ring")
  ring_fail("#{outside.count} of #{total} device gates of #{cell} lie outside a closed guard ring: #{reasons.join('; ')}")
end

mark(contacted.with_holes(1, nil), "ring", "closed guard ring")
puts "guard ring: PASS: all #{total} device gates of #{cell} lie inside a closed guard ring"
