# Two inverters whose input straps overlap on track 4.
cell = "case_two_nets"
ports = ["A", "B", "Y", "Z", "VDD", "VSS"]

[[column]]
kind = "diff"
n = "Y"
p = "Y"

[[column]]
kind = "gate"
net = "A"
l = 0.45
wn = 1.0
wp = 2.0
contact = 4

[[column]]
kind = "diff"
n = "VSS"
p = "VDD"

[[column]]
kind = "gate"
net = "B"
l = 0.45
wn = 1.0
wp = 2.0
contact = 4

[[column]]
kind = "diff"
n = "Z"
p = "Z"

[[strap]]
net = "A"
track = 4
columns = [1]
sites = [3]

[[strap]]
net = "B"
track = 4
columns = [3]
sites = [1]
