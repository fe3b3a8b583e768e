# An NMOS gate 5 nm shorter than Gat.a3 (0.45 um) allows for sg13_hv_nmos.
cell = "case_short_gate"
ports = ["A", "Y", "VDD", "VSS"]

[[column]]
kind = "diff"
n = "VSS"
p = "VDD"

[[column]]
kind = "gate"
net = "A"
l = 0.445
wn = 1.0
wp = 2.0
contact = 4

[[column]]
kind = "diff"
n = "Y"
p = "Y"

[[pin]]
net = "A"
track = 4
site = 1

[[pin]]
net = "Y"
track = 5
site = 2
