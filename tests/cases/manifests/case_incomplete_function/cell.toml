# A function that is garbled or incomplete (line 10): refused when the manifest is read.
cell = "case_incomplete_function"
use = "library"
lef_class = "CORE"
about = "a case"
inputs = ["A"]
outputs = ["Y"]

[function]
Y = "!A &"
