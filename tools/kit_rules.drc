# LU.b and wide-line spacing check

# Layer numbers come from the PDK's own deck (rule_decks/layers_def.drc and
# sg13g2.lyp) and rule values from rule_decks/sg13g2_tech_default.json, both
# under $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech.

# A check that cannot run exits with 2, a layout with violations with 1.
def cannot_run(message)
  $stderr.puts("kit_rules: #{message}")
  exit 2
end

# Open the layout
cannot_run("no input, give -rd input=FILE.gds") if $input.to_s.empty?
cannot_run("no report, give -rd report=FILE.lyrdb") if $report.to_s.empty?
cannot_run("cannot read #{$input}") unless File.file?($input) && File.readable?($input)
layout = RBA::Layout.new
begin
  layout.read($input)
rescue => error
  cannot_run("cannot read #{$input}: #{error.message}")
end
top_cells = layout.top_cells
cannot_run("#{$input} has #{top_cells.size} top cells, exactly one is needed") unless top_cells.size == 1

threads(1)
source(layout, top_cells[0])
report("LU.b and wide-line spacing", $report)

# Derive the LU.b layers
activ = input(1, 0)
nsd_block = input(7, 21)
cont = input(6, 0)
psd = input(14, 0)
nwell = input(31, 0)
pwell_block = input(46, 21)

substrate_activ = activ.not(nwell).not(pwell_block)
n_plus = substrate_activ.not(psd.join(nsd_block))
ties = substrate_activ.and(psd).interacting(cont)

# Grow the ties by the LU.b reach
# The disc is an inscribed 64-gon, so the reach falls short of 20 um by up to
# 25 nm and a borderline N+ area is flagged rather than passed.
lu_b_reach = 20.0
radius = lu_b_reach / dbu
disc = RBA::Polygon.new((0...64).map do |step|
  angle = 2 * Math::PI * step / 64
  RBA::Point.new((radius * Math.cos(angle)).round, (radius * Math.sin(angle)).round)
end)
reach = DRC::DRCLayer.new(self, ties.data.minkowski_sum(disc))

# Flag every N+ part beyond reach
# The kit's deck flags only N+ areas with no part in reach, which lets a long
# area run far past 20 um.
lu_b = n_plus.not(reach).merged
lu_b.output("LU.b", "Max. space from any portion of N+Activ inside PWell to a pSD-PWell tie is #{lu_b_reach} um")
lu_b_count = lu_b.count

# List the wide-line rules
wide_rules = [["M1.e", "Metal1", 8, 0.22, 0.3, 1.0], ["M1.f", "Metal1", 8, 0.6, 10.0, 10.0]]
[[2, 10], [3, 30], [4, 50], [5, 67]].each do |level, layer|
  wide_rules << ["M#{level}.e", "Metal#{level}", layer, 0.24, 0.39, 1.0]
  wide_rules << ["M#{level}.f", "Metal#{level}", layer, 0.6, 10.0, 10.0]
end
wide_rules << ["TM2.bR", "TopMetal2", 134, 5.0, 5.0, 50.0]
inductor = input(27, 0)

# Check the space beside each wide line
# A wide line in both inputs of one check shields itself and hides the gap
# between two wide lines, so wide lines are checked against narrow ones and
# against each other. In a two-layer check of KLayout 0.30 only the second
# input shields, so narrow lines go second. Metal is cut out of the gap
# shapes so that a line between two others splits their gap, and one marker
# per gap is counted.
wide_counts = {}
wide_rules.each do |rule, name, layer, space, width, run|
  metal = input(layer, 0)
  # Leave inductors out of the wide TopMetal2 lines, as the kit's TM2.bR does
  lines = rule == "TM2.bR" ? metal.not(inductor) : metal
  wide = lines.sized(-width / 2).sized(width / 2)
  narrow = metal.not(wide)
  limits = projection_limits(run + dbu, nil)
  gaps = wide.sep(narrow, space, projection, limits).polygons
  gaps += wide.space(space, projection, limits).polygons
  markers = gaps.not(metal).merged
  markers.output(rule, "Min. space of #{name} lines if one is wider than #{width} um over a parallel run above #{run} um is #{space} um")
  wide_counts[rule] = markers.count
end

# Print the figures
puts "lu_b_violations = #{lu_b_count}"
wide_counts.each do |rule, count|
  puts "#{rule.downcase.tr('.', '_')}_violations = #{count}"
end
wide_total = wide_counts.values.sum
puts "wide_space_violations = #{wide_total}"

exit 1 if lu_b_count + wide_total > 0
