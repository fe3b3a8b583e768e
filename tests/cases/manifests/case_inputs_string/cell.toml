# The inputs as one string (line 6) where a list of names belongs.
cell = "case_inputs_string"
use = "library"
lef_class = "CORE"
about = "a case"
inputs = "A B"
