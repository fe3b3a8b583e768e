# A strap whose columns is a number (line 26) where a list belongs.
cell = "case_strap_columns"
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
columns = 2
