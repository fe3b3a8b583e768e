# The gate names a net that is neither a port nor an inner net.
cell = "case_unknown_net"
ports = ["A", "Y", "VDD", "VSS"]

[[column]]
kind = "diff"
n = "VSS"
p = "VDD"

[[column]]
kind = "gate"
net = "AX"
l = 0.45
wn = 1.0
wp = 2.0
contact = 4

[[column]]
kind = "diff"
n = "Y"
p = "Y"
