# A test fixture that claims a row cell's LEF class (line 4): a fixture is a BLOCK.
cell = "case_fixture_core"
use = "fixture"
lef_class = "CORE"
about = "a case"
