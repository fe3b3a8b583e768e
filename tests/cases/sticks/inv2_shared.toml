# Two fingers of one inverter: Y | A | VSS,VDD | A | Y. The inner node joins equal nets and must be shared.
cell = "case_inv2_shared"
ports = ["A", "Y", "VDD", "VSS"]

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
net = "A"
l = 0.45
wn = 1.0
wp = 2.0
contact = 4

[[column]]
kind = "diff"
n = "Y"
p = "Y"

[[strap]]
net = "A"
track = 4
columns = [1, 3]

[[strap]]
net = "Y"
track = 5
columns = [0, 4]

[[pin]]
net = "A"
track = 4
site = 2

[[pin]]
net = "Y"
track = 5
site = 2
