// ----------------------------------------------------------------------------
// one_corner_config.hpp    Configuration of one cell at one corner
// ----------------------------------------------------------------------------
#pragma once

#include <string>

namespace flowell::test {

// Method settings that differ between tests; the rest are config/flowell.toml's
struct MethodSettings {
    std::string window_tries        = "4";
    std::string input_load_index    = "4";
    std::string input_slew_below_ns = "0.1";
};

// The kit of config/flowell.toml, its method and one typical corner at VPWR 1.8 V
inline std::string one_corner_config(const std::string& cell, const std::string& corner, const std::string& temp,
                                     const std::string& vrbb, const MethodSettings& settings = MethodSettings())
{
    return "[kit]\n"
           "header  = \"$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib\"\n"
           "netlist = \"$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice\"\n"
           "models  = \"$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice\"\n"
           "\n"
           "[library]\n"
           "name  = \"sky130_fd_sc_hd_flowell\"\n"
           "cells = [\"" + cell + "\"]\n"
           "\n"
           "[method]\n"
           "window_tries           = " + settings.window_tries + "\n"
           "start_ns               = 0.01\n"
           "settle_ns              = 0.3\n"
           "settle_ns_at_last_load = 6.0\n"
           "final_rail_pct         = 0.5\n"
           "steps_per_window       = 1000\n"
           "max_step_ps            = 10.0\n"
           "leakage_gmin           = 1e-18\n"
           "tail_ratio             = 1.1\n"
           "tail_end_ms            = 1000.0\n"
           "end_tail_ratio         = 1.5\n"
           "input_load_index       = " + settings.input_load_index + "\n"
           "input_slew_below_ns    = " + settings.input_slew_below_ns + "\n"
           "write_pulse_ns         = 0.8\n"
           "write_hold_ns          = 0.3\n"
           "write_rest_ms          = 100.0\n"
           "held_pct               = 10.0\n"
           "search_probes          = 16\n"
           "search_resolution_ps   = 1.0\n"
           "search_step_ps         = 10.0\n"
           "search_first_step_ps   = 50.0\n"
           "search_range_ns        = 5.0\n"
           "probe_settle_ns        = 2.0\n"
           "\n"
           "[[corner]]\n"
           "name    = \"" + corner + "\"\n"
           "process = \"tt\"\n"
           "temp    = " + temp + "\n"
           "vpwr    = 1.8\n"
           "vrbb    = " + vrbb + "\n";
}

}  // namespace flowell::test
