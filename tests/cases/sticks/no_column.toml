# A cell name and ports, but no column: refused, not compiled to an empty cell.
cell = "case_no_column"
ports = ["A", "Y", "VDD", "VSS"]

