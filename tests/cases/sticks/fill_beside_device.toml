# A fill column beside a device column (line 22): a fill is a cell of its own.
cell = "case_fill_beside"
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

[[column]]
kind = "fill"
sites = 1
