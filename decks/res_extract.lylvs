<?xml version="1.0" encoding="utf-8"?>
<klayout-macro>
 <description>ebterm resistor body extraction</description>
 <version/>
 <category>lvs</category>
 <prolog/>
 <epilog/>
 <doc/>
 <autorun>false</autorun>
 <autorun-early>false</autorun-early>
 <shortcut/>
 <show-in-menu>false</show-in-menu>
 <group-name>lvs_scripts</group-name>
 <menu-path>tools_menu.lvs.end</menu-path>
 <interpreter>dsl</interpreter>
 <dsl-interpreter-name>lvs-dsl-xml</dsl-interpreter-name>
 <text># Resistor body extraction

# Load the layout
$input or raise "no input GDS given (-rd input=FILE.gds)"
$report or raise "no report file given (-rd report=FILE.tsv)"
$top ? source($input, $top) : source($input)
flat

# Sheet resistance in ohm per square (kit rspec values). Only R depends on it,
# and R is not reported.
SHEET_RHO = { "rppd" => 250.0, "rsil" => 7.0 }
MODEL = { "rppd" => "RPPD", "rsil" => "RSIL" }

# Load a layer merged, as the kit does in flat mode
def kit_layer(number, datatype)
  polygons(number, datatype).merged
end

# Read kit layers
activ = kit_layer(1, 0).join(kit_layer(1, 22))
activ_mask = kit_layer(1, 20)
gatpoly = kit_layer(5, 0).join(kit_layer(5, 22))
nsd_drw = kit_layer(7, 0)
nsd_block = kit_layer(7, 21)
psd_drw = kit_layer(14, 0)
res_drw = kit_layer(24, 0)
trans_drw = kit_layer(26, 0)
ind_drw = kit_layer(27, 0)
ind_pin = kit_layer(27, 2)
salblock_drw = kit_layer(28, 0)
nbulay_drw = kit_layer(32, 0)
emwind_drw = kit_layer(33, 0)
substrate_drw = kit_layer(40, 0)
thickgateox_drw = kit_layer(44, 0)
pwell_block = kit_layer(46, 21)
recog_esd = kit_layer(99, 30)
recog_diode = kit_layer(99, 31)
extblock_drw = kit_layer(111, 0)
polyres_drw = kit_layer(128, 0)
emwihv_drw = kit_layer(156, 0)

# Derive bodies and ports
# The expressions follow the IHP SG13G2 KLayout LVS rule deck, resistor derivations.
# Keep their operations and their order in step with the kit.
polyres_exclude = activ.join(pwell_block).join(nsd_block)
                    .join(nbulay_drw).join(thickgateox_drw).join(trans_drw)
                    .join(emwind_drw).join(emwihv_drw).join(activ_mask)
                    .join(recog_diode).join(recog_esd).join(ind_drw)
                    .join(ind_pin).join(substrate_drw)

polyres_mk = polyres_drw.and(extblock_drw).interacting(gatpoly).not(polyres_exclude)

rhigh_res = polyres_mk.and(psd_drw).and(nsd_drw).and(salblock_drw)
rhigh_ports_pre = gatpoly.interacting(rhigh_res).not(rhigh_res)
rhigh_ports = rhigh_ports_pre.edges.and(rhigh_res.edges).extended(0, 0, 5.nm, 5.nm).not(rhigh_res)

rppd_res = polyres_mk.and(psd_drw).and(salblock_drw).not(nsd_block).not(nsd_drw)
rppd_ports_pre = gatpoly.interacting(rppd_res).not(rppd_res)
rppd_ports = rppd_ports_pre.edges.and(rppd_res.edges).extended(0, 0, 5.nm, 5.nm).not(rppd_res)
rppd_sub = rppd_res.sized(5.nm)

rsil_exc = psd_drw.join(salblock_drw).join(nsd_drw).join(nsd_block)
rsil_res = polyres_mk.and(res_drw).not(rsil_exc)
rsil_ports_pre = gatpoly.interacting(rsil_res).not(rsil_res)
rsil_ports = rsil_ports_pre.edges.and(rsil_res.edges).extended(0, 0, 5.nm, 5.nm).not(rsil_res)
rsil_sub = rsil_res.sized(5.nm)

# Count as a contact only GatPoly that carries a kit port. A piece that meets
# the body at a corner point alone has no port and conducts nothing.
kinds = {
  "rppd" => { :res => rppd_res, :contacts => rppd_ports_pre.interacting(rppd_ports), :sub => rppd_sub },
  "rsil" => { :res => rsil_res, :contacts => rsil_ports_pre.interacting(rsil_ports), :sub => rsil_sub },
}

# Format numbers in um
def um(value)
  text = ("%.4f" % (value * dbu)).sub(/0+$/, "").sub(/\.$/, "")
  text == "-0" ? "0" : text
end

def point_text(point)
  "#{um(point.x)},#{um(point.y)}"
end

def place(box)
  "(#{um((box.left + box.right) / 2.0)}, #{um((box.bottom + box.top) / 2.0)})"
end

def box_text(box)
  "#{um(box.left)},#{um(box.bottom)},#{um(box.right)},#{um(box.top)}"
end

def reading_order(box)
  [box.bottom, box.left, box.top, box.right]
end

# Collect touch segments of one contact
def touch_segments(contact, body_region)
  touch = RBA::Region.new(contact).edges.and(body_region.edges).merged
  segments = touch.each.collect { |edge| [edge.p1, edge.p2].sort_by { |point| [point.y, point.x] } }
  segments.sort_by { |first, last| [first.y, first.x, last.y, last.x] }
end

# Count the separate stretches along which one contact touches the body. A
# piece of GatPoly that touches the body in two places joins its ends.
def stretches(contact, body_region)
  RBA::Region.new(contact).edges.and(body_region.edges).merged.extended(1, 1, 1, 1, false).merged.count
end

# Shapes that give no row numbers are problems with a place; errors stop the report
errors = []
problems = []

# Check PolyRes coverage
all_res = rppd_res.join(rsil_res).join(rhigh_res).data
polyres_drw.data.each do |shape|
  single = RBA::Region.new(shape)
  if !(single - extblock_drw.data).is_empty?
    problems.push(["PolyRes", shape.bbox, "not covered by EXTBlock"])
  elsif all_res.interacting(single).is_empty?
    problems.push(["PolyRes", shape.bbox, "forms no rppd, rsil or rhigh body"])
  end
end

# Count contacts per body
candidates = []
kinds.each do |kind, layers|
  contacts = layers[:contacts].data
  layers[:res].data.each do |body|
    body_region = RBA::Region.new(body)
    pieces = contacts.interacting(body_region).each.to_a
    heads = pieces.collect { |contact| touch_segments(contact, body_region) }
    joining = pieces.select { |contact| stretches(contact, body_region) > 1 }
    if !joining.empty?
      problems.push([kind, body.bbox, "ends joined by GatPoly at #{place(joining[0].bbox)}"])
    elsif heads.size == 2
      candidates.push({ :kind => kind, :body => body, :heads => heads })
    else
      problems.push([kind, body.bbox, "has #{heads.size} contact(s), needs 2"])
    end
  end
end

# Extract two-contact bodies
kinds.each do |kind, layers|
  two_heads = layers[:res].interacting(layers[:contacts], 2, 2)
  extract_devices(resistor_with_bulk(MODEL[kind], SHEET_RHO[kind]),
                  { "R" => two_heads, "C" => layers[:contacts], "W" => layers[:sub] })
end

# Collect devices
devices = []
netlist.each_circuit do |circuit|
  circuit.each_device { |device| devices.push(device) }
end
l2n_data.each_log_entry do |entry|
  errors.push("extractor: #{entry.message}") if entry.severity == RBA::Severity::Error
end

# Match devices to bodies
# KLayout places a resistor at the centre of its body's bounding box, rounded
# to the grid. Centre within one grid step, area and perimeter together must
# pick exactly one body, else the match is reported as an error.
def owns?(candidate, device)
  body = candidate[:body]
  box = body.bbox
  centre = device.trans.disp
  MODEL[candidate[:kind]] == device.device_class.name and
    ((2 * centre.x / dbu).round - box.left - box.right).abs.between?(0, 2) and
    ((2 * centre.y / dbu).round - box.bottom - box.top).abs.between?(0, 2) and
    (device.parameter("A") / dbu / dbu).round == body.area and
    (device.parameter("P") / dbu).round == body.perimeter
end

devices.each do |device|
  centre = device.trans.disp
  where = "(#{um(centre.x / dbu)}, #{um(centre.y / dbu)})"
  owners = candidates.select { |candidate| owns?(candidate, device) }
  if owners.size != 1
    errors.push("#{device.device_class.name} device at #{where} matches #{owners.size} bodies")
  elsif owners[0][:device]
    errors.push("#{device.device_class.name} device at #{where} shares its body with another device")
  else
    owners[0][:device] = device
  end
end

# Write the top cell, then body and contact records
lines = ["top\t#{source.cell_name}"]
count = 0
candidates.sort_by { |candidate| reading_order(candidate[:body].bbox) + [candidate[:kind]] }.each do |candidate|
  body = candidate[:body]
  device = candidate[:device]
  if !device
    problems.push([candidate[:kind], body.bbox, "gave no device"])
    next
  end
  count += 1
  hull = body.each_point_hull.collect { |point| point_text(point) }.join(" ")
  lines.push(["body", count, candidate[:kind], um(device.parameter("W") / dbu),
              um(device.parameter("L") / dbu), hull, body.holes].join("\t"))
  candidate[:heads].sort_by { |segments| [segments[0][0].y, segments[0][0].x] }.each do |segments|
    text = segments.collect { |first, last| "#{point_text(first)},#{point_text(last)}" }.join(" ")
    lines.push(["contact", count, text].join("\t"))
  end
end

# Write rhigh records
rhigh_res.data.each.collect { |body| body.bbox }.sort_by { |box| reading_order(box) }.each do |box|
  lines.push("rhigh\t#{box_text(box)}")
end

# Write problems, errors and the end line
problems.sort_by { |kind, box, message| reading_order(box) + [kind] }.each do |kind, box, message|
  lines.push(["problem", kind, box_text(box), message].join("\t"))
end
errors.each { |message| lines.push("error\t#{message}") }
lines.push("end\t#{count}")
File.open($report, "w") { |file| file.write(lines.join("\n") + "\n") }
</text>
</klayout-macro>
