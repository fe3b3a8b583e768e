# A whole-cell sites given as true (line 5) where a whole number belongs.
cell = "case_sites_bool"
ports = ["A", "Y", "VDD", "VSS"]

sites = true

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
