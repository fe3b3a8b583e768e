# A strap whose sites hold a string (line 26) where whole numbers belong.
cell = "case_strap_sites"
ports = ["A", "Y", "VDD", "VSS"]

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

[[strap]]
net = "Y"
track = 5
sites = ["2"]
