# An unknown top-level key (line 5), a misspelling of sites.
cell = "case_unknown_top"
ports = ["A", "Y", "VDD", "VSS"]

sties = 4

[[column]]
kind = "diff"
n = "VSS"
p = "VDD"

[[column]]
kind = "gate"
net = "A"
l = 0.45
wn = 1.0
wp = 2.0
contact = 4

[[column]]
kind = "diff"
n = "Y"
p = "Y"
