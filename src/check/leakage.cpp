// ----------------------------------------------------------------------------
// leakage.cpp    Leakage states against lone devices and off stacks
// ----------------------------------------------------------------------------
#include "check/leakage.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <set>
#include <sstream>

#include <fmt/format.h>

#include "check/receiver.hpp"
#include "common/error.hpp"
#include "common/files.hpp"
#include "common/text.hpp"
#include "config/config.hpp"
#include "flow/arcs.hpp"
#include "liberty/kit.hpp"
#include "liberty/readback.hpp"
#include "liberty/writer.hpp"
#include "spice/netlist.hpp"

namespace flowell::check {

namespace fs = std::filesystem;

namespace {

const double bound_pct            = 10.0;
const double whole_cell_bound_pct = 5.0;

// the latch's feedback nfets are sky130_fd_pr__special_nfet_01v8
const std::vector<std::string> nfet_prefixes = {"sky130_fd_pr__nfet_", "sky130_fd_pr__special_nfet_"};
const std::vector<std::string> pfet_prefixes = {"sky130_fd_pr__pfet_", "sky130_fd_pr__special_pfet_"};

bool of_kind(const std::string& model, const std::vector<std::string>& prefixes)
{
    return std::any_of(prefixes.begin(), prefixes.end(),
                       [&](const std::string& prefix) { return starts_with(model, prefix); });
}

bool is_name(const std::string& text)
{
    return !text.empty() && std::all_of(text.begin(), text.end(), [](unsigned char c) {
        return std::isalnum(c) || c == '_';
    });
}

Device parse_device(const spice::NetlistLine& line, const std::string& where)
{
    auto words = split_whitespace(line.text);
    auto fail  = [&](const std::string& why) -> Error {
        return Error(where, line.number, "can't read '" + line.text + "' as a device: " + why);
    };
    if (std::tolower(static_cast<unsigned char>(words[0][0])) != 'x')
        throw fail("only subcircuit transistors Xn d g s b MODEL w=... l=... are read");
    if (!is_name(words[0]))
        throw fail("the instance name holds characters other than letters, digits and _");
    if (words.size() < 6)
        throw fail("it needs four nodes and a model");

    Device device;
    device.name   = words[0];
    device.drain  = words[1];
    device.gate   = words[2];
    device.source = words[3];
    device.bulk   = words[4];
    device.model  = words[5];
    device.line   = line.number;
    for (const std::string& node : {device.drain, device.gate, device.source, device.bulk})
        if (node.find('=') != std::string::npos)
            throw fail("it needs four nodes and a model");

    std::string model = to_lower(device.model);
    if (of_kind(model, pfet_prefixes))
        device.pfet = true;
    else if (!of_kind(model, nfet_prefixes))
        throw fail("model " + device.model + " is neither an nfet nor a pfet of sky130_fd_pr");

    std::set<std::string> given;
    for (size_t i = 6; i < words.size(); ++i) {
        auto equals = words[i].find('=');
        if (equals == std::string::npos || equals == 0 || equals + 1 == words[i].size())
            throw fail("'" + words[i] + "' is not a parameter name=value");
        given.insert(to_lower(words[i].substr(0, equals)));
        device.parameters += (device.parameters.empty() ? "" : " ") + words[i];
    }
    if (given.count("w") == 0 || given.count("l") == 0)
        throw fail("it gives no w or no l");
    return device;
}

// ----------------------------------------------------------------------------
// Deck fields
// ----------------------------------------------------------------------------

std::string lone_node(const Device& device, const std::string& terminal)
{
    return "lone_" + to_lower(device.name) + "_" + terminal;
}

std::string lone_source(const Device& device, const std::string& terminal)
{
    return "v" + lone_node(device, terminal);
}

struct TerminalNode {
    const char*        terminal;
    const std::string& node;
};

std::vector<TerminalNode> terminals_of(const Device& device)
{
    return {{"d", device.drain}, {"g", device.gate}, {"s", device.source}, {"b", device.bulk}};
}

// Every device alone on four sources of its own, its power and its record values
spice::Fields lone_fields(const std::vector<Device>& devices)
{
    std::string instances, powers, values;
    for (const auto& device : devices) {
        instances += "xlone_" + to_lower(device.name);
        for (const auto& [terminal, node] : terminals_of(device))
            instances += " " + lone_node(device, terminal);
        instances += " " + device.model + " " + device.parameters + "\n";

        std::string sum;
        for (const auto& [terminal, node] : terminals_of(device)) {
            std::string source = lone_source(device, terminal);
            std::string volts  = "v(" + lone_node(device, terminal) + ")";
            instances += source + " " + lone_node(device, terminal) + " 0 dc 0\n";
            sum       += (sum.empty() ? "" : " + ") + volts + "*i(" + source + ")";
            values    += " " + device_key("v" + std::string(terminal), device) + "=$&" + volts;
        }
        powers += "let " + device_key("p", device) + " = -(" + sum + ")\n";
        values += " " + device_key("p", device) + "=$&" + device_key("p", device);
    }
    return {{"lone_devices", trim(instances)}, {"lone_powers", trim(powers)}, {"lone_values", trim(values)}};
}

// The devices of a stack, in netlist order
std::vector<const Device*> stack_members(const Stack& stack, const std::vector<Device>& devices)
{
    std::vector<const Device*> members;
    for (const auto& device : devices)
        if (std::find(stack.devices.begin(), stack.devices.end(), device.name) != stack.devices.end())
            members.push_back(&device);
    if (members.size() != stack.devices.size())
        throw Error(stack.name + " names a device that the cell does not hold");
    return members;
}

// Every node of a stack's devices, in order of first use; the deck numbers them
std::vector<std::string> stack_nodes(const Stack& stack, const std::vector<Device>& devices)
{
    std::vector<std::string> nodes;
    for (const Device* device : stack_members(stack, devices))
        for (const auto& [terminal, node] : terminals_of(*device))
            if (std::find(nodes.begin(), nodes.end(), node) == nodes.end())
                nodes.push_back(node);
    return nodes;
}

size_t node_index(const std::vector<std::string>& nodes, const std::string& node)
{
    return static_cast<size_t>(std::find(nodes.begin(), nodes.end(), node) - nodes.begin());
}

std::string stack_node(const Stack& stack, size_t index)
{
    return stack.name + "_n" + std::to_string(index);
}

bool is_inner(const Stack& stack, const std::string& node)
{
    return std::find(stack.inner_nodes.begin(), stack.inner_nodes.end(), node) != stack.inner_nodes.end();
}

// Every stack wired as in the cell, its inner nodes free and each other node
// on a source of its own, with its power and its record values
spice::Fields stack_fields(const std::vector<Stack>& stacks, const std::vector<Device>& devices)
{
    std::string instances, powers, values;
    for (const auto& stack : stacks) {
        auto nodes = stack_nodes(stack, devices);
        std::string inner;
        for (const auto& node : stack.inner_nodes)
            inner += " " + node;
        instances += "* " + stack.name + ", inner nodes" + inner + "\n";
        for (const Device* device : stack_members(stack, devices)) {
            instances += "x" + stack.name + "_" + to_lower(device->name);
            for (const auto& [terminal, node] : terminals_of(*device))
                instances += " " + stack_node(stack, node_index(nodes, node));
            instances += " " + device->model + " " + device->parameters + "\n";
        }

        std::string sum;
        for (size_t k = 0; k < nodes.size(); ++k) {
            std::string node  = stack_node(stack, k);
            std::string volts = "v(" + node + ")";
            values += " v_" + node + "=$&" + volts;
            if (is_inner(stack, nodes[k]))
                continue;
            instances += "v" + node + " " + node + " 0 dc 0\n";
            sum       += (sum.empty() ? "" : " + ") + volts + "*i(v" + node + ")";
        }
        powers += "let " + stack_key("p", stack) + " = -(" + sum + ")\n";
        values += " " + stack_key("p", stack) + "=$&" + stack_key("p", stack);
    }
    return {{"stack_devices", trim(instances)}, {"stack_powers", trim(powers)}, {"stack_values", values}};
}

bool holds(const std::vector<Stack>& stacks, const std::string& name)
{
    return std::any_of(stacks.begin(), stacks.end(), [&](const Stack& stack) { return stack.name == name; });
}

bool in_stack(const std::vector<Stack>& stacks, const Device& device)
{
    return std::any_of(stacks.begin(), stacks.end(), [&](const Stack& stack) {
        return std::find(stack.devices.begin(), stack.devices.end(), device.name) != stack.devices.end();
    });
}

// alter lines that hold the stacks of the state at the rail levels of their
// outer nodes; the session's other stacks stand at 0 V
std::string stack_alters(const std::vector<Stack>& session_stacks, const std::vector<Device>& devices,
                         const StateLevels& state)
{
    std::string text;
    for (const auto& stack : session_stacks) {
        bool active = holds(state.stacks, stack.name);
        auto nodes  = stack_nodes(stack, devices);
        for (size_t k = 0; k < nodes.size(); ++k)
            if (!is_inner(stack, nodes[k]))
                text += "alter v" + stack_node(stack, k) + " dc="
                        + format_spice(active ? state.levels.at(nodes[k]) : 0.0) + "\n";
    }
    return trim(text);
}

// alter lines that hold every lone device at the rail levels of its nodes;
// a device of a stack of the state stands at 0 V
std::string lone_alters(const std::vector<Device>& devices, const StateLevels& state)
{
    std::string text;
    for (const auto& device : devices) {
        bool stacked = in_stack(state.stacks, device);
        for (const auto& [terminal, node] : terminals_of(device))
            text += "alter " + lone_source(device, terminal) + " dc="
                    + format_spice(stacked ? 0.0 : state.levels.at(node)) + "\n";
    }
    return trim(text);
}

// The port voltages of a state at a corner, by the netlist's port names
std::map<std::string, double> port_levels(const flow::CellContext& context, const Corner& corner,
                                          const flow::State& state)
{
    std::map<std::string, double> fixed;
    for (const auto& port : context.ports) {
        if (port == "VPWR" || port == "KAPWR" || port == "VGND")
            fixed[port] = flow::pin_voltage(corner, port);
        else if (port == "VPB")
            fixed[port] = corner.vpb();
        else if (port == "VNB")
            fixed[port] = corner.vnb();
    }
    for (const auto& [pin, high] : state) {
        const liberty::Pin& input = context.cell.pin(pin);
        fixed[pin] = flow::pin_voltage(corner, high ? input.related_power_pin : input.related_ground_pin);
    }
    return fixed;
}

double highest_supply(const Corner& corner)
{
    return std::max(corner.vpwr, corner.kapwr()) - corner.vgnd();
}

}  // namespace

// ----------------------------------------------------------------------------
// Devices
// ----------------------------------------------------------------------------

std::vector<Device> read_devices(const std::string& text, const std::string& cell, const std::string& where)
{
    std::vector<Device> devices;
    std::set<std::string> names;
    bool inside = false;
    for (const auto& line : spice::netlist_lines(text)) {
        auto        words = split_whitespace(line.text);
        std::string first = to_lower(words[0]);
        if (!inside) {
            inside = first == ".subckt" && words.size() >= 2 && words[1] == cell;
            continue;
        }
        if (first == ".ends") {
            if (devices.empty())
                throw Error(where, line.number, ".subckt " + cell + " holds no device");
            return devices;
        }
        if (first[0] == '.')
            throw Error(where, line.number, "can't read '" + line.text + "' inside .subckt " + cell);
        Device device = parse_device(line, where);
        if (!names.insert(to_lower(device.name)).second)
            throw Error(where, line.number, ".subckt " + cell + " names device " + device.name + " twice");
        devices.push_back(device);
    }
    if (inside)
        throw Error(where + ": .subckt " + cell + " has no .ends");
    throw Error(where + ": no .subckt " + cell);
}

std::vector<Device> read_device_file(const std::string& netlist_path, const std::string& cell)
{
    return read_devices(read_file(netlist_path), cell, netlist_path);
}

// ----------------------------------------------------------------------------
// Rail levels, stacks and off devices
// ----------------------------------------------------------------------------

namespace {

bool device_on(const Device& device, double gate, double half)
{
    return device.pfet ? gate < half : gate > half;
}

// Disjoint sets of node names
class NodeSets {
public:
    std::string root(const std::string& node)
    {
        std::string top = node;
        while (parent_.count(top) != 0)
            top = parent_.at(top);
        for (std::string at = node; at != top;) {
            std::string next = parent_[at];
            parent_[at] = top;
            at = next;
        }
        return top;
    }

    void join(const std::string& a, const std::string& b)
    {
        std::string root_a = root(a), root_b = root(b);
        if (root_a != root_b)
            parent_[root_a] = root_b;
    }

private:
    std::map<std::string, std::string> parent_;
};

// Each node joined by on devices to a fixed voltage that those devices pass
// whole: nfets pass a level below half and pfets a level above it. A pfet
// passing a low level leaves its far node about a threshold above it, so that
// node takes no rail; in this check's deck a_150_297# of lpflow_inputiso1p_1
// settled at 0.40 V in state !A&SLEEP at tt_027C_1v80.
std::map<std::string, double> switch_levels(const std::vector<Device>& devices,
                                            const std::map<std::string, double>& fixed, double half)
{
    std::map<std::string, double> levels = fixed;
    while (true) {
        NodeSets any, low, high;
        for (const auto& device : devices) {
            auto gate = levels.find(device.gate);
            if (gate == levels.end() || !device_on(device, gate->second, half))
                continue;
            any.join(device.drain, device.source);
            (device.pfet ? high : low).join(device.drain, device.source);
        }

        // two fixed voltages joined by on devices of either kind
        std::map<std::string, std::pair<std::string, double>> joined;
        for (const auto& [node, volts] : fixed) {
            std::string group = any.root(node);
            auto found = joined.find(group);
            if (found != joined.end() && std::abs(found->second.second - volts) > 1e-9)
                throw Error("nodes " + found->second.first + " and " + node + " are joined by on devices at "
                            + format_value(found->second.second) + " V and " + format_value(volts) + " V");
            joined.emplace(group, std::make_pair(node, volts));
        }

        // each group of one kind takes the fixed voltage that kind passes
        std::map<std::string, double> low_driven, high_driven;
        for (const auto& [node, volts] : fixed) {
            if (volts < half)
                low_driven.emplace(low.root(node), volts);
            else
                high_driven.emplace(high.root(node), volts);
        }
        size_t known = levels.size();
        for (const auto& device : devices)
            for (const std::string* node : {&device.drain, &device.gate, &device.source, &device.bulk}) {
                auto by_nfets = low_driven.find(low.root(*node));
                auto by_pfets = high_driven.find(high.root(*node));
                if (by_nfets != low_driven.end())
                    levels.emplace(*node, by_nfets->second);
                else if (by_pfets != high_driven.end())
                    levels.emplace(*node, by_pfets->second);
            }
        if (levels.size() == known)
            return levels;
    }
}

}  // namespace

std::map<std::string, double> rail_levels(const std::vector<Device>& devices,
                                          const std::map<std::string, double>& fixed, double half)
{
    std::map<std::string, double> levels = switch_levels(devices, fixed, half);
    for (const auto& device : devices)
        for (const std::string* node : {&device.drain, &device.gate, &device.source, &device.bulk})
            if (levels.count(*node) == 0)
                throw Error("node " + *node + " of device " + device.name + " is driven by no rail");
    return levels;
}

std::map<std::string, double> output_seeds(const std::vector<Device>& devices,
                                           const std::map<std::string, double>& fixed, const std::string& output,
                                           double volts, double half)
{
    std::map<std::string, double> seeds = {{output, volts}};
    for (std::string at = output;;) {
        // the pull-up and pull-down between a port and the node, on one gate
        std::vector<std::pair<const Device*, double>> pull_ups, pull_downs;
        for (const auto& device : devices) {
            const std::string& far = device.drain == at ? device.source : device.source == at ? device.drain : at;
            auto port = fixed.find(far);
            if (far == at || port == fixed.end())
                continue;
            if (device.pfet && port->second >= half)
                pull_ups.emplace_back(&device, port->second);
            else if (!device.pfet && port->second < half)
                pull_downs.emplace_back(&device, port->second);
        }
        if (pull_ups.size() != 1 || pull_downs.size() != 1)
            return seeds;
        const std::string& gate = pull_ups.front().first->gate;
        if (pull_downs.front().first->gate != gate || fixed.count(gate) != 0 || seeds.count(gate) != 0)
            return seeds;
        seeds[gate] = seeds.at(at) >= half ? pull_downs.front().second : pull_ups.front().second;
        at = gate;
    }
}

StateLevels state_levels(const std::vector<Device>& devices, const std::map<std::string, double>& fixed,
                         double half, const std::map<std::string, double>& seeds)
{
    std::string seeded;
    for (const auto& [node, volts] : seeds)
        seeded += (seeded.empty() ? "" : ", ") + node + " at " + format_value(volts) + " V";
    auto contradiction = [&](const std::string& why) {
        return Error("the seeded levels (" + seeded + ") contradict the netlist: " + why);
    };

    // the seeds held as the ports are, then each against the level that every
    // other node gives it
    StateLevels result;
    std::map<std::string, double> held = fixed;
    for (const auto& [node, volts] : seeds)
        if (!held.emplace(node, volts).second && std::abs(held.at(node) - volts) > 1e-9)
            throw contradiction("node " + node + " is a port at " + format_value(held.at(node)) + " V");
    try {
        result.levels = switch_levels(devices, held, half);
        for (const auto& [node, volts] : seeds) {
            if (fixed.count(node) != 0)
                continue;
            std::map<std::string, double> others = result.levels;
            others.erase(node);
            auto levels = switch_levels(devices, others, half);
            auto found  = levels.find(node);
            if (found == levels.end())
                throw Error("node " + node + " is driven by no rail from the levels of the other nodes");
            if (std::abs(found->second - volts) > 1e-9)
                throw Error("the other nodes drive " + node + " to " + format_value(found->second) + " V");
        }
    } catch (const Error& error) {
        if (seeds.empty())
            throw;
        throw contradiction(error.what());
    }
    auto floating = [&](const std::string& node) { return result.levels.count(node) == 0; };

    // a gate or bulk without a level leaves its device undecided
    auto require_level = [&](const Device& device, const std::string& node, const std::string& terminal) {
        if (floating(node))
            throw Error("node " + node + " of device " + device.name + " is driven by no rail, and as its "
                        + terminal + " it lies in no off stack");
    };
    for (const auto& device : devices) {
        require_level(device, device.gate, "gate");
        require_level(device, device.bulk, "bulk");
    }

    // floating nodes, the devices that reach each, and the stacks they form
    std::map<std::string, std::vector<std::string>> reach;
    NodeSets                                        joined;
    for (const auto& device : devices) {
        for (const std::string* node : {&device.drain, &device.source})
            if (floating(*node) && (reach[*node].empty() || reach[*node].back() != device.name))
                reach[*node].push_back(device.name);
        if (floating(device.drain) && floating(device.source))
            joined.join(device.drain, device.source);
    }
    for (const auto& [node, names] : reach)
        if (names.size() < 2)
            throw Error("node " + node + " of device " + names.front() + " is driven by no rail and reached by "
                        "no other device, so it lies in no off stack");

    // stacks in netlist order of their first device
    std::map<std::string, size_t> stack_index;
    for (const auto& device : devices) {
        std::string end = floating(device.drain) ? device.drain : floating(device.source) ? device.source : "";
        if (end.empty())
            continue;
        std::string key = joined.root(end);
        if (stack_index.emplace(key, result.stacks.size()).second)
            result.stacks.push_back({"stack", {}, {}});
        Stack& stack = result.stacks[stack_index.at(key)];
        stack.name += "_" + to_lower(device.name);
        stack.devices.push_back(device.name);
        for (const std::string* node : {&device.drain, &device.source})
            if (floating(*node) && !is_inner(stack, *node))
                stack.inner_nodes.push_back(*node);
    }
    return result;
}

bool device_off(bool pfet, const Terminals& terminals, double swing)
{
    if (pfet) {
        double source = std::max(terminals.drain, terminals.source);
        return source - terminals.gate < 0.5 * swing;
    }
    double source = std::min(terminals.drain, terminals.source);
    return terminals.gate - source < 0.5 * swing;
}

std::string device_key(const std::string& quantity, const Device& device)
{
    return quantity + "_" + to_lower(device.name);
}

std::string stack_key(const std::string& quantity, const Stack& stack)
{
    return quantity + "_" + stack.name;
}

DevicePowers device_powers(const std::vector<Device>& devices, const std::vector<Stack>& stacks,
                           const spice::Record& record, double swing)
{
    DevicePowers result;
    for (const auto& stack : stacks) {
        auto nodes = stack_nodes(stack, devices);
        auto volts = [&](const std::string& node) {
            return record.value("v_" + stack_node(stack, node_index(nodes, node)));
        };
        double watts = record.value(stack_key("p", stack));
        result.watts += watts;

        // off unless a chain of conducting devices joins two outer nodes
        NodeSets                 conducting;
        std::vector<std::string> outer;
        for (const Device* device : stack_members(stack, devices)) {
            Terminals terminals{volts(device->drain), volts(device->gate), volts(device->source), volts(device->bulk)};
            if (!device_off(device->pfet, terminals, swing))
                conducting.join(device->drain, device->source);
            for (const std::string* node : {&device->drain, &device->source})
                if (!is_inner(stack, *node))
                    outer.push_back(*node);
        }
        std::set<std::string> reached;
        bool                  off = true;
        for (const auto& node : std::set<std::string>(outer.begin(), outer.end()))
            off = off && reached.insert(conducting.root(node)).second;
        if (!off)
            continue;
        result.off_watts += watts;
        result.off_stacks.push_back(stack.name);
    }

    for (const auto& device : devices) {
        if (in_stack(stacks, device))
            continue;
        Terminals terminals;
        terminals.drain  = record.value(device_key("vd", device));
        terminals.gate   = record.value(device_key("vg", device));
        terminals.source = record.value(device_key("vs", device));
        terminals.bulk   = record.value(device_key("vb", device));
        double watts     = record.value(device_key("p", device));
        result.watts += watts;
        if (!device_off(device.pfet, terminals, swing))
            continue;
        result.off_watts += watts;
        result.off_devices.push_back(device.name);
    }

    if (result.off_devices.empty() && result.off_stacks.empty())
        throw Error("point " + record.block + "/" + record.id + " has no off device or off stack");
    return result;
}

DevicePowers device_powers(const std::vector<Device>& devices, const spice::Record& record, double swing)
{
    return device_powers(devices, {}, record, swing);
}

// ----------------------------------------------------------------------------
// Library values
// ----------------------------------------------------------------------------

double library_leakage(const liberty::Group& library, const std::string& cell, const std::string& when)
{
    const liberty::Group& group = liberty::library_cell(library, cell);
    const liberty::Group* found = nullptr;
    for (const liberty::Group* leakage : group.groups_of("leakage_power")) {
        const liberty::Attribute* state = leakage->find_attribute("when");
        if (state == nullptr || state->text() != when)
            continue;
        if (found != nullptr)
            throw Error("library " + library.name() + " cell " + cell + " gives leakage_power when \"" + when
                        + "\" twice, on lines " + std::to_string(found->line) + " and "
                        + std::to_string(leakage->line));
        found = leakage;
    }
    if (found == nullptr)
        throw Error("library " + library.name() + " cell " + cell + " has no leakage_power when \"" + when + "\"");

    const liberty::Attribute& value = found->attribute("value");
    auto number = parse_number(value.text());
    if (!number)
        throw Error("library " + library.name() + " cell " + cell + " leakage_power when \"" + when + "\" on line "
                    + std::to_string(found->line) + ": value '" + value.text() + "' is not a number");
    return *number;
}

void require_power_unit(const liberty::Group& library, const std::string& kit_unit)
{
    const std::string& unit = library.attribute("leakage_power_unit").text();
    if (unit != kit_unit)
        throw Error("library " + library.name() + " gives leakage_power_unit " + unit + ", the kit header "
                    + kit_unit);
}

void require_states(const liberty::Group& library, const std::string& cell, const std::vector<std::string>& whens)
{
    std::set<std::string> states(whens.begin(), whens.end());
    for (const liberty::Group* leakage : liberty::library_cell(library, cell).groups_of("leakage_power")) {
        const liberty::Attribute* state = leakage->find_attribute("when");
        std::string when = state == nullptr ? std::string() : state->text();
        if (states.count(when) == 0)
            throw Error("library " + library.name() + " cell " + cell + " leakage_power on line "
                        + std::to_string(leakage->line) + " is for no state of the cell (when \"" + when + "\")");
    }
    for (const auto& when : whens)
        library_leakage(library, cell, when);
}

std::vector<CheckRow> compare_states(const liberty::Group& library, const std::string& cell,
                                     const std::string& corner, const std::vector<StateFigure>& figures)
{
    std::vector<std::string> whens;
    for (const auto& figure : figures)
        whens.push_back(figure.when);
    require_states(library, cell, whens);

    std::vector<CheckRow> rows;
    double sum = 0;
    for (const auto& figure : figures) {
        CheckRow row = compare("leakage", cell, corner, "state " + figure.when,
                               library_leakage(library, cell, figure.when), figure.simulated, bound_pct);
        row.note = fmt::format("off devices give {:.0f}%", 100 * figure.off_share);
        rows.push_back(row);
        if (figure.whole_cell)
            rows.push_back(compare("leakage", cell, corner, "state " + figure.when + ", whole cell",
                                   library_leakage(library, cell, figure.when), *figure.whole_cell,
                                   whole_cell_bound_pct));
        sum += figure.simulated;
    }
    if (figures.empty())
        throw Error("library " + library.name() + " cell " + cell + " has no state to compare");

    const liberty::Attribute& mean = liberty::library_cell(library, cell).attribute("cell_leakage_power");
    auto value = parse_number(mean.text());
    if (!value)
        throw Error("library " + library.name() + " cell " + cell + " cell_leakage_power '" + mean.text()
                    + "' is not a number");
    rows.push_back(compare("leakage", cell, corner, "cell_leakage_power", *value,
                           sum / static_cast<double>(figures.size()), bound_pct));
    return rows;
}

Corner library_corner(const liberty::Group& library, const Corner& configured)
{
    std::string where = "library " + library.name();
    auto number = [&](const std::string& text, const std::string& what) {
        auto value = parse_number(text);
        if (!value)
            throw Error(where + ": " + what + " '" + text + "' is not a number");
        return *value;
    };

    std::map<std::string, double> supplies = liberty::voltage_map(library);
    for (const char* supply : {"VPWR", "KAPWR", "VGND", "VPB", "VNB"})
        if (supplies.count(supply) == 0)
            throw Error(where + " has no voltage_map of " + supply);

    const liberty::Group* conditions = nullptr;
    for (const liberty::Group* group : library.groups_of("operating_conditions"))
        conditions = group;
    if (conditions == nullptr || library.groups_of("operating_conditions").size() != 1)
        throw Error(where + " needs exactly one operating_conditions group");

    Corner corner      = configured;
    corner.temperature = number(conditions->attribute("temperature").text(), "temperature");
    corner.vpwr        = supplies["VPWR"];
    corner.vrbb        = supplies["VPB"] - supplies["VPWR"];
    auto near = [](double a, double b) { return std::abs(a - b) <= 1e-9; };
    if (!near(supplies["KAPWR"], corner.kapwr()) || !near(supplies["VGND"], corner.vgnd())
        || !near(supplies["VNB"], corner.vnb()))
        throw Error(where + ": its voltage_map is not VPB = VPWR + Vrbb, VNB = -Vrbb, KAPWR = VPWR, VGND = 0");
    return corner;
}

// ----------------------------------------------------------------------------
// Session
// ----------------------------------------------------------------------------

StateLevels leakage_state_levels(const flow::CellContext& context, const std::vector<Device>& devices,
                                 const Corner& corner, const flow::LeakageState& state)
{
    std::map<std::string, double> fixed = port_levels(context, corner, state.inputs);
    double half = 0.5 * highest_supply(corner);
    if (context.cell.latch() == nullptr)
        return state_levels(devices, fixed, half);

    std::map<std::string, double> seeds;
    for (const auto& [pin, high] : state.outputs) {
        const liberty::Pin& output = context.cell.pin(pin);
        double volts = flow::pin_voltage(corner, high ? output.related_power_pin : output.related_ground_pin);
        for (const auto& [node, level] : output_seeds(devices, fixed, pin, volts, half))
            seeds.emplace(node, level);
    }
    try {
        return state_levels(devices, fixed, half, seeds);
    } catch (const Error& error) {
        throw Error("cell " + context.cell.name + " state " + state.when + " at " + corner.name + ": " + error.what());
    }
}

spice::SessionPlan leakage_check_session(const flow::CellContext& context, const std::vector<Device>& devices,
                                         const std::vector<Corner>& corners)
{
    spice::SessionPlan plan;
    plan.name          = context.cell.name + "__leakage_check";
    plan.template_path = context.decks_folder + "/leakage_check.sp";
    plan.fields        = flow::common_fields(context);
    plan.fields["inputs"] = flow::input_sources(context, "");

    // every state's levels first, for the stacks of the whole session
    auto states = flow::leakage_states(context.cell);
    std::vector<std::vector<StateLevels>> levels;
    std::vector<Stack>                    stacks;
    for (const auto& corner : corners) {
        levels.emplace_back();
        for (const auto& state : states) {
            levels.back().push_back(leakage_state_levels(context, devices, corner, state));
            for (const auto& stack : levels.back().back().stacks) {
                auto same = std::find_if(stacks.begin(), stacks.end(),
                                         [&](const Stack& known) { return known.name == stack.name; });
                if (same == stacks.end())
                    stacks.push_back(stack);
                else if (same->inner_nodes != stack.inner_nodes)
                    throw Error("cell " + context.cell.name + " has two stacks " + stack.name
                                + " with different inner nodes, and a session wires one");
            }
        }
    }

    spice::Fields lone  = lone_fields(devices);
    spice::Fields stack = stack_fields(stacks, devices);
    plan.fields["lone_devices"]  = lone.at("lone_devices");
    plan.fields["lone_powers"]   = lone.at("lone_powers");
    plan.fields["stack_devices"] = stack.at("stack_devices");
    plan.fields["stack_powers"]  = stack.at("stack_powers");
    plan.fields["record_values"] = lone.at("lone_values") + stack.at("stack_values");

    for (size_t b = 0; b < corners.size(); ++b) {
        spice::BlockPlan block;
        block.name   = corners[b].name;
        block.fields = flow::corner_fields(context, corners[b]);
        for (size_t k = 0; k < states.size(); ++k) {
            spice::PointPlan point;
            point.id     = "state" + std::to_string(k);
            point.fields = {{"id", point.id},
                            {"when", states[k].when},
                            {"state_alters", flow::state_alters(context, corners[b], states[k].inputs)},
                            {"lone_alters", lone_alters(devices, levels[b][k])},
                            {"stack_alters", stack_alters(stacks, devices, levels[b][k])}};
            block.points.push_back(point);
        }
        plan.blocks.push_back(block);
    }
    return plan;
}

std::map<std::string, std::vector<StatePower>> simulate_states(const flow::CellContext& context,
                                                               const std::vector<Device>& devices,
                                                               const std::vector<Corner>& corners,
                                                               const fs::path& run_folder)
{
    spice::SessionPlan plan = leakage_check_session(context, devices, corners);
    std::string        log_name;
    spice::Log         log = spice::run_uncached(plan, run_folder, log_name);

    auto states = flow::leakage_states(context.cell);
    auto blocks = checked_blocks(plan, log, log_name);
    std::map<std::string, std::vector<StatePower>> result;
    for (size_t b = 0; b < plan.blocks.size(); ++b) {
        const auto&               block   = plan.blocks[b];
        const spice::BlockResult& checked = blocks.at(block.name);

        double swing = highest_supply(corners[b]);
        for (size_t k = 0; k < states.size(); ++k) {
            const spice::Record& record = checked.points.at(block.points[k].id);
            try {
                StateLevels  levels = leakage_state_levels(context, devices, corners[b], states[k]);
                DevicePowers powers = device_powers(devices, levels.stacks, record, swing);
                StatePower   state;
                state.when        = states[k].when;
                state.watts       = powers.watts;
                state.off_watts   = powers.off_watts;
                state.cell_watts  = record.value("p_cell");
                state.off_devices = powers.off_devices;
                state.off_stacks  = powers.off_stacks;
                if (!(state.cell_watts > 0) || !(state.watts > 0))
                    throw Error("point " + record.block + "/" + record.id
                                + ": the cell or its devices deliver power, which a passive cell cannot");
                result[block.name].push_back(state);
            } catch (const Error& error) {
                throw Error(std::string(error.what()) + ", " + log_name);
            }
        }
    }
    return result;
}

// ----------------------------------------------------------------------------
// Check
// ----------------------------------------------------------------------------

std::vector<CheckRow> leakage_check(const CheckOptions& options, const std::string& cell)
{
    Config             config  = read_config(options.config_path);
    liberty::KitHeader kit     = liberty::KitHeader::read(config.kit_header);
    flow::CellContext  context = flow::make_context(config, kit, cell, options.decks_folder);
    std::string        unit    = kit.header().attribute("leakage_power_unit").text();

    std::vector<std::string> whens;
    for (const auto& state : flow::leakage_states(context.cell))
        whens.push_back(state.when);

    // libraries before the session, so a faulty one costs no simulation; each
    // is simulated at the temperature and supplies it states
    std::map<std::string, liberty::Group> libraries;
    std::vector<Corner>                   corners;
    for (const auto& corner : config.corners) {
        std::string name = liberty::library_name(config.library_name, corner);
        fs::path    path = fs::path(options.library_folder) / corner.name / (name + ".lib");
        liberty::Group library = liberty::parse_file(path.string());
        try {
            require_power_unit(library, unit);
            require_states(library, cell, whens);
            corners.push_back(library_corner(library, corner));
        } catch (const Error& error) {
            throw Error(path.string() + ": " + error.what());
        }
        libraries.emplace(corner.name, std::move(library));
    }

    std::vector<Device> devices = read_device_file(config.kit_netlist, cell);
    auto simulated = simulate_states(context, devices, corners, fs::path(options.run_folder) / cell);

    // a written state's operating point lands on Q = D whatever was written, so
    // only the states that the inputs determine have the whole cell's figure
    auto                  states = flow::leakage_states(context.cell);
    std::vector<CheckRow> rows;
    for (const auto& corner : corners) {
        std::vector<StateFigure> figures;
        const auto&              powers = simulated.at(corner.name);
        double                   unit   = kit.units().power;
        for (size_t k = 0; k < powers.size(); ++k) {
            const StatePower&     state = powers[k];
            std::optional<double> whole_cell;
            if (!states.at(k).written)
                whole_cell = state.cell_watts / unit;
            figures.push_back({state.when, state.watts / unit, state.off_watts / state.watts, whole_cell});
        }
        auto corner_rows = compare_states(libraries.at(corner.name), cell, corner.name, figures);
        rows.insert(rows.end(), corner_rows.begin(), corner_rows.end());
    }
    return rows;
}

}  // namespace flowell::check
