# A sizing that is no text (line 6).
cell = "case_sizing_number"
use = "library"
lef_class = "CORE"
about = "a case"
sizing = 0.35
inputs = ["A"]
outputs = ["Y"]

[function]
Y = "!A"
