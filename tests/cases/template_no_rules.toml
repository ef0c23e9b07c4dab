# hitox33 cell frame, in um; every generator and the site LEF read this file
# rule values are those of the SG13G2 Layout Rules, named as the kit's DRC deck names them

[site]
name = "hitox33_site"
width = 0.48
height = 7.56

[rails]
layer = "Metal1"
width = 0.44
vss = [0.0, 7.56]
vdd = 3.78

[nwell]
low = 2.10
high = 6.66

[thick_oxide]
extension = 0.43

# lower edges set by the ptap pSD that a TAP puts under the shared VSS rail
[n_zone]
gate_bottom = 0.58
activ_bottom = 0.36
poly_bottom = 0.22
metal_bottom = 0.40

[tracks]
metal1_pitch = 0.42
metal1_offset = 0.0
metal2_pitch = 0.48
metal2_offset = 0.24

[devices]
length_n = 0.45
length_p = 0.40
width_min = 0.30
width_max = 10.0
unit = 0.30
grid = 0.005

# guard rings of AOI221_HARD_X1
[ring]
activ_width = 0.15
contact_width = 0.30
