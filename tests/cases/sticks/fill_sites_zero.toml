# A fill of no site (line 6).
cell = "case_fill_zero"
ports = ["VDD", "VSS"]
[[column]]
kind = "fill"
sites = 0
