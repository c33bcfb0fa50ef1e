# ----------------------------------------------------------------------------
# no_probe.toml    grid never probed
# ----------------------------------------------------------------------------

cell        = "sky130_fd_sc_hd__lpflow_clkinvkapwr_4"
index_1     = [0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5]
index_2     = [0.0005, 0.00170445, 0.00581031, 0.0198068, 0.0675194, 0.230167, 0.784617]
kit_index_1 = [0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5]
kit_index_2 = [0.0005, 0.00170445, 0.00581031, 0.0198068, 0.0675194, 0.230167, 0.784617]
rounds      = 0
