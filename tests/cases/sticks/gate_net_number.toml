# A gate whose net is a number (line 12) where a name belongs.
cell = "case_gate_net"
ports = ["A", "Y", "VDD", "VSS"]

[[column]]
kind = "diff"
n = "VSS"
p = "VDD"

[[column]]
kind = "gate"
net = 3
l = 0.45
wn = 1.0
wp = 2.0
contact = 4

[[column]]
kind = "diff"
n = "Y"
p = "Y"

