# An unknown key (line 6).
cell = "case_unknown_key"
use = "library"
lef_class = "CORE"
about = "a case"
drive = 1
