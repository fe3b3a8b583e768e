# ebd_case_break_1: manifest of a test fixture of the stick compiler and of sign-off's fault
# share_unequal_diffusion. Not a library cell: no row cell, its wells tied by its own ties (LEF CLASS BLOCK).
cell = "ebd_case_break_1"
use = "fixture"
lef_class = "BLOCK"
about = "test fixture: Y = !A beside Z = !B on a diffusion node the compiler must break; its own ties"
inputs = ["A", "B"]
outputs = ["Y", "Z"]

[function]
Y = "!A"
Z = "!B"
