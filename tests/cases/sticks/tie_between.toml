# A tie column between two devices (line 23): ties stand only at a cell's ends.
cell = "case_tie_between"
ports = ["A", "Y", "VDD", "VSS"]
nets = ["n1"]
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
kind = "tie"
sites = 2

[[column]]
kind = "diff"
n = "VSS"
p = "VDD"
