// ----------------------------------------------------------------------------
// config.cpp    Kit paths, cells, corners and method settings
// ----------------------------------------------------------------------------
#include "config/config.hpp"

#include <cmath>
#include <limits>
#include <map>
#include <set>

#include <toml++/toml.hpp>

#include "common/error.hpp"
#include "common/files.hpp"
#include "common/text.hpp"

namespace flowell {

namespace {

int line_of(const toml::node& node)
{
    return static_cast<int>(node.source().begin.line);
}

const toml::node& require(const toml::table& table, const std::string& key, const std::string& file,
                          const std::string& where)
{
    const toml::node* node = table.get(key);
    if (node == nullptr)
        throw Error(file, static_cast<int>(table.source().begin.line), where + " has no key " + key);
    return *node;
}

std::string text(const toml::table& table, const std::string& key, const std::string& file,
                 const std::string& where)
{
    const toml::node& node = require(table, key, file, where);
    auto value = node.value<std::string>();
    if (!value || node.type() != toml::node_type::string)
        throw Error(file, line_of(node), where + "." + key + " must be a string");
    return *value;
}

double number(const toml::table& table, const std::string& key, const std::string& file,
              const std::string& where)
{
    const toml::node& node = require(table, key, file, where);
    if (!node.is_number())
        throw Error(file, line_of(node), where + "." + key + " must be a number");
    return *node.value<double>();
}

void only_keys(const toml::table& table, const std::set<std::string>& allowed, const std::string& file,
               const std::string& where)
{
    for (const auto& [key, node] : table)
        if (allowed.count(std::string(key.str())) == 0)
            throw Error(file, line_of(node), where + " has an unknown key " + std::string(key.str()));
}

const toml::table& section(const toml::table& root, const std::string& key, const std::string& file)
{
    const toml::node& node = require(root, key, file, "the file");
    const toml::table* table = node.as_table();
    if (table == nullptr)
        throw Error(file, line_of(node), key + " must be a table");
    return *table;
}

}  // namespace

const Corner& Config::corner(const std::string& name) const
{
    for (const auto& candidate : corners)
        if (candidate.name == name)
            return candidate;
    throw Error(path + ": no corner " + name);
}

Config read_config(const std::string& path)
{
    toml::table root;
    try {
        root = toml::parse(read_file(path), path);
    } catch (const toml::parse_error& error) {
        throw Error(path, static_cast<int>(error.source().begin.line), std::string(error.description()));
    }
    only_keys(root, {"kit", "library", "method", "corner", "device_range"}, path, "the file");

    Config config;
    config.path = path;

    // kit
    const toml::table& kit = section(root, "kit", path);
    only_keys(kit, {"header", "netlist", "models"}, path, "kit");
    for (auto [key, target] : {std::pair{"header", &config.kit_header}, {"netlist", &config.kit_netlist},
                               {"models", &config.kit_models}}) {
        std::string raw = text(kit, key, path, "kit");
        try {
            *target = expand_environment(raw);
        } catch (const Error& error) {
            throw Error(path, line_of(*kit.get(key)), error.what());
        }
    }

    // library
    const toml::table& library = section(root, "library", path);
    only_keys(library, {"name", "cells"}, path, "library");
    config.library_name = text(library, "name", path, "library");
    const toml::node& cells = require(library, "cells", path, "library");
    const toml::array* list = cells.as_array();
    if (list == nullptr)
        throw Error(path, line_of(cells), "library.cells must be a list");
    for (const auto& cell : *list) {
        auto name = cell.value<std::string>();
        if (!name || cell.type() != toml::node_type::string)
            throw Error(path, line_of(cell), "library.cells holds a value that is not a name");
        config.cells.push_back(*name);
    }

    // method
    const toml::table& method = section(root, "method", path);
    only_keys(method, {"window_tries", "settle_ns", "settle_ns_at_last_load", "final_rail_pct", "start_ns",
                       "steps_per_window", "max_step_ps", "leakage_gmin", "tail_ratio",
                       "tail_end_ms", "end_tail_ratio", "input_load_index", "input_slew_below_ns", "write_pulse_ns",
                       "write_hold_ns", "write_rest_ms", "held_pct", "search_probes", "search_resolution_ps",
                       "search_step_ps", "search_first_step_ps", "search_range_ns", "probe_settle_ns"},
              path, "method");
    // each setting with its range; counts must be whole numbers
    constexpr double none = std::numeric_limits<double>::infinity();
    struct Setting {
        const char* key;
        double      least;
        bool        above;    // the least value itself is out of range
        bool        whole;
        double      below;    // every value from here up is out of range
    };
    const Setting settings[] = {
        {"window_tries",           1,  false, true,  none},
        {"settle_ns",              0,  true,  false, none},
        {"settle_ns_at_last_load", 0,  false, false, none},
        {"final_rail_pct",         0,  true,  false, 20},    // inside the slew thresholds
        {"start_ns",               0,  true,  false, none},
        {"steps_per_window",       10, false, true,  none},
        {"max_step_ps",            0,  true,  false, none},
        {"leakage_gmin",           0,  true,  false, none},
        {"tail_ratio",             1,  true,  false, 2},     // so a tail step stays shorter than its time
        {"tail_end_ms",            0,  true,  false, none},
        {"end_tail_ratio",         1,  true,  false, 10},
        {"input_load_index",       1,  false, true,  none},
        {"input_slew_below_ns",    0,  true,  false, none},
        {"write_pulse_ns",         0,  true,  false, none},
        {"write_hold_ns",          0,  true,  false, none},
        {"write_rest_ms",          0,  true,  false, none},
        {"held_pct",               0,  true,  false, 50},    // a level nearer one rail than the other
        {"search_probes",          2,  false, true,  none},
        {"search_resolution_ps",   0,  true,  false, none},
        {"search_step_ps",         0,  true,  false, none},
        {"search_first_step_ps",   0,  true,  false, none},
        {"search_range_ns",        0,  true,  false, none},
        {"probe_settle_ns",        0,  true,  false, none}};
    std::map<std::string, double> values;
    for (const auto& setting : settings) {
        double value = number(method, setting.key, path, "method");
        int    line  = line_of(*method.get(setting.key));
        if (setting.whole && value != std::floor(value))
            throw Error(path, line, std::string("method.") + setting.key + " must be a whole number");
        if (setting.above ? !(value > setting.least) : !(value >= setting.least))
            throw Error(path, line, std::string("method.") + setting.key + " must be "
                        + (setting.above ? "above " : "at least ") + format_value(setting.least));
        if (!(value < setting.below))
            throw Error(path, line, std::string("method.") + setting.key + " must be below "
                        + format_value(setting.below));
        values[setting.key] = value;
    }
    Method& m                = config.method;
    m.window_tries           = static_cast<int>(values["window_tries"]);
    m.settle_ns              = values["settle_ns"];
    m.settle_ns_at_last_load = values["settle_ns_at_last_load"];
    m.final_rail_pct         = values["final_rail_pct"];
    m.start_ns               = values["start_ns"];
    m.steps_per_window       = static_cast<int>(values["steps_per_window"]);
    m.max_step_ps            = values["max_step_ps"];
    m.leakage_gmin           = values["leakage_gmin"];
    m.tail_ratio             = values["tail_ratio"];
    m.tail_end_ms            = values["tail_end_ms"];
    m.end_tail_ratio         = values["end_tail_ratio"];
    m.input_load_index       = static_cast<int>(values["input_load_index"]);
    m.input_slew_below_ns    = values["input_slew_below_ns"];
    m.write_pulse_ns         = values["write_pulse_ns"];
    m.write_hold_ns          = values["write_hold_ns"];
    m.write_rest_ms          = values["write_rest_ms"];
    m.held_pct               = values["held_pct"];
    m.search_probes          = static_cast<int>(values["search_probes"]);
    m.search_resolution_ps   = values["search_resolution_ps"];
    m.search_step_ps         = values["search_step_ps"];
    m.search_first_step_ps   = values["search_first_step_ps"];
    m.search_range_ns        = values["search_range_ns"];
    m.probe_settle_ns        = values["probe_settle_ns"];

    // corners
    const toml::node* corners = root.get("corner");
    if (corners == nullptr || !corners->is_array_of_tables())
        throw Error(path + ": the file has no [[corner]] tables");
    std::set<std::string> names;
    for (const auto& node : *corners->as_array()) {
        const toml::table& table = *node.as_table();
        only_keys(table, {"name", "process", "temp", "vpwr", "vrbb"}, path, "corner");
        Corner corner;
        corner.line        = line_of(node);
        corner.name        = text(table, "name", path, "corner");
        corner.process     = text(table, "process", path, "corner");
        corner.temperature = number(table, "temp", path, "corner");
        corner.vpwr        = number(table, "vpwr", path, "corner");
        corner.vrbb        = number(table, "vrbb", path, "corner");
        if (!names.insert(corner.name).second)
            throw Error(path, corner.line, "corner " + corner.name + " is named twice");
        config.corners.push_back(corner);
    }

    // device ranges, where given
    const toml::node* ranges = root.get("device_range");
    if (ranges != nullptr && !ranges->is_array_of_tables())
        throw Error(path, line_of(*ranges), "device_range must be a list of [[device_range]] tables");
    static const toml::array none_given;
    std::set<std::string>    models;
    for (const auto& node : ranges == nullptr ? none_given : *ranges->as_array()) {
        const toml::table& table = *node.as_table();
        only_keys(table, {"model", "vbs", "vds", "vgs"}, path, "device_range");
        DeviceRange range;
        range.line  = line_of(node);
        range.model = text(table, "model", path, "device_range");
        if (!models.insert(range.model).second)
            throw Error(path, range.line, "device_range of " + range.model + " is given twice");

        const toml::node&  vbs  = require(table, "vbs", path, "device_range");
        const toml::array* pair = vbs.as_array();
        if (pair == nullptr || pair->size() != 2 || !(*pair)[0].is_number() || !(*pair)[1].is_number())
            throw Error(path, line_of(vbs), "device_range.vbs must be a list of two numbers, least first");
        range.vbs_least    = *(*pair)[0].value<double>();
        range.vbs_greatest = *(*pair)[1].value<double>();
        if (!(range.vbs_least < range.vbs_greatest))
            throw Error(path, line_of(vbs), "device_range.vbs of " + range.model + " must give its least value first");

        range.vds = number(table, "vds", path, "device_range");
        range.vgs = number(table, "vgs", path, "device_range");
        for (auto [key, value] : {std::pair{"vds", range.vds}, {"vgs", range.vgs}})
            if (!(value > 0) || !std::isfinite(value))
                throw Error(path, line_of(*table.get(key)), std::string("device_range.") + key + " of " + range.model
                            + " must be a magnitude above 0");
        config.device_ranges.push_back(range);
    }
    return config;
}

}  // namespace flowell
