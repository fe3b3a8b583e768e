"""ebbdelay: thick-oxide (3.3 V) delay, hold-fix and programmable-delay cells for IHP SG13G2."""
