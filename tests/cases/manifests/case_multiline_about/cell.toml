# A multi-line about whose text holds a table header and a key: the refusal of the real [function]'s wrong
# entry (line 15) must name that line, not the one inside the string.
cell = "case_multiline_about"
use = "library"
lef_class = "CORE"
about = """an inverter [with
[function]
Y = "!A"
"""
inputs = ["A"]
outputs = ["Y"]
# the real table

[function]
Y = "!B"
