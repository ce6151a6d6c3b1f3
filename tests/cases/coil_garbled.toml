[spiral
shape = "square"
outer_diameter_um = 283.0
width_um = = 16.0
