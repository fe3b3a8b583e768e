# A column table whose key has no value (line 6).
cell = "case_garbled"
ports = ["A", "Y", "VDD", "VSS"]

[[column]]
kind =
n = "VSS"
