# The columns as a list of numbers (line 5): refused, not compiled to an empty cell.
cell = "case_column_numbers"
ports = ["A", "Y", "VDD", "VSS"]

column = [1, 2]
