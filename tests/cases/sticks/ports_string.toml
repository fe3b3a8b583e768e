# The ports as one string (line 3) where a list of names belongs.
cell = "case_ports_string"
ports = "A Y VDD VSS"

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
