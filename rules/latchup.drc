# Latch-up deck: rule LU.b of the IHP SG13G2 design rules (Latch-up), read as it is written:
# every part of N+Activ in PWell lies within 20 um of a pSD-PWell substrate tie.
# The kit's deck flags only an N+Activ shape that no point of the 20 um zone about the ties
# touches, so a long device whose far end is out of reach passes there; this deck flags that end.
#
#   klayout -b -r rules/latchup.drc -rd input=GDS -rd top_cell=CELL
#
# It prints one line a part out of reach, "far: x1 y1 x2 y2" (its box in um), then a last line
# "latchup CELL: N N+ shapes, M far parts". A missing or unreadable GDS or cell stops it with an
# error. tests/latchup.test runs it on the test layouts and on every drawn block.

reach = 20.0  # um, LU.b
sides = 64    # the zone about each tie is the tie grown by a 64-gon inscribed in the 20 um
              # circle: it never passes a part farther than 20 um, and fails one at most
              # 20 um x (1 - cos(pi / 64)) = 0.02 um nearer than that

$input.to_s != "" or raise "latchup: no input; give -rd input=GDS"
$top_cell.to_s != "" or raise "latchup: no cell; give -rd top_cell=CELL"
File.file?($input) or raise "latchup: no file #{$input}"

# source refuses a file that is no layout and a cell that the file does not hold
source($input, $top_cell)
flat
dbu = source.layout.dbu

activ = input(1, 0)
psd = input(14, 0)
nsd_block = input(7, 21)
nwell = input(31, 0)
pwell_block = input(46, 21)

# The kit's derivations: PWell is everywhere that no NWell or PWell:block covers
pwell = extent.not(pwell_block).not(nwell)
nact = activ.not(psd.join(nsd_block)).and(pwell)
ptap = activ.and(psd).and(pwell)

radius = (reach / dbu).round
circle = RBA::Polygon::new((0...sides).collect do |k|
  angle = 2.0 * Math::PI * k / sides
  RBA::Point::new((radius * Math.cos(angle)).round, (radius * Math.sin(angle)).round)
end)
zone = ptap.data.merged.minkowski_sum(circle).merged
judged = nact.data.merged
far = judged - zone

far.each do |part|
  box = part.bbox
  puts format("far: %.3f %.3f %.3f %.3f", box.left * dbu, box.bottom * dbu, box.right * dbu, box.top * dbu)
end
puts "latchup #{$top_cell}: #{judged.count} N+ shapes, #{far.count} far parts"
