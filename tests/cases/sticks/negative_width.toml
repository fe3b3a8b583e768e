# A gate of negative width (line 14): refused by the reader, naming the file.
cell = "case_negative_width"
ports = ["A", "Y", "VDD", "VSS"]

[[column]]
kind = "diff"
n = "VSS"
p = "VDD"

[[column]]
kind = "gate"
net = "A"
l = 0.45
wn = -1.0
wp = 2.0
contact = 4

[[column]]
kind = "diff"
n = "Y"
p = "Y"

