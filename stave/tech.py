"""IHP SG13G2 layers, rule values and the sg13g2_stdcell row, named as the kit names them."""

import math

# LAYERS (GDS layer, datatype)
Activ = (1, 0)
GatPoly = (5, 0)
Cont = (6, 0)
nSD = (7, 0)
Metal1 = (8, 0)
Metal1_pin = (8, 2)
Metal1_text = (8, 25)
Metal2 = (10, 0)
pSD = (14, 0)
Via1 = (19, 0)
NWell = (31, 0)
prBoundary = (189, 4)

# RULES (um, from the kit's DRC rule values)
grid = 0.005
NW_c = 0.31     # NWell enclosure of P+ Activ
NW_d = 0.31     # NWell space to N+ Activ
NW_e = 0.24     # NWell enclosure of the NWell tie
Act_a = 0.15
Act_b = 0.21
Gat_a = 0.13
Gat_b = 0.18
Gat_c = 0.18    # GatPoly end cap past Activ
Gat_d = 0.07
Gat_e = 0.09    # um2
pSD_c = 0.18    # pSD enclosure of P+ Activ in NWell
pSD_i = 0.30
pSD_j = 0.30
Cnt_a = 0.16
Cnt_b = 0.18
Cnt_c = 0.07
Cnt_d = 0.07
Cnt_e = 0.14
Cnt_f = 0.11
Cnt_g2 = 0.09
M1_a = 0.16
M1_b = 0.18
M1_c1 = 0.05
M1_d = 0.09     # um2
M1_e = 0.22
V1_a = 0.19
V1_c = 0.01
V1_c1 = 0.05   # Metal1 endcap enclosure of Via1
Mn_a = 0.20     # Metal2 width
Mn_b = 0.21

# ROW (the kit's framing, read from sg13g2_inv_1 and sg13g2_nand2_1)
site = 0.48
row_height = 3.78
rail_width = 0.44
tap_width = 0.30                 # tap Activ under each rail
tap_psd_half = 0.18              # pSD over the VSS tap, each side of y = 0
psd_overhang = 0.07              # pSD past the cell edge
nwell_bottom = 1.75
nwell_overhang = 0.24
psd_p_bottom = 1.76              # pSD over the pMOS
psd_p_top = 3.60
n_bottom = 0.48                  # lowest nMOS Activ (pSD.j against the tap pSD)
p_top = 3.30                     # highest pMOS Activ (pSD.i against the pSD edge)
n_top_max = nwell_bottom - NW_d  # 1.44
p_bottom_min = nwell_bottom + NW_c  # 2.06

# DEVICE LIMITS
gate_length = 0.13
contacted_width_min = round(max(Act_a, Cnt_a + 2 * Cnt_c), 3)   # 0.30
width_max = {"n": round(n_top_max - n_bottom, 3), "p": round(p_top - p_bottom_min, 3)}  # 0.96, 1.24
fingers_max = 16
ext_max = 3.0                    # gate past Activ, the most a PCell draws
pin_width = 0.23                 # output strap, as the kit's
pad_width = 0.32                 # input pad
pad_height_max = 0.62
access_height = round(V1_a + 2 * V1_c, 3)                       # 0.21, the least pad that takes a Via1
access_length = round(V1_a + 2 * V1_c1, 3)                      # 0.29, Metal1 that takes a Via1 either way round
# Output Metal1 is a grid step past access_length on each side, so that the router can place a via off its centre.
# The tech LEF counts 0.30 um as wide metal (0.22 um space over a 1 um run), so keep M1_e beside long neighbours.
via_width = round(access_length + 2 * grid, 3)                  # 0.30
two_rows_width = round(2 * Cnt_c + 2 * Cnt_a + Cnt_b, 3)       # 0.64, two contacts in a column
three_rows_width = round(2 * Cnt_c + 3 * Cnt_a + 2 * Cnt_b, 3)  # 0.98
contacted_pitch = round(gate_length + 2 * Cnt_f + Cnt_a, 3)   # 0.51
device = {"n": "sg13_lv_nmos", "p": "sg13_lv_pmos"}


def snap(value):
    """Round to the manufacturing grid."""
    return round(round(value / grid) * grid, 3)


def snap_up(value):
    """Round up to the manufacturing grid; zero or less stays as it is."""
    if value <= 1e-9:
        return round(value, 6)
    return round(math.ceil(round(value / grid, 6)) * grid, 3)


def sites_for(gates):
    """Single-strip width in sites for n.f gates: ceil((n.f + 1) x contacted pitch / site)."""
    return math.ceil(round((gates + 1) * contacted_pitch / site, 6))
