cell = "case_dont_use_string"
use = "fixture"
lef_class = "BLOCK"
about = "a manifest whose dont_use is a string"
dont_use = "yes"
inputs = ["A"]
outputs = ["Y"]

[function]
Y = "!A"
