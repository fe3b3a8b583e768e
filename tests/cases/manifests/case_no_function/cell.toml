# An output with no function (no [function] table at all).
cell = "case_no_function"
use = "library"
lef_class = "CORE"
about = "a case"
inputs = ["A"]
outputs = ["Y"]
