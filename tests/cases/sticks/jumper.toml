# A poly jumper: an inverter (A -> Y, its drains on opposite sides of its gate, so no node joins them) whose output's
# N drain reaches the jumper's low contact on track 2, and whose P drain meets the jumper's high contact on track 8;
# the jumper carries Y in poly under the A strap on track 5. Widths: 0.35 um devices, a 0.5 um jumper column (at
# 0.44 um its pad on track 2 comes within M1.b of the N drain's Metal1 beside it, a notch of Y).
cell = "case_jumper"
ports = ["A", "Y", "VDD", "VSS"]

[[column]]
kind = "diff"
n = "VSS"
p = "Y"

[[column]]
kind = "gate"
net = "A"
l = 0.45
wn = 0.35
wp = 0.35
contact = 4

[[column]]
kind = "diff"
n = "Y"
p = "VDD"

[[column]]
kind = "gate"
net = "Y"
l = 0.5
contact = 2
contact2 = 8

[[column]]
kind = "diff"
n = "VSS"
p = "VDD"

[[column]]
kind = "gate"
net = "A"
l = 0.45
wn = 0.35
wp = 0.35
contact = 4

[[column]]
kind = "diff"
n = "VSS"
p = "VDD"

[[strap]]
net = "Y"
track = 2
columns = [2, 3]

[[strap]]
net = "Y"
track = 8
columns = [0, 3]

[[strap]]
net = "A"
track = 5
columns = [1, 5]

[[pin]]
net = "A"
track = 5
site = 2

[[pin]]
net = "Y"
track = 8
site = 1
