# SG13G2 values that the sg13seq generator draws with.
#
# Each entry under [rules] is keyed by its rule name in the kit's KLayout DRC deck
# (the deck's value table spells M1.b as M1_b), and the loader compares every value
# with the deck's own. [layers] holds the kit's layer and purpose numbers as its
# KLayout layer properties name them. [template] holds the row template, measured
# from the kit cell named beside each value by tech/measure_kit.py.

kit = "ihp-sg13g2"

[rules]
"grid" = 0.005

# Activ
"Act.a" = 0.15
"Act.b" = 0.21
"Act.c" = 0.23

# GatPoly
"Gat.a" = 0.13
"Gat.b" = 0.18
"Gat.c" = 0.18
"Gat.d" = 0.07
"Gat.e" = 0.09

# pSD
"pSD.c" = 0.18
"pSD.c1" = 0.03
"pSD.d" = 0.18
"pSD.d1" = 0.03
"pSD.i" = 0.3
"pSD.j" = 0.3

# NWell
"NW.c" = 0.31
"NW.d" = 0.31
"NW.e" = 0.24

# Cont
"Cnt.a" = 0.16
"Cnt.b" = 0.18
"Cnt.c" = 0.07
"Cnt.d" = 0.07
"Cnt.e" = 0.14
"Cnt.f" = 0.11
"Cnt.g1" = 0.09
"Cnt.g2" = 0.09

# Metal1
"M1.a" = 0.16
"M1.b" = 0.19
"M1.c1" = 0.05
"M1.d" = 0.09
"M1.e" = 0.22
"M1.e.w" = 0.3
"M1.e.cr" = 1.0

# Via1
"V1.a" = 0.19
"V1.b" = 0.22
"V1.c" = 0.01
"V1.c1" = 0.05

# Metal2
"M2.a" = 0.2
"M2.b" = 0.21
"M2.c" = 0.005
"M2.c1" = 0.05
"M2.d" = 0.144

[layers]
"Activ.drawing" = [1, 0]
"GatPoly.drawing" = [5, 0]
"Cont.drawing" = [6, 0]
"Metal1.drawing" = [8, 0]
"Metal1.pin" = [8, 2]
"Metal1.text" = [8, 25]
"Via1.drawing" = [19, 0]
"Metal2.drawing" = [10, 0]
"pSD.drawing" = [14, 0]
"NWell.drawing" = [31, 0]
"prBoundary.boundary" = [189, 4]

# Written by tech/measure_kit.py. The numbers are in um. Edges are relative to the
# cell's origin and its top edge, and the strip heights are the widths of the cell's
# widest single N and P fingers.
[template]
cell_height = { value = 3.78, cell = "sg13g2_dfrbp_1" }
site_width = { value = 0.48, cell = "sg13g2_dfrbp_1" }
rail_width = { value = 0.44, cell = "sg13g2_dfrbp_1" }
nwell_bottom = { value = 1.75, cells = "every row cell", count = 84 }
nwell_above_top = { value = 0.39, cell = "sg13g2_dfrbp_1" }
nwell_past_side = { value = 0.24, cells = "every row cell", count = 84 }
psd_tap_half = { value = 0.18, cell = "sg13g2_dfrbp_1" }
psd_region_bottom = { value = 1.66, cell = "sg13g2_dfrbp_1" }
psd_region_top = { value = 3.6, cell = "sg13g2_dfrbp_1" }
psd_past_side = { value = 0.07, cell = "sg13g2_dfrbp_1" }
tap_activ_half = { value = 0.15, cell = "sg13g2_dfrbp_1" }
n_strip_height = { value = 0.74, cell = "sg13g2_dfrbp_1" }
p_strip_height = { value = 1.12, cell = "sg13g2_dfrbp_1" }
