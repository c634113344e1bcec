# Test shapes of the inductor model, which tests/test_inductors.py draws into GDS files

# Planar spirals against the expressions of Mohan et al., which assume thin conductors.
# The turns step inward on the last side of each turn; outer is the outer diameter
# (flat to flat), and every length is in um.
spirals = [
    { shape = "square", turns = 1, outer = 100, width = 10, space = 3 },
    { shape = "square", turns = 2, outer = 150, width = 10, space = 3 },
    { shape = "square", turns = 3, outer = 200, width = 10, space = 3 },
    { shape = "square", turns = 4, outer = 250, width = 10, space = 3 },
    { shape = "square", turns = 2, outer = 100, width = 5, space = 2 },
    { shape = "square", turns = 3, outer = 120, width = 6, space = 2 },
    { shape = "octagon", turns = 1, outer = 100, width = 10, space = 3 },
    { shape = "octagon", turns = 2, outer = 150, width = 10, space = 3 },
    { shape = "octagon", turns = 3, outer = 200, width = 10, space = 3 },
    { shape = "octagon", turns = 4, outer = 250, width = 10, space = 3 },
    { shape = "octagon", turns = 2, outer = 100, width = 5, space = 2 },
    { shape = "octagon", turns = 3, outer = 120, width = 6, space = 2 },
]

# Thickness of the thin sheet that stands in for TopMetal2 against Mohan's expressions, in nm
thin_sheet = 100

# A straight line for its DC resistance
line = { length = 100, width = 5 }

# A bar wide enough against its thickness for the skin effect of a slab, with one filament
# across its width so that only the thickness is meshed
slab = { length = 2500, width = 1000 }
