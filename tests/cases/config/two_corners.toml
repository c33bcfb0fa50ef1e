# ----------------------------------------------------------------------------
# two_corners.toml    small valid configuration, two corners
# ----------------------------------------------------------------------------

[kit]
header  = "/opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
netlist = "/opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
models  = "/opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice"

[library]
name  = "sky130_fd_sc_hd_flowell"
cells = ["sky130_fd_sc_hd__lpflow_clkinvkapwr_4"]

[method]
window_tries           = 3
start_ns               = 0.01
settle_ns              = 0.2
settle_ns_at_last_load = 6.0
final_rail_pct         = 0.5
steps_per_window       = 1000
max_step_ps            = 10.0
leakage_gmin           = 1e-15
tail_ratio             = 1.1
tail_end_ms            = 1000.0
end_tail_ratio         = 1.5
input_load_index       = 4
input_slew_below_ns    = 0.1
write_pulse_ns         = 0.8
write_hold_ns          = 0.3
write_rest_ms          = 100.0
held_pct               = 10.0
search_probes          = 16
search_resolution_ps   = 1.0
search_step_ps         = 10.0
search_first_step_ps   = 50.0
search_range_ns        = 5.0
probe_settle_ns        = 2.0

[[corner]]
name    = "tt_027C_1v80"
process = "tt"
temp    = 27
vpwr    = 1.8
vrbb    = 0.0

[[corner]]
name    = "tt_125C_1v80_rbb0v30"
process = "tt"
temp    = 125
vpwr    = 1.8
vrbb    = 0.3
