// ----------------------------------------------------------------------------
// range.cpp    Device terminal voltages against the model range
// ----------------------------------------------------------------------------
#include "check/range.hpp"

#include <algorithm>
#include <cmath>
#include <iterator>

#include <fmt/format.h>

#include "check/receiver.hpp"
#include "common/error.hpp"
#include "common/text.hpp"
#include "flow/arcs.hpp"
#include "flow/plan.hpp"
#include "liberty/kit.hpp"
#include "measure/measure.hpp"

namespace flowell::check {

namespace fs = std::filesystem;

namespace {

struct Quantity {
    const char* name;
    bool        least;    // the extreme is the least value, else the greatest
};

const Quantity quantities[] = {{"VBS least", true}, {"VBS greatest", false}, {"VDS", false}, {"VGS", false}};

double value_of(const DeviceBias& bias, const std::string& quantity)
{
    if (quantity == "VDS")
        return std::abs(bias.vds);
    if (quantity == "VGS")
        return std::abs(bias.vgs);
    return bias.vbs;
}

double limit_of(const DeviceRange& range, const std::string& quantity)
{
    if (quantity == "VBS least")
        return range.vbs_least;
    if (quantity == "VBS greatest")
        return range.vbs_greatest;
    return quantity == "VDS" ? range.vds : range.vgs;
}

bool within(double value, double limit, bool least)
{
    return least ? value >= limit - range_tolerance_volts : value <= limit + range_tolerance_volts;
}

double volts_at(const StateNodes& state, const std::string& node, const Device& device)
{
    auto found = state.volts.find(node);
    if (found == state.volts.end())
        throw Error("state " + state.when + " gives no voltage of node " + node + " of device " + device.name);
    if (!std::isfinite(found->second))
        throw Error("state " + state.when + " gives node " + node + " of device " + device.name
                    + " a voltage that is not a number");
    return found->second;
}

}  // namespace

// ----------------------------------------------------------------------------
// Judging
// ----------------------------------------------------------------------------

DeviceBias device_bias(bool pfet, const Terminals& terminals)
{
    bool   drain_is_source = pfet ? terminals.drain > terminals.source : terminals.drain < terminals.source;
    double source          = drain_is_source ? terminals.drain : terminals.source;
    double drain           = drain_is_source ? terminals.source : terminals.drain;
    return {terminals.bulk - source, drain - source, terminals.gate - source};
}

const DeviceRange& range_of(const std::vector<DeviceRange>& ranges, const Device& device)
{
    for (const auto& range : ranges)
        if (to_lower(range.model) == to_lower(device.model))
            return range;
    throw Error("device " + device.name + " is a " + device.model + ", which has no device_range");
}

RangeReport judge_range(const std::vector<Device>& devices, const std::vector<DeviceRange>& ranges,
                        const std::string& corner, const std::vector<StateNodes>& states)
{
    if (devices.empty() || states.empty())
        throw Error("corner " + corner + ": no device or no state to judge");

    // models in netlist order
    std::vector<std::string> models;
    for (const auto& device : devices) {
        range_of(ranges, device);
        if (std::find(models.begin(), models.end(), device.model) == models.end())
            models.push_back(device.model);
    }

    RangeReport report;
    for (const auto& model : models) {
        std::vector<RangeRow> extremes;
        for (const auto& quantity : quantities) {
            RangeRow row;
            row.corner   = corner;
            row.model    = model;
            row.quantity = quantity.name;
            extremes.push_back(row);
        }

        for (const auto& device : devices) {
            if (device.model != model)
                continue;
            const DeviceRange& range = range_of(ranges, device);
            for (const auto& state : states) {
                Terminals terminals{volts_at(state, device.drain, device), volts_at(state, device.gate, device),
                                    volts_at(state, device.source, device), volts_at(state, device.bulk, device)};
                DeviceBias bias = device_bias(device.pfet, terminals);
                for (size_t q = 0; q < std::size(quantities); ++q) {
                    const Quantity& quantity = quantities[q];
                    double          value    = value_of(bias, quantity.name);
                    RangeRow&       extreme  = extremes[q];
                    if (extreme.device.empty() || (quantity.least ? value < extreme.value : value > extreme.value)) {
                        extreme.value  = value;
                        extreme.device = device.name;
                        extreme.state  = state.when;
                    }

                    double limit = limit_of(range, quantity.name);
                    if (within(value, limit, quantity.least))
                        continue;
                    RangeRow miss = extreme;
                    miss.value    = value;
                    miss.limit    = limit;
                    miss.device   = device.name;
                    miss.state    = state.when;
                    miss.pass     = false;
                    report.misses.push_back(miss);
                }
            }
        }

        for (size_t q = 0; q < extremes.size(); ++q) {
            RangeRow& extreme = extremes[q];
            const auto& device = *std::find_if(devices.begin(), devices.end(),
                                               [&](const Device& d) { return d.name == extreme.device; });
            extreme.limit = limit_of(range_of(ranges, device), extreme.quantity);
            extreme.pass  = within(extreme.value, extreme.limit, quantities[q].least);
            report.extremes.push_back(extreme);
        }
    }
    return report;
}

StateNodes state_nodes(const spice::Record& record, const std::string& when, const std::vector<std::string>& nodes)
{
    StateNodes state;
    state.when = when;
    for (const auto& node : nodes) {
        double volts = record.value("node_" + to_lower(node));
        if (!std::isfinite(volts))
            throw Error("point " + record.block + "/" + record.id + " gives node " + node
                        + " a voltage that is not a number");
        state.volts[node] = volts;
    }
    return state;
}

StateNodes settled_state(const spice::Record& record, const std::string& when, bool output_high, double swing,
                         const std::vector<std::string>& nodes)
{
    measure::leakage_power(record, output_high, swing);
    for (const auto& [key, moved] : record.values)
        if (starts_with(key, "moved_") && !(moved <= range_settled_volts))
            throw Error("point " + record.block + "/" + record.id + ": node " + key.substr(6) + " moved by "
                        + format_value(moved) + " V over the run's last decade, more than "
                        + format_value(range_settled_volts) + " V");
    return state_nodes(record, when, nodes);
}

// ----------------------------------------------------------------------------
// Session
// ----------------------------------------------------------------------------

RangeReport range_check(const CheckOptions& options, const std::string& cell)
{
    Config             config  = read_config(options.config_path);
    liberty::KitHeader kit     = liberty::KitHeader::read(config.kit_header);
    flow::CellContext  context = flow::make_context(config, kit, cell, options.decks_folder);

    // every model has a range before any simulation
    std::vector<Device> devices = read_device_file(config.kit_netlist, cell);
    for (const auto& device : devices)
        range_of(config.device_ranges, device);

    spice::SessionPlan plan = flow::leakage_session(context);
    plan.name = cell + "__range";
    for (auto& block : plan.blocks)
        block.fields["gmin"] = format_spice(range_gmin);
    std::string log_name;
    spice::Log  log = spice::run_uncached(plan, fs::path(options.run_folder) / cell, log_name);

    std::vector<std::string> nodes = context.ports;
    nodes.insert(nodes.end(), context.inner_nodes.begin(), context.inner_nodes.end());
    auto                states = flow::leakage_states(context.cell);
    const liberty::Pin& output = *context.cell.outputs().front();

    auto        checked = checked_blocks(plan, log, log_name);
    RangeReport report;
    for (const auto& corner : config.corners) {
        const spice::BlockResult& block = checked.at(corner.name);

        // each state as the characteriser takes it, settled and held
        std::vector<StateNodes> judged;
        for (size_t k = 0; k < states.size(); ++k) {
            const spice::Record& record = block.points.at("state" + std::to_string(k));
            try {
                judged.push_back(settled_state(record, states[k].when, states[k].outputs.at(output.name),
                                               flow::pin_voltage(corner, output.related_power_pin), nodes));
            } catch (const Error& error) {
                throw Error(std::string(error.what()) + ", " + log_name);
            }
        }

        RangeReport corner_report = judge_range(devices, config.device_ranges, corner.name, judged);
        report.extremes.insert(report.extremes.end(), corner_report.extremes.begin(), corner_report.extremes.end());
        report.misses.insert(report.misses.end(), corner_report.misses.begin(), corner_report.misses.end());
    }
    return report;
}

bool print_range(const std::string& cell, const RangeReport& report, std::ostream& out)
{
    auto line = [&](const char* kind, const RangeRow& row) {
        out << fmt::format("range {} {} {} {} {}: {:+.3f} V ({}, {}) limit {:+.3f} V {}\n", kind, cell, row.corner,
                           row.model, row.quantity, row.value, row.device, row.state, row.limit,
                           row.pass ? "pass" : "MISS");
    };
    for (const auto& row : report.extremes)
        line("worst", row);
    for (const auto& row : report.misses)
        line("outside", row);
    if (report.extremes.empty()) {
        out << "range " << cell << ": no device was judged, FAIL\n";
        return false;
    }
    out << fmt::format("range {}: {} devices and states outside the range, {}\n", cell, report.misses.size(),
                       report.pass() ? "PASS" : "FAIL");
    return report.pass();
}

}  // namespace flowell::check
