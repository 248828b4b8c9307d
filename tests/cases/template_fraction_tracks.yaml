# crivet row template, all lengths in um, y from the VSS boundary up
site:
  name: CrivetSite
  width: 0.48
track_pitch: 0.42
tracks: 17.5
height: 7.35

# Metal1, centred on the boundary
rails:
  width: 0.62

# p+ strip under VSS and n+ strip under VDD, in every cell with devices
ties:
  strip: 0.30
  contact_offset: 0.24
  contact_pitch: 0.48

nmos_band: [0.58, 2.28]
pmos_band: [3.08, 6.56]

nwell:
  edge: 2.77
  past_top: 0.39
  past_side: 0.24

psd:
  edge: 2.68
  below_top: 0.18
  vss_strip: 0.18
  past_side: 0.10
  vss_past_side: 0.18

thick_gate_ox:
  past_side: 0.27
  past_rail: 0.42

# the kit's digital rules hold inside it; it covers every shape of the cell
digibnd:
  past_side: 0.27
  past_rail: 0.42

# Metal1, wide enough for a Via1 under a Metal2 track on a 0.42 or a 0.48 um pitch
pins:
  min_width_x: 0.69
  min_height_y: 0.29
  edge_clearance: 0.09

# every cell carries its own ties, so the tap pitch does not guard latch-up
tap:
  cell: TAP
  pitch: 40.0

# ringed storage pairs, per finger, gate contacts at the inner ends
rings:
  nmos_max: 1.21
  pmos_max: 2.66
