# design of two_caps.spice, written for the capnet tests
[laid_out]
unit_side_um = 7
unit_ff = 74.62

[laid_out.capacitor.CA]
top = "A_TOP"
bottom = "A_BOT"
units = 2
whole = 2
rectangle_um = []

[laid_out.capacitor.CB]
top = "B_TOP"
bottom = "B_BOT"
units = 1.4996
whole = 0
rectangle_um = [16.55, 4.44]
