# VDD listed as an output (line 7): the supplies are every cell's and stand once.
cell = "case_supply_as_output"
use = "library"
lef_class = "CORE"
about = "a case"
inputs = ["A"]
outputs = ["VDD"]

[function]
VDD = "A"
