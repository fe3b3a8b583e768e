# A gate without its contact track (column at line 10).
cell = "case_no_contact"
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

[[column]]
kind = "diff"
n = "Y"
p = "Y"

