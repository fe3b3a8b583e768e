# The manifest names another cell than its folder (line 2).
cell = "case_other"
use = "library"
lef_class = "CORE"
about = "a case"
