[row]
height = 3.78
site = "CoreSite"
site_width = 0.48
from = "cell LEF SITE CoreSite SIZE, and the prBoundary box and MACRO SITE and SIZE of sg13g2_inv_1, sg13g2_buf_1 and sg13g2_dlygate4sd3_1"

[rails]
layer = "Metal1"
width = 0.44
vss_y = 0.0
vdd_y = 3.78
from = "full-width Metal1 bands of sg13g2_inv_1, sg13g2_buf_1 and sg13g2_dlygate4sd3_1"

[nwell]
layer = "NWell"
y0 = 1.75
y1 = 4.2
side_overhang = 0.24
from = "NWell box of sg13g2_inv_1, sg13g2_buf_1 and sg13g2_dlygate4sd3_1"

# sg13g2_buf_1 is left out of the pSD sources because its pSD overhangs the
# boundary by 0.065 on the left and 0.07 on the right.
[[psd]]
layer = "pSD"
y0 = -0.18
y1 = 0.18
side_overhang = 0.07
from = "lower pSD box of sg13g2_inv_1 and sg13g2_dlygate4sd3_1"

[[psd]]
layer = "pSD"
y0 = 1.76
y1 = 3.6
side_overhang = 0.07
from = "upper pSD box of sg13g2_inv_1 and sg13g2_dlygate4sd3_1"

[taps.vss]
layer = "Activ"
y0 = -0.15
y1 = 0.15
from = "full-width Activ band under the VSS rail of sg13g2_inv_1, sg13g2_buf_1 and sg13g2_dlygate4sd3_1"

[taps.vdd]
layer = "Activ"
y0 = 3.63
y1 = 3.93
from = "full-width Activ band under the VDD rail of sg13g2_inv_1, sg13g2_buf_1 and sg13g2_dlygate4sd3_1"

[tap_contacts]
layer = "Cont"
size = 0.16
pitch = 0.48
first_x = 0.24
from = "Cont rows on both taps of sg13g2_inv_1, sg13g2_buf_1 and sg13g2_dlygate4sd3_1"

[boundary]
layer = "prBoundary"
purpose = "boundary"
from = "prBoundary.boundary of the kit's layer properties, one box in each of sg13g2_inv_1, sg13g2_buf_1 and sg13g2_dlygate4sd3_1"

[pins]
layer = "Metal1"
purpose = "pin"
label_purpose = "text"
m2_pitch = 0.48
m2_offset = 0.0
from = "technology LEF LAYER Metal2 PITCH and OFFSET, and the Metal1 pin shapes and labels of sg13g2_inv_1, sg13g2_buf_1 and sg13g2_dlygate4sd3_1"

# Blocks are routed on the platform's Metal2 tracks, which differ from the
# technology LEF pitch in [pins]. Both grids are kept, each checked at its source.
[platform_tracks]
layer = "Metal2"
x_pitch = 0.42
x_offset = 0.0
from = "Metal2 line of make_tracks.tcl in the OpenROAD-flow-scripts ihp-sg13g2 platform"
