# A function of an input the cell does not have (line 10).
cell = "case_unknown_input"
use = "library"
lef_class = "CORE"
about = "a case"
inputs = ["A"]
outputs = ["Y"]

[function]
Y = "!B"
