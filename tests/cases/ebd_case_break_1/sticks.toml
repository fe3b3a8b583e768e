# ebd_case_break_1: test fixture of the stick compiler. Y = !A beside Z = !B. The node between the A and B
# gates carries Y (the A inverter's drain) on its left and the rails (the B inverter's sources) on its right,
# so the compiler must break the diffusion there and say so in the cell report. The B gate is 0.6 um long so
# that its Via1-wide pin keeps M1.b from both neighbouring contact stacks, whether the diffusion is broken or
# (under the fault share_unequal_diffusion) shared, and the fault's build still compiles. The fixture is no
# row cell: a tie column at its right end (ptap1 to VSS, ntap1 to VDD) ties its wells.
cell = "ebd_case_break_1"
ports = ["A", "B", "Y", "Z", "VDD", "VSS"]
sites = 8                      # fixed (6 for the devices, 2 for the ties), so that the pins stay on their sites
                               # whatever the compiler shares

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
name_n = "MNA"
name_p = "MPA"
contact = 4

[[column]]
kind = "diff"
n = ["Y", "VSS"]
p = ["Y", "VDD"]

[[column]]
kind = "gate"
net = "B"
l = 0.6
wn = 1.0
wp = 2.0
name_n = "MNB"
name_p = "MPB"
contact = 4

[[column]]
kind = "diff"
n = "Z"
p = "Z"

[[column]]
kind = "tie"
sites = 2

[[pin]]
net = "A"
track = 4
site = 1

[[pin]]
net = "Y"
track = 5
site = 2

[[pin]]
net = "B"
track = 4
site = 4

[[pin]]
net = "Z"
track = 5
site = 5
