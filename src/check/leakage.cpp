// ----------------------------------------------------------------------------
// leakage.cpp    Leakage states against the cell's devices alone
// ----------------------------------------------------------------------------
#include "check/leakage.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <functional>
#include <set>
#include <sstream>

#include <fmt/format.h>

#include "common/error.hpp"
#include "common/files.hpp"
#include "common/text.hpp"
#include "config/config.hpp"
#include "flow/arcs.hpp"
#include "liberty/kit.hpp"
#include "liberty/readback.hpp"
#include "liberty/writer.hpp"

namespace flowell::check {

namespace fs = std::filesystem;

namespace {

const double bound_pct = 10.0;

const std::string nfet_prefix = "sky130_fd_pr__nfet_";
const std::string pfet_prefix = "sky130_fd_pr__pfet_";

struct NetlistLine {
    std::string text;
    int         number = 0;
};

bool is_name(const std::string& text)
{
    return !text.empty() && std::all_of(text.begin(), text.end(), [](unsigned char c) {
        return std::isalnum(c) || c == '_';
    });
}

// Continuation lines joined to the line they continue; comments and blank lines dropped
std::vector<NetlistLine> logical_lines(const std::string& text)
{
    std::vector<NetlistLine> lines;
    std::istringstream       stream(text);
    std::string              line;
    int                      number = 0;
    while (std::getline(stream, line)) {
        ++number;
        std::string body = trim(line);
        if (body.empty() || body[0] == '*')
            continue;
        if (body[0] == '+' && !lines.empty())
            lines.back().text += " " + body.substr(1);
        else
            lines.push_back({body, number});
    }
    return lines;
}

Device parse_device(const NetlistLine& line, const std::string& where)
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
    if (starts_with(model, pfet_prefix))
        device.pfet = true;
    else if (!starts_with(model, nfet_prefix))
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

// alter lines that hold every lone device at the rail levels of its nodes
std::string lone_alters(const std::vector<Device>& devices, const std::map<std::string, double>& levels)
{
    std::string text;
    for (const auto& device : devices)
        for (const auto& [terminal, node] : terminals_of(device))
            text += "alter " + lone_source(device, terminal) + " dc=" + format_spice(levels.at(node)) + "\n";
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
    for (const auto& line : logical_lines(text)) {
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
// Rail levels and off devices
// ----------------------------------------------------------------------------

std::map<std::string, double> rail_levels(const std::vector<Device>& devices,
                                          const std::map<std::string, double>& fixed, double half)
{
    std::map<std::string, double> levels = fixed;
    while (true) {
        // groups of nodes joined by on devices
        std::map<std::string, std::string> parent;
        std::function<std::string(const std::string&)> root = [&](const std::string& node) -> std::string {
            auto found = parent.find(node);
            if (found == parent.end() || found->second == node)
                return node;
            return found->second = root(found->second);
        };
        for (const auto& device : devices) {
            auto gate = levels.find(device.gate);
            if (gate == levels.end())
                continue;
            bool on = device.pfet ? gate->second < half : gate->second > half;
            if (on)
                parent[root(device.drain)] = root(device.source);
        }

        // each group takes the one fixed voltage it holds
        std::map<std::string, std::pair<std::string, double>> driven;
        for (const auto& [node, volts] : fixed) {
            std::string group = root(node);
            auto found = driven.find(group);
            if (found != driven.end() && std::abs(found->second.second - volts) > 1e-9)
                throw Error("nodes " + found->second.first + " and " + node + " are joined by on devices at "
                            + format_value(found->second.second) + " V and " + format_value(volts) + " V");
            driven.emplace(group, std::make_pair(node, volts));
        }
        size_t known = levels.size();
        for (const auto& device : devices)
            for (const std::string* node : {&device.drain, &device.gate, &device.source, &device.bulk}) {
                auto found = driven.find(root(*node));
                if (found != driven.end())
                    levels.emplace(*node, found->second.second);
            }
        if (levels.size() == known)
            break;
    }

    for (const auto& device : devices)
        for (const std::string* node : {&device.drain, &device.gate, &device.source, &device.bulk})
            if (levels.count(*node) == 0)
                throw Error("node " + *node + " of device " + device.name + " is driven by no rail");
    return levels;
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

DevicePowers device_powers(const std::vector<Device>& devices, const spice::Record& record, double swing)
{
    DevicePowers result;
    for (const auto& device : devices) {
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
    if (result.off_devices.empty())
        throw Error("point " + record.block + "/" + record.id + " has no off device");
    return result;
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

spice::SessionPlan leakage_check_session(const flow::CellContext& context, const std::vector<Device>& devices,
                                         const std::vector<Corner>& corners)
{
    spice::SessionPlan plan;
    plan.name          = context.cell.name + "__leakage_check";
    plan.template_path = context.decks_folder + "/leakage_check.sp";
    plan.fields        = flow::common_fields(context);
    plan.fields["inputs"] = flow::input_sources(context, "");
    for (const auto& [name, text] : lone_fields(devices))
        plan.fields[name] = text;

    auto states = flow::leakage_states(context.cell);
    for (const auto& corner : corners) {
        spice::BlockPlan block;
        block.name   = corner.name;
        block.fields = flow::corner_fields(context, corner);
        for (size_t k = 0; k < states.size(); ++k) {
            auto levels = rail_levels(devices, port_levels(context, corner, states[k].inputs),
                                      0.5 * highest_supply(corner));
            spice::PointPlan point;
            point.id     = "state" + std::to_string(k);
            point.fields = {{"id", point.id},
                            {"when", states[k].when},
                            {"state_alters", flow::state_alters(context, corner, states[k].inputs)},
                            {"lone_alters", lone_alters(devices, levels)}};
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
    std::map<std::string, std::vector<StatePower>> result;
    for (size_t b = 0; b < plan.blocks.size(); ++b) {
        const auto& block = plan.blocks[b];
        std::vector<std::string> ids;
        for (const auto& point : block.points)
            ids.push_back(point.id);
        spice::BlockResult checked = spice::check_block(block.name, ids, log.records);
        if (!checked.ok())
            throw Error("session " + plan.name + " " + checked.failure + ", " + log_name);

        double swing = highest_supply(corners[b]);
        for (size_t k = 0; k < states.size(); ++k) {
            const spice::Record& record = checked.points.at(ids[k]);
            try {
                DevicePowers powers = device_powers(devices, record, swing);
                StatePower   state;
                state.when        = states[k].when;
                state.watts       = powers.watts;
                state.off_watts   = powers.off_watts;
                state.cell_watts  = record.value("p_cell");
                state.off_devices = powers.off_devices;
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

    std::vector<CheckRow> rows;
    for (const auto& corner : corners) {
        std::vector<StateFigure> figures;
        for (const auto& state : simulated.at(corner.name))
            figures.push_back({state.when, state.watts / kit.units().power, state.off_watts / state.watts});
        auto corner_rows = compare_states(libraries.at(corner.name), cell, corner.name, figures);
        rows.insert(rows.end(), corner_rows.begin(), corner_rows.end());
    }
    return rows;
}

}  // namespace flowell::check
