# The library's characterisation settings (char/ebbdelay.char.toml) with the largest step held at 5 ps, for the
# reference tables beside this file. Read by ebbdelay.char;
# the corners (process, supply, temperature) are the specification's, read from signoff/ebbdelay.limits.toml.
library = "ebbdelay"

# The kit's models: section mos_<process> of this file, with the PSP model compiled for ngspice.
models = "ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib"
osdi = "ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi"

# Thresholds: delay from 50 % to 50 % of the supply, slews from 20 % to 80 %; the driver is a straight ramp whose
# 20-80 % time is the index.
delay_pct = 50
slew_low_pct = 20
slew_high_pct = 80

# ngspice's largest time step: step_fraction of the shorter of the input's slew and the output's transition (at the
# fastest slew and the same load, from the probes), held within the floor and the ceiling. At ngspice's default step
# a 25 ps edge read 2 ps long (design review R9).
step_fraction = 0.1
step_floor_ps = 5
step_ceiling_ps = 5

# index_1: the input's transition (ns), 7 points.
slews_ns = [0.04, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2]

# index_2: 7 loads in equal ratios (rounded to 3 digits) from the ladder's first load, below every input of the
# library, to max_load_ff. The rest of the ladder runs only where an output edge at the first load is shorter than
# least_transition_ps, and gives the small loads their steps and windows.
max_load_ff = 100
least_transition_ps = 40
ladder_ff = [0.5, 1, 1.5, 2, 3, 4, 5, 6, 8, 10, 12, 15, 20]

# Each transient holds two half periods, one for each input edge: the ramp, then a window of settle_factor times the
# output's settling (from the ramp's end until it is within settled_pct of its rail) that the probes give at that load, or at the slowest
# slew and largest load if later; at least min_window_ns. Two scouts for each side state, at the largest load and the
# fastest and slowest slew, run with probe_window_ns at the ceiling step. At each half period's end the output must be
# within settled_pct of the supply from its rail.
settle_factor = 2.5
min_window_ns = 1
probe_window_ns = 40
settled_pct = 2

# The Verilog models' specify delays: the tt table's entry at this input slew (an index_1 point) and the index_2
# point nearest this load (by ratio).
specify_corner = "tt"
specify_slew_ns = 0.2
specify_load_ff = 10
