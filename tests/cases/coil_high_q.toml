# Q target above what the metal alone can give
[spiral]
shape = "square"
outer_diameter_um = 282.0
width_um = 16.0
spacing_um = 3.0
turns = 3

[fit]
frequency_ghz = 2.44
q = 20.0
