"""Views made from the drawn layout and the schematic: LEF (cells and site) and behavioural Verilog."""
