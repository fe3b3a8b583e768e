# A use that is neither library nor fixture (line 3).
cell = "case_bad_use"
use = "shipped"
lef_class = "CORE"
about = "a case"
