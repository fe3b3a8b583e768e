# A single-bracket [column] table (line 5) where [[column]] belongs.
cell = "case_single_bracket"
ports = ["A", "Y", "VDD", "VSS"]

[column]
kind = "diff"
n = "VSS"
p = "VDD"
