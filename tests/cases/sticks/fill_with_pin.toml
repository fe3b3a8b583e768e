# A fill with a pin (line 9): a fill has no metal but its rails.
cell = "case_fill_pin"
ports = ["VDD", "VSS"]
nets = ["n1"]
[[column]]
kind = "fill"
sites = 2

[[pin]]
net = "n1"
track = 4
site = 1
