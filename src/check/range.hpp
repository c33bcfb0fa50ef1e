// ----------------------------------------------------------------------------
// range.hpp    Device terminal voltages against the model range
// ----------------------------------------------------------------------------
#pragma once

#include <map>
#include <ostream>
#include <string>
#include <vector>

#include "check/check.hpp"
#include "check/leakage.hpp"
#include "config/config.hpp"
#include "spice/records.hpp"

namespace flowell::check {

// A value within this of a limit lies on it, and a limit is inclusive
constexpr double range_tolerance_volts = 1e-6;

// gmin of the check's runs, far below the leakage currents that set a stack
// node, so that such a node floats where its devices place it
constexpr double range_gmin = 1e-19;

// A node that still moves by more than this over the last decade of a
// latch state's run is not settled enough to judge
constexpr double range_settled_volts = 1e-3;

// Terminal voltages of one device, the source taken as the terminal nearer
// its body's rail: the lower of drain and source for an nfet, the higher for
// a pfet. VDS and VGS are signed.
struct DeviceBias {
    double vbs = 0;
    double vds = 0;
    double vgs = 0;
};

DeviceBias device_bias(bool pfet, const Terminals& terminals);

// The node voltages of one static state, by the netlist's node names
struct StateNodes {
    std::string                   when;
    std::map<std::string, double> volts;
};

// One judged figure: an extreme of a model's devices over the states of a
// corner, or one device in one state outside the range
struct RangeRow {
    std::string corner;
    std::string model;
    std::string quantity;    // "VBS least", "VBS greatest", "VDS" or "VGS"
    double      value = 0;   // volts; VDS and VGS as magnitudes
    double      limit = 0;
    std::string device;
    std::string state;
    bool        pass = false;
};

struct RangeReport {
    std::vector<RangeRow> extremes;    // by corner, then model in netlist order
    std::vector<RangeRow> misses;      // every device, state and quantity outside the range

    bool pass() const { return misses.empty() && !extremes.empty(); }
};

// The model's range; a model without one is an error naming the device
const DeviceRange& range_of(const std::vector<DeviceRange>& ranges, const Device& device);

// Every device in every state of one corner against its model's range; a
// node without a voltage, or a voltage that is not finite, is an error
RangeReport judge_range(const std::vector<Device>& devices, const std::vector<DeviceRange>& ranges,
                        const std::string& corner, const std::vector<StateNodes>& states);

// The node voltages of a leakage record, node_NAME for every name of nodes
StateNodes state_nodes(const spice::Record& record, const std::string& when, const std::vector<std::string>& nodes);

// The node voltages of one leakage state's record, after the characteriser's
// own tests of that record (settled, inputs at their levels, output held at
// output_high within the swing) and, for a settled run, every node moved by
// at most range_settled_volts over its last decade
StateNodes settled_state(const spice::Record& record, const std::string& when, bool output_high, double swing,
                         const std::vector<std::string>& nodes);

// Runs the cell's leakage states at every configured corner at range_gmin,
// in run_folder/CELL without the cache, and judges them. A failed session or
// point, a state that does not settle or hold, or a device without a range
// is an error.
RangeReport range_check(const CheckOptions& options, const std::string& cell);

// The extremes, then every miss, then a verdict line; true when it passed
bool print_range(const std::string& cell, const RangeReport& report, std::ostream& out);

}  // namespace flowell::check
