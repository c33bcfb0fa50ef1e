# ----------------------------------------------------------------------------
# unclosed_string.toml    library name without its closing quote
# ----------------------------------------------------------------------------

[kit]
header  = "/opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
netlist = "/opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
models  = "/opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice"

[library]
name  = "sky130_fd_sc_hd_flowell
cells = ["sky130_fd_sc_hd__lpflow_clkinvkapwr_4"]
