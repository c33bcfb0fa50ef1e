// ----------------------------------------------------------------------------
// leakage.hpp    Leakage states against lone devices and off stacks
// ----------------------------------------------------------------------------
#pragma once

#include <filesystem>
#include <map>
#include <optional>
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
// Rail levels, stacks and off devices
// ----------------------------------------------------------------------------

// Volts of every node of the devices in one state, by switch level: an on
// device (an nfet whose gate lies above half, a pfet whose gate lies below
// half) joins its drain and source. A node takes a fixed voltage below half
// through on nfets and one above half through on pfets, so a pfet passes no
// low rail and an nfet no high one. fixed gives the ports (inputs, supplies
// and wells). Two fixed voltages joined by on devices, or a node that no rail
// drives, is an error.
std::map<std::string, double> rail_levels(const std::vector<Device>& devices,
                                          const std::map<std::string, double>& fixed, double half);

// Devices joined through nodes that no rail drives, with the devices that
// reach those nodes by drain or source: off devices, and on devices that pass
// no rail whole
struct Stack {
    std::string              name;           // "stack_" and its devices, e.g. stack_x0_x4
    std::vector<std::string> devices;        // in netlist order
    std::vector<std::string> inner_nodes;    // left free in the deck
};

struct StateLevels {
    std::map<std::string, double> levels;    // every node but the stacks' inner ones
    std::vector<Stack>            stacks;    // by their first device
};

// rail_levels, with each node that no rail drives placed inside a stack. Such a
// node must be reached by the drains or sources of at least two devices and be
// no gate or bulk; any other node without a level is an error that names it.
// Each node of seeds is held at its level as the ports are, and must be driven
// to that level by the levels of every other node; a seed that contradicts
// the netlist is an error.
StateLevels state_levels(const std::vector<Device>& devices, const std::map<std::string, double>& fixed,
                         double half, const std::map<std::string, double>& seeds = {});

// Seeds of a latch's storage loop, which the ports alone leave without a
// level: the output at volts, and back from each seeded node through the
// inverter that drives it (one pfet from a port above half and one nfet from
// a port below it, on one gate) that gate at the opposite port's level
std::map<std::string, double> output_seeds(const std::vector<Device>& devices,
                                           const std::map<std::string, double>& fixed, const std::string& output,
                                           double volts, double half);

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

// Record keys of one stack: p_NAME, and v_NAME_nK for its node K, the nodes
// numbered from 0 in order of first use over the drain, gate, source and bulk
// of its devices
std::string stack_key(const std::string& quantity, const Stack& stack);

struct DevicePowers {
    double                   watts     = 0;    // the devices alone and the stacks
    double                   off_watts = 0;    // the off devices and off stacks among them
    std::vector<std::string> off_devices;
    std::vector<std::string> off_stacks;
};

// Sum of the powers of the devices outside the stacks and of the stacks of one
// record, with the share of the off ones. A stack is off unless devices that
// conduct at the voltages recorded join two of its outer drain or source
// nodes. A state without an off device or stack, or a missing value, is an error.
DevicePowers device_powers(const std::vector<Device>& devices, const std::vector<Stack>& stacks,
                           const spice::Record& record, double swing);
DevicePowers device_powers(const std::vector<Device>& devices, const spice::Record& record, double swing);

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

// One state's simulated figure, in library units, and the share of its off
// devices and off stacks
struct StateFigure {
    std::string           when;
    double                simulated = 0;
    double                off_share = 0;
    std::optional<double> whole_cell;    // the cell's own operating point, where it is this state
};

// One row a state, after require_states, and one for cell_leakage_power
// against the mean of the states, all within 10%; and one row within 5% for
// each state that has the cell's own operating point
std::vector<CheckRow> compare_states(const liberty::Group& library, const std::string& cell,
                                     const std::string& corner, const std::vector<StateFigure>& figures);

// The corner a library states: temperature from its operating_conditions and
// supplies from its voltage_map, which must be of the form VPB = VPWR + Vrbb,
// VNB = -Vrbb, KAPWR = VPWR and VGND = 0
Corner library_corner(const liberty::Group& library, const Corner& configured);

// ----------------------------------------------------------------------------
// Session
// ----------------------------------------------------------------------------

// The levels and off stacks of one leakage state at a corner, from the
// voltages of the cell's ports; a latch's output is seeded at the level of
// the state, and its storage loop from it
StateLevels leakage_state_levels(const flow::CellContext& context, const std::vector<Device>& devices,
                                 const Corner& corner, const flow::LeakageState& state);

// decks/leakage_check.sp with every device outside a stack alone at the rail
// levels of its nodes, and every stack of the state at the levels of its outer
// nodes; one block for each of the corners, which the libraries state; point
// ids "state<k>", k indexing flow::leakage_states
spice::SessionPlan leakage_check_session(const flow::CellContext& context, const std::vector<Device>& devices,
                                         const std::vector<Corner>& corners);

// One state at one corner from the session, in watts
struct StatePower {
    std::string              when;
    double                   watts      = 0;    // sum of the devices alone and the stacks
    double                   off_watts  = 0;    // the off devices and stacks among them
    double                   cell_watts = 0;    // the cell from its five supplies; for a latch held
                                                // opposite its data input, an operating point of Q = D
    std::vector<std::string> off_devices;
    std::vector<std::string> off_stacks;
};

// Runs the session in run_folder without the cache; a log with an error line,
// without its closing line, or with a failed or missing record is an error
// that names the log
std::map<std::string, std::vector<StatePower>> simulate_states(const flow::CellContext& context,
                                                               const std::vector<Device>& devices,
                                                               const std::vector<Corner>& corners,
                                                               const std::filesystem::path& run_folder);

}  // namespace flowell::check
