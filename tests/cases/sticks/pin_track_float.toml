# A pin whose track is a number with a point (line 25) where a whole track belongs.
cell = "case_pin_track"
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

[[pin]]
net = "A"
track = 4.0
site = 1
