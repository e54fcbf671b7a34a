# a kit's corners and one row for the stand-in's tests
kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.08
temp = -40
res = "wcs"
cap = "wcs"
hbt = "wcs"

[[spec]]
name = "divider_ratio"
figure = "divider.ratio"
min = 0.2
max = 0.3
about = "division ratio"
