# Columns as an inline array of tables (line 5), whose lines the reader can't name.
cell = "case_inline_column"
ports = ["A", "Y", "VDD", "VSS"]

column = [{kind = "diff", n = "VSS", p = "VDD"}, {kind = "gate", net = "A", l = 0.45, wn = 1.0, contact = 4}, {kind = "diff", n = "Y"}]
