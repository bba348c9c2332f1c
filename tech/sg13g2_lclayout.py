# lclayout technology file for IHP SG13G2 in the 3.78 um nimble-swing row
from lclayout.layout.layers import *
from lclayout.writer.gds_writer import GdsWriter

import inspect
import sys
from pathlib import Path

# lclayout loads this file without __file__, so the folder comes from the code object
sys.path.insert(0, str(Path(inspect.currentframe().f_code.co_filename).resolve().parent))
from sg13g2_rules import RULES  # noqa: E402

db_unit = 1e-9
transistor_channel_width_sizing = 1

# Output layers (GDS layer, datatype) of the kit
activ = (1, 0)
gatpoly = (5, 0)
cont = (6, 0)
metal1 = (8, 0)
metal1_pin = (8, 2)
metal1_label = (8, 25)
via1 = (19, 0)
metal2 = (10, 0)
metal2_pin = (10, 2)
metal2_label = (10, 25)

# Wells, implants and the boundary come from nimbleswing/finish.py, so
# lclayout's own wells and abutment box are not written.
output_map = {
    l_ndiffusion: activ,
    l_pdiffusion: activ,
    l_nplus: (255, 1),
    l_pplus: (255, 2),
    l_poly: gatpoly,
    l_pdiff_contact: cont,
    l_ndiff_contact: cont,
    l_poly_contact: cont,
    l_metal1: metal1,
    l_metal1_label: metal1_label,
    l_metal1_pin: metal1_pin,
    l_via1: via1,
    l_metal2: metal2,
    l_metal2_label: metal2_label,
    l_metal2_pin: metal2_pin,
}

output_writers = [GdsWriter(db_unit=db_unit, output_map=output_map)]

routing_layers = {
    l_ndiffusion: '',
    l_pdiffusion: '',
    l_poly: 'hv',
    l_metal1: 'hv',
    l_metal2: 'hv',
}

min_spacing = {
    (l_ndiffusion, l_ndiffusion): RULES["Act.b"],
    (l_pdiffusion, l_pdiffusion): RULES["Act.b"],
    (l_ndiffusion, l_pdiffusion): RULES["Act.b"],
    (l_nplus, l_nplus): RULES["Act.b"],
    (l_pplus, l_pplus): RULES["Act.b"],
    (l_nplus, l_pplus): RULES["Act.b"],
    (l_nplus, l_ndiffusion): RULES["Act.b"],
    (l_nplus, l_pdiffusion): RULES["Act.b"],
    (l_pplus, l_ndiffusion): RULES["Act.b"],
    (l_pplus, l_pdiffusion): RULES["Act.b"],
    (l_nwell, l_nwell): RULES["NW.b"],
    (l_nwell, l_pwell): 0,
    (l_ndiffusion, l_poly_contact): RULES["Cnt.e"],
    (l_pdiffusion, l_poly_contact): RULES["Cnt.e"],
    (l_poly, l_ndiffusion): RULES["Gat.d"],
    (l_poly, l_pdiffusion): RULES["Gat.d"],
    (l_poly, l_nplus): RULES["Gat.d"],
    (l_poly, l_pplus): RULES["Gat.d"],
    (l_poly, l_poly): RULES["Gat.b"],
    (l_poly, l_ndiff_contact): RULES["Cnt.f"],
    (l_poly, l_pdiff_contact): RULES["Cnt.f"],
    (l_ndiff_contact, l_ndiff_contact): RULES["Cnt.b"],
    (l_pdiff_contact, l_pdiff_contact): RULES["Cnt.b"],
    (l_ndiff_contact, l_pdiff_contact): RULES["Cnt.b"],
    (l_poly_contact, l_poly_contact): RULES["Cnt.b"],
    (l_poly_contact, l_ndiff_contact): RULES["Cnt.b"],
    (l_poly_contact, l_pdiff_contact): RULES["Cnt.b"],
    (l_metal1, l_metal1): RULES["M1.b"],
    (l_via1, l_via1): RULES["V1.b"],
    (l_metal2, l_metal2): RULES["Mn.b"],
    # lclayout keeps a wire this far from its ring around the cell, which
    # starts half this value outside the boundary, so every Metal2 edge stays
    # half of Mn.b inside and the row above or below can mirror the cell
    (l_metal2, l_border_vertical): RULES["Mn.b"],
}

pin_layer = l_metal1
power_layer = [l_metal1]
connectable_layers = {l_nwell}

# Row numbers measured from the kit's cells (tech/template.toml)
unit_cell_height = 3780
power_rail_width = 440

# Gate pitch: the kit's contacted pitch of a gate, a contact and Cnt.f on
# each side (0.51 um, as measured in tech/template.toml). lclayout draws
# every diffusion one pitch plus Cnt.a and two Cnt.c wide, so where two
# devices of unequal width share a diffusion, the wider one's step comes
# 0.04 um from the narrower gate's poly, and finish.py cuts it back to Gat.d.
unit_cell_width = RULES["Gat.a"] + RULES["Cnt.a"] + 2 * RULES["Cnt.f"]

# Longest gate of one column. lclayout widens the diffusion of a longer gate
# past the pitch into its neighbours, so nimbleswing.netlist splits it into
# series segments.
max_gate_length = unit_cell_width - RULES["Cnt.a"] - 2 * RULES["Cnt.f"]

gate_extension = RULES["Gat.c"]
# pSD.j keeps the NFET gates 0.30 um from the substrate tie's pSD (top at
# 0.18 um) and pSD.i keeps the PFET gates 0.30 um inside the PMOS pSD (top at
# 3.60 um), so both rows start 0.48 um from the cell edge
transistor_offset_y = 480

routing_grid_pitch_x = unit_cell_width // 2
routing_grid_pitch_y = 420
grid_offset_x = unit_cell_width // 2
grid_offset_y = 0
grid_ys = [0, 840, 1260, 1680, 2100, 2520, 2940, 3780]

minimum_gate_width_nfet = RULES["Act.a"]
minimum_gate_width_pfet = RULES["Act.a"]
minimum_pin_width = RULES["M1.a"]

# Metal1 wires are as wide as a contact with its M1.c1 endcaps, because the
# router spaces nodes by their wire width and would otherwise set a contact
# pad too close to a wire or pad on the next track
metal1_wire = RULES["Cnt.a"] + 2 * RULES["M1.c1"]
wire_width = {
    l_poly: RULES["Gat.a"],
    l_metal1: metal1_wire,
    l_metal2: RULES["Mn.a"],
}
wire_width_horizontal = dict(wire_width)

via_size = {
    l_poly_contact: RULES["Cnt.a"],
    l_ndiff_contact: RULES["Cnt.a"],
    l_pdiff_contact: RULES["Cnt.a"],
    l_via1: RULES["V1.a"],
}

minimum_width = {
    l_poly: RULES["Gat.a"],
    l_metal1: RULES["M1.a"],
    l_metal2: RULES["Mn.a"],
}

minimum_enclosure = {
    (l_ndiffusion, l_ndiff_contact): RULES["Cnt.c"],
    (l_pdiffusion, l_pdiff_contact): RULES["Cnt.c"],
    (l_nplus, l_ndiff_contact): RULES["Cnt.c"],
    (l_pplus, l_pdiff_contact): RULES["Cnt.c"],
    (l_poly, l_poly_contact): RULES["Cnt.d"],
    (l_metal1, l_ndiff_contact): RULES["M1.c1"],
    (l_metal1, l_pdiff_contact): RULES["M1.c1"],
    (l_metal1, l_poly_contact): RULES["M1.c1"],
    (l_metal1, l_via1): RULES["V1.c1"],
    (l_metal2, l_via1): RULES["Mn.c"],
    (l_nwell, l_pdiffusion): RULES["NW.c"],
    (l_pwell, l_ndiffusion): RULES["NW.d"],
}

minimum_notch = {
    l_ndiffusion: RULES["Act.b"],
    l_pdiffusion: RULES["Act.b"],
    l_poly: RULES["Gat.b"],
    l_metal1: RULES["M1.b"],
    l_metal2: RULES["Mn.b"],
    l_nwell: RULES["NW.b"],
}

min_area = {
    l_metal1: RULES["M1.d"],
    l_metal2: RULES["Mn.d"],
}

# Router weights
orientation_change_penalty = 100
weights_horizontal = {l_poly: 2, l_metal1: 1, l_metal2: 1}
weights_vertical = {l_poly: 2, l_metal1: 1, l_metal2: 2}
via_weights = {
    (l_metal1, l_ndiffusion): 500,
    (l_metal1, l_pdiffusion): 500,
    (l_metal1, l_poly): 500,
    (l_metal1, l_metal2): 400,
}
multi_via = {
    (l_metal1, l_poly): 1,
    (l_metal1, l_metal2): 1,
}

# Widest finger that fits each row: NMOS from the offset up to the NWell less
# NW.d, PMOS from the NWell plus NW.c up to the top offset
nwell_bottom = 1750
max_finger_width = {
    "n": nwell_bottom - RULES["NW.d"] - transistor_offset_y,
    "p": unit_cell_height - transistor_offset_y - (nwell_bottom + RULES["NW.c"]),
}
