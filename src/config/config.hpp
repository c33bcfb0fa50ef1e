// ----------------------------------------------------------------------------
// config.hpp    Kit paths, cells, corners and method settings
// ----------------------------------------------------------------------------
#pragma once

#include <string>
#include <vector>

namespace flowell {

struct Corner {
    std::string name;
    std::string process;
    double      temperature = 0;
    double      vpwr        = 0;
    double      vrbb        = 0;
    int         line        = 0;

    // KAPWR follows VPWR, VGND is 0 V and the wells are biased symmetrically
    double kapwr() const { return vpwr; }
    double vgnd() const { return 0.0; }
    double vpb() const { return vpwr + vrbb; }
    double vnb() const { return vgnd() - vrbb; }
};

struct Method {
    int    window_tries           = 0;    // the first window and its extensions
    double settle_ns              = 0;    // window after the input edge, fixed part
    double settle_ns_at_last_load = 0;    // and the part that grows with load, at the last load
    double final_rail_pct         = 0;    // the output's largest distance from its final rail at the end
    double start_ns               = 0;    // input edge start
    int    steps_per_window       = 0;    // print step as a share of the window
    double max_step_ps            = 0;
    double leakage_gmin           = 0;    // also the gmin of every timing session
    double tail_ratio             = 0;    // and after it, each this factor later than the last
    double tail_end_ms            = 0;    // the tail run's end
    double end_tail_ratio         = 0;    // a tail from the window's end: breakpoints each this factor later
    int    input_load_index       = 0;    // 1-based load index of the input sessions
    double input_slew_below_ns    = 0;    // pin capacitance at the slowest slew below this
    double write_pulse_ns         = 0;    // a latch's write pulse, 50% to 50%
    double write_hold_ns          = 0;    // from its closing edge to the data input's move
    double write_rest_ms          = 0;    // from that move to the point's own waveforms
    double held_pct               = 0;    // a latch output within this share of its rail holds
    int    search_probes          = 0;    // a constraint search's most probes
    double search_resolution_ps   = 0;    // its bracket's width at the end
    double search_step_ps         = 0;    // its first step from a neighbour's result
    double search_first_step_ps   = 0;    // and at a table's first point
    double search_range_ns        = 0;    // the largest separation it draws either way
    double probe_settle_ns        = 0;    // a probe's window after its last edge
};

// The valid range of one device model, from the kit's device documentation
struct DeviceRange {
    std::string model;
    double      vbs_least    = 0;    // body to source, the source the terminal nearer the body's rail
    double      vbs_greatest = 0;
    double      vds          = 0;    // largest magnitudes
    double      vgs          = 0;
    int         line         = 0;
};

struct Config {
    std::string              path;
    std::string              kit_header;
    std::string              kit_netlist;
    std::string              kit_models;
    std::string              library_name;
    std::vector<std::string> cells;
    std::vector<Corner>      corners;
    Method                   method;
    std::vector<DeviceRange> device_ranges;

    const Corner& corner(const std::string& name) const;
};

// Paths may hold $NAME; every error names the file and line
Config read_config(const std::string& path);

}  // namespace flowell
