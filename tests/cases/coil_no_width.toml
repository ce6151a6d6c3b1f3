[spiral]
shape = "square"
outer_diameter_um = 282.0
spacing_um = 3.0
turns = 3

[fit]
frequency_ghz = 2.44
q = 10.0
