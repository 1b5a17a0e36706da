require 'yaml'

# inputs
{ 'input' => $input, 'topcell' => $topcell, 'report' => $report, 'template' => $template, 'spec' => $spec,
  'row' => $row }.each do |name, value|
  raise "hardened.drc: -rd #{name}=... is missing" unless value
end

template = YAML.safe_load(File.read($template))
spec = YAML.safe_load(File.read($spec))
[template, spec].each do |table|
  raise "hardened.drc: the deck knows the layers of ihp-sg13g2 only, not #{table['kit']}" unless table['kit'] == 'ihp-sg13g2'
end
raise "hardened.drc: -rd row= must be 1 for a row cell or 0 for a block, not #{$row}" unless %w[0 1].include?($row)
row = $row == '1'

source($input, $topcell)
report("esguard hardened rules on #{$topcell}", $report)
flat

# rule values
values = {
  'ESG.ring.w' => spec.fetch('stripe_width').fetch('min').to_f,
  'ESG.tap.d' => spec.fetch('tap_distance').fetch('max').to_f
}

# layers
layers = template.fetch('layers')
activ = polygons(*layers.fetch('Activ'))
gatpoly = polygons(*layers.fetch('GatPoly'))
cont = polygons(*layers.fetch('Cont'))
psd = polygons(*layers.fetch('pSD'))
nwell = polygons(*layers.fetch('NWell'))
boundary = polygons(*layers.fetch('prBoundary'))

# derivations
ptap = activ.and(psd).not(nwell)
ntap = activ.and(nwell).not(psd)
gate = gatpoly.and(activ)
nmos_diffusion = activ.not(nwell).not(psd).interacting(gate)
pmos_diffusion = activ.and(nwell).and(psd).interacting(gate)

# ESG.ring.w
esg_ring_w_value = values['ESG.ring.w']
esg_ring_w = ptap.width(esg_ring_w_value.um, euclidian).join(ntap.width(esg_ring_w_value.um, euclidian))
esg_ring_w.output('ESG.ring.w', "ESG.ring.w : Min. width of tap Activ (p-tap and n-tap) is #{esg_ring_w_value} um")
esg_ring_w.forget

# ESG.ring.poly
esg_ring_poly = gatpoly.and(ptap.join(ntap))
esg_ring_poly.output('ESG.ring.poly', 'ESG.ring.poly : GatPoly over tap Activ is not allowed; it may touch a stripe edge only')
esg_ring_poly.forget

if row
  raise "hardened.drc: row cell #{$topcell} has no prBoundary" if boundary.is_empty?
  cell_width = boundary.bbox.width

  # ESG.nw.edge
  band = template.fetch('nwell')
  overhang = band.fetch('overhang')
  nw_written = polygon_layer
  nw_written.insert(RBA::DBox::new(-overhang, band.fetch('bottom'), cell_width + overhang, band.fetch('top')))
  esg_nw_edge = nwell.edges.not(nw_written.edges).join(nw_written.edges.not(nwell.edges))
  esg_nw_edge.output('ESG.nw.edge',
                     "ESG.nw.edge : NWell edges exactly on the template band, x from -#{overhang} to W + #{overhang}, " \
                     "y from #{band.fetch('bottom')} to #{band.fetch('top')} um")
  esg_nw_edge.forget
  nw_written.forget

  # ESG.psd.edge
  bands = template.fetch('psd')
  vss_y = template.fetch('rails').fetch('vss_y')
  side = bands.fetch('side_half_width')
  rail = bands.fetch('rail_half_height')
  p_inner = bands.fetch('p_inner')
  pmos = bands.fetch('pmos')
  inset = bands.fetch('pmos_inset')
  psd_written = polygon_layer
  psd_written.insert(RBA::DBox::new(-side, vss_y - rail, cell_width + side, vss_y + rail))
  psd_written.insert(RBA::DBox::new(-side, p_inner[0], cell_width + side, p_inner[1]))
  if gate.is_empty?
    psd_written.insert(RBA::DBox::new(-side, vss_y, cell_width + side, p_inner[1]))
  else
    [0.0, cell_width].each { |x| psd_written.insert(RBA::DBox::new(x - side, vss_y, x + side, p_inner[1])) }
  end
  psd_written.insert(RBA::DBox::new(inset, pmos[0], cell_width - inset, pmos[1])) unless gate.and(nwell).is_empty?
  esg_psd_edge = psd.edges.not(psd_written.edges).join(psd_written.edges.not(psd.edges))
  esg_psd_edge.output('ESG.psd.edge',
                      'ESG.psd.edge : pSD edges exactly on the template bands (under VSS, inner p-stripe, ' \
                      "side p-stripes or tap column, PMOS half), #{side} um past the cell sides")
  esg_psd_edge.forget
  psd_written.forget
end

# ESG.tap.d
# The contacts grow by an inscribed 128-gon with its vertices rounded towards the centre, so the check
# never passes a point past the limit and may flag one a nanometre or two inside it.
esg_tap_d_value = values['ESG.tap.d']
radius = (esg_tap_d_value / dbu).round
disk = RBA::Polygon::new((0...128).map do |k|
  angle = 2 * Math::PI * k / 128
  x = (radius * Math.cos(angle)).round
  y = (radius * Math.sin(angle)).round
  while x * x + y * y > radius * radius
    if x.abs >= y.abs
      x -= x <=> 0
    else
      y -= y <=> 0
    end
  end
  RBA::Point::new(x, y)
end)
ptap_reach = DRC::DRCLayer::new(self, cont.and(ptap).data.minkowski_sum(disk))
ntap_reach = DRC::DRCLayer::new(self, cont.and(ntap).data.minkowski_sum(disk))
esg_tap_d = nmos_diffusion.not(ptap_reach).join(pmos_diffusion.not(ntap_reach))
esg_tap_d.output('ESG.tap.d',
                 'ESG.tap.d : Max. distance from any point of MOS diffusion to a contact on tap Activ of its type ' \
                 "(NMOS to p-tap, PMOS to n-tap) is #{esg_tap_d_value} um")
esg_tap_d.forget
ptap_reach.forget
ntap_reach.forget

[ptap, ntap, gate, nmos_diffusion, pmos_diffusion].each(&:forget)
