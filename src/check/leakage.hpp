// ----------------------------------------------------------------------------
// leakage.hpp    Leakage states against their off devices alone
// ----------------------------------------------------------------------------
#pragma once

#include <filesystem>
#include <map>
#include <string>
#include <vector>

#include "check/check.hpp"
#include "flow/plan.hpp"
#include "liberty/parser.hpp"
#include "spice/records.hpp"
#include "spice/session.hpp"

namespace flowell::check {

// ----------------------------------------------------------------------------
// Devices of the kit netlist
// ----------------------------------------------------------------------------

// One transistor line "Xn d g s b MODEL w=... l=..." of a subcircuit
struct Device {
    std::string name;          // instance name as written, e.g. "X0"
    std::string drain;         // subcircuit nodes
    std::string gate;
    std::string source;
    std::string bulk;
    std::string model;
    std::string parameters;    // "w=... l=..." as written
    bool        pfet = false;
    int         line = 0;
};

// Every device of ".subckt CELL" in a netlist text; where names the text in errors.
// A line that is not a device of that form, a model that is neither an nfet nor
// a pfet of sky130_fd_pr, two devices of one name or a subcircuit without
// devices is an error.
std::vector<Device> read_devices(const std::string& text, const std::string& cell, const std::string& where);
std::vector<Device> read_device_file(const std::string& netlist_path, const std::string& cell);

// ----------------------------------------------------------------------------
// Off devices
// ----------------------------------------------------------------------------

struct Terminals {
    double drain  = 0;    // volts
    double gate   = 0;
    double source = 0;
    double bulk   = 0;
};

// An nfet is off when its gate lies less than half the swing above the lower
// of drain and source; a pfet when its gate lies less than half the swing
// below the higher of them
bool device_off(bool pfet, const Terminals& terminals, double swing);

// Record keys of one device: p_NAME, vd_NAME, vg_NAME, vs_NAME and vb_NAME
std::string device_key(const std::string& quantity, const Device& device);

struct OffPower {
    double                   watts = 0;
    std::vector<std::string> devices;    // names of the off devices
};

// Sum of the powers of the off devices of one record; a state without an off
// device, or a missing value, is an error
OffPower off_power(const std::vector<Device>& devices, const spice::Record& record, double swing);

// ----------------------------------------------------------------------------
// Library values
// ----------------------------------------------------------------------------

// The value of the cell's leakage_power group whose when is WHEN, in library units
double library_leakage(const liberty::Group& library, const std::string& cell, const std::string& when);

// The library's leakage_power_unit must read exactly as the kit's
void require_power_unit(const liberty::Group& library, const std::string& kit_unit);

// Exactly one leakage_power group with a numeric value for each state, and
// none for another state
void require_states(const liberty::Group& library, const std::string& cell, const std::vector<std::string>& whens);

// One state's simulated figure, in library units
struct StateFigure {
    std::string when;
    double      simulated = 0;
};

// One row a state, after require_states
std::vector<CheckRow> compare_states(const liberty::Group& library, const std::string& cell,
                                     const std::string& corner, const std::vector<StateFigure>& figures);

// ----------------------------------------------------------------------------
// Session
// ----------------------------------------------------------------------------

// decks/leakage_check.sp with every device alone; point ids "state<k>",
// k indexing flow::leakage_states
spice::SessionPlan leakage_check_session(const flow::CellContext& context, const std::vector<Device>& devices);

// One state at one corner from the session, in watts
struct StatePower {
    std::string              when;
    double                   off_watts  = 0;    // sum of the off devices alone
    double                   cell_watts = 0;    // the cell from its five supplies
    std::vector<std::string> off_devices;
};

// Runs the session in run_folder without the cache; a log with an error line,
// without its closing line, or with a failed or missing record is an error
// that names the log
std::map<std::string, std::vector<StatePower>> simulate_states(const flow::CellContext& context,
                                                               const std::vector<Device>& devices,
                                                               const std::filesystem::path& run_folder);

}  // namespace flowell::check
