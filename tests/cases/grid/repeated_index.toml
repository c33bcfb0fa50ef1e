# ----------------------------------------------------------------------------
# repeated_index.toml    slew index with a repeated breakpoint
# ----------------------------------------------------------------------------

cell        = "sky130_fd_sc_hd__lpflow_clkinvkapwr_4"
index_1     = [0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5]
index_2     = [0.0005, 0.00170445, 0.00581031, 0.0198068, 0.0675194, 0.230167, 0.784617]
kit_index_1 = [0.01, 0.0230506, 0.0531329, 0.0531329, 0.282311, 0.650743, 1.5]
kit_index_2 = [0.0005, 0.00170445, 0.00581031, 0.0198068, 0.0675194, 0.230167, 0.784617]
rounds      = 0

[[probe]]
table       = "tt_027C_1v80 A>Y cell_rise"
error_pct   = 0.412
error_ps    = 0.25
bound_ratio = 0.125
slew_ns     = 0.0165253
load_pf     = 0.00110223
