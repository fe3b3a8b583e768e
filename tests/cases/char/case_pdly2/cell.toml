# A test input of the characteriser (tests/test_char.py, tests/test_views.py), read by cells.load only: the ports and
# function of the coming two-bit programmable delay ebd_pdly2_1. A -> X is one arc of four side states (D0, D1);
# D0 and D1 switch no output. It has no layout and is no fixture of the build (make finds tests/cases/<cell>/ only).
cell = "case_pdly2"
use = "fixture"
lef_class = "BLOCK"
about = "two-bit programmable delay, ports and function only"
inputs = ["A", "D0", "D1"]
outputs = ["X"]

[function]
X = "A"
