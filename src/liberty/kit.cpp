// ----------------------------------------------------------------------------
// kit.cpp    Conventions and cell interfaces read from the kit header
// ----------------------------------------------------------------------------
#include "liberty/kit.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdio>

#include "common/error.hpp"
#include "common/text.hpp"

namespace flowell::liberty {

namespace {

// ----------------------------------------------------------------------------
// Attribute values
// ----------------------------------------------------------------------------

double number(const Group& group, const std::string& name, const std::string& file)
{
    const Attribute& attribute = group.attribute(name);
    auto value = parse_number(trim(attribute.text()));
    if (!value)
        throw Error(file, attribute.line, name + " is not a number: '" + attribute.text() + "'");
    return *value;
}

double unit_scale(const std::string& text, const std::string& base, const std::string& where)
{
    static const std::map<std::string, double> prefixes = {
        {"f", 1e-15}, {"p", 1e-12}, {"n", 1e-9}, {"u", 1e-6}, {"m", 1e-3}, {"", 1.0}, {"k", 1e3}};
    std::string lower = to_lower(trim(text));
    size_t      digits = 0;
    while (digits < lower.size() && (std::isdigit(static_cast<unsigned char>(lower[digits])) || lower[digits] == '.'))
        ++digits;
    auto multiple = parse_number(lower.substr(0, digits));
    std::string rest = lower.substr(digits);
    if (!multiple || rest.size() < base.size() || rest.compare(rest.size() - base.size(), base.size(), base) != 0)
        throw Error(where + ": unit '" + text + "' is not understood");
    auto prefix = prefixes.find(rest.substr(0, rest.size() - base.size()));
    if (prefix == prefixes.end())
        throw Error(where + ": unit '" + text + "' has an unknown prefix");
    return *multiple * prefix->second;
}

// ----------------------------------------------------------------------------
// Cell interface
// ----------------------------------------------------------------------------

const char* const cell_attributes[] = {
    "cell_footprint", "always_on", "is_isolation_cell", "is_level_shifter", "retention_cell",
    "driver_waveform_rise", "driver_waveform_fall", "dont_use", "dont_touch"};

const char* const pin_flags[] = {
    "clock", "isolation_cell_data_pin", "isolation_cell_enable_pin", "power_down_function"};

// The index of the first setup or hold table and of the first pulse-width
// table; every other such table of the cell must share it
void read_constraint_index(const Group& cell_group, const std::string& file, CellInterface& cell)
{
    auto& index = cell.constraints;
    for (const Group* source : cell_group.groups_of("pin"))
        for (const Group* timing : source->groups_of("timing")) {
            const Attribute* type = timing->find_attribute("timing_type");
            if (type == nullptr)
                continue;
            bool pulse = type->text() == "min_pulse_width";
            if (!pulse && !starts_with(type->text(), "setup_") && !starts_with(type->text(), "hold_"))
                continue;
            if (timing->find_attribute("violation_delay_degrade_pct") != nullptr)
                index.degrade_pct = number(*timing, "violation_delay_degrade_pct", file);
            for (const Group& table : timing->groups) {
                if (table.type != "rise_constraint" && table.type != "fall_constraint")
                    continue;
                std::string where = file + ":" + std::to_string(table.line);
                auto first = parse_list(table.attribute("index_1").text(), where);
                if (pulse) {
                    if (!index.pulse.empty() && index.pulse != first)
                        throw Error(where + ": cell " + cell.name + " has pulse-width tables of two indexes");
                    index.pulse = first;
                    continue;
                }
                auto second = parse_list(table.attribute("index_2").text(), where);
                if (!index.related.empty() && (index.related != first || index.constrained != second))
                    throw Error(where + ": cell " + cell.name + " has constraint tables of two indexes");
                index.related     = first;
                index.constrained = second;
            }
        }
}

CellInterface read_cell(const Group& group, const std::string& file)
{
    CellInterface cell;
    cell.name = group.name();
    cell.area = number(group, "area", file);
    for (const char* name : cell_attributes)
        if (const Attribute* attribute = group.find_attribute(name))
            cell.attributes[name] = attribute->text();

    for (const Group* pg : group.groups_of("pg_pin")) {
        PgPin pin;
        pin.name    = pg->name();
        pin.pg_type = pg->attribute("pg_type").text();
        pin.voltage_name = pg->attribute("voltage_name").text();
        if (const Attribute* bias = pg->find_attribute("related_bias_pin"))
            pin.related_bias_pin = bias->text();
        if (const Attribute* connection = pg->find_attribute("physical_connection"))
            pin.physical_connection = connection->text();
        cell.pg_pins.push_back(pin);
    }

    for (const Group* source : group.groups_of("pin")) {
        Pin pin;
        pin.name      = source->name();
        pin.direction = source->attribute("direction").text();
        if (const Attribute* function = source->find_attribute("function"))
            pin.function = function->text();
        pin.related_power_pin  = source->attribute("related_power_pin").text();
        pin.related_ground_pin = source->attribute("related_ground_pin").text();
        if (source->find_attribute("max_capacitance"))
            pin.max_capacitance = number(*source, "max_capacitance", file);
        for (const char* name : pin_flags)
            if (const Attribute* attribute = source->find_attribute(name))
                pin.flags[name] = attribute->text();

        // the breakpoints of the first delay table serve the whole cell
        for (const Group* timing : source->groups_of("timing")) {
            if (!cell.index_1.empty())
                break;
            for (const Group& table : timing->groups) {
                if (table.type != "cell_rise" && table.type != "cell_fall")
                    continue;
                std::string where = file + ":" + std::to_string(table.line);
                cell.index_1 = parse_list(table.attribute("index_1").text(), where);
                cell.index_2 = parse_list(table.attribute("index_2").text(), where);
                break;
            }
        }
        cell.pins.push_back(pin);
    }

    for (const Group* latch : group.groups_of("latch")) {
        std::string where = file + ":" + std::to_string(latch->line);
        if (latch->args.size() != 2)
            throw Error(where + ": cell " + cell.name + " has a latch group without its two state names");
        Latch read;
        read.state    = latch->args[0].text;
        read.inverted = latch->args[1].text;
        read.data_in  = latch->attribute("data_in").text();
        read.enable   = latch->attribute("enable").text();
        cell.latches.push_back(read);
    }
    read_constraint_index(group, file, cell);
    return cell;
}

}  // namespace

// ----------------------------------------------------------------------------
// Public
// ----------------------------------------------------------------------------

std::vector<double> parse_list(const std::string& text, const std::string& where)
{
    std::vector<double> values;
    for (const auto& part : split(text, ',')) {
        auto value = parse_number(trim(part));
        if (!value)
            throw Error(where + ": '" + trim(part) + "' is not a number");
        values.push_back(*value);
    }
    return values;
}

Units read_units(const Group& library, const std::string& where)
{
    Units units;
    units.time    = unit_scale(library.attribute("time_unit").text(), "s", where);
    units.voltage = unit_scale(library.attribute("voltage_unit").text(), "v", where);
    units.power   = unit_scale(library.attribute("leakage_power_unit").text(), "w", where);
    units.current = unit_scale(library.attribute("current_unit").text(), "a", where);
    const Attribute& load = library.attribute("capacitive_load_unit");
    if (load.values.size() != 2)
        throw Error(where, load.line, "capacitive_load_unit needs a number and a unit");
    units.capacitance = unit_scale(load.values[0].text + load.values[1].text, "f", where);
    return units;
}

Thresholds read_thresholds(const Group& library, const std::string& where)
{
    Thresholds t;
    t.input_rise      = number(library, "input_threshold_pct_rise", where);
    t.input_fall      = number(library, "input_threshold_pct_fall", where);
    t.output_rise     = number(library, "output_threshold_pct_rise", where);
    t.output_fall     = number(library, "output_threshold_pct_fall", where);
    t.slew_lower_rise = number(library, "slew_lower_threshold_pct_rise", where);
    t.slew_lower_fall = number(library, "slew_lower_threshold_pct_fall", where);
    t.slew_upper_rise = number(library, "slew_upper_threshold_pct_rise", where);
    t.slew_upper_fall = number(library, "slew_upper_threshold_pct_fall", where);
    t.slew_derate     = number(library, "slew_derate_from_library", where);
    return t;
}

std::vector<std::pair<double, double>> DriverWaveform::edge(double slew) const
{
    if (slews.size() < 2)
        throw Error("the driver waveform has fewer than two slews");

    size_t upper = 1;
    while (upper + 1 < slews.size() && slews[upper] < slew)
        ++upper;
    size_t lower  = upper - 1;
    double weight = (slew - slews[lower]) / (slews[upper] - slews[lower]);

    std::vector<std::pair<double, double>> points;
    for (size_t j = 0; j < voltages.size(); ++j) {
        double time = times(lower, j) + weight * (times(upper, j) - times(lower, j));
        points.emplace_back(time, voltages[j]);
    }
    return points;
}

const Pin& CellInterface::pin(const std::string& pin_name) const
{
    for (const auto& candidate : pins)
        if (candidate.name == pin_name)
            return candidate;
    throw Error("cell " + name + " has no pin " + pin_name);
}

std::vector<const Pin*> CellInterface::inputs() const
{
    std::vector<const Pin*> found;
    for (const auto& candidate : pins)
        if (candidate.direction == "input")
            found.push_back(&candidate);
    return found;
}

const Latch* CellInterface::latch() const
{
    if (latches.size() > 1)
        throw Error("cell " + name + " has " + std::to_string(latches.size()) + " latch groups; one is supported");
    return latches.empty() ? nullptr : &latches.front();
}

std::vector<const Pin*> CellInterface::outputs() const
{
    std::vector<const Pin*> found;
    for (const auto& candidate : pins)
        if (candidate.direction == "output")
            found.push_back(&candidate);
    return found;
}

KitHeader KitHeader::read(const std::string& path)
{
    Group library = parse_file(path);

    KitHeader kit;
    kit.path_ = path;
    for (const auto& group : library.groups)
        if (group.type == "cell")
            kit.cells_[group.name()] = read_cell(group, path);
    library.groups.erase(std::remove_if(library.groups.begin(), library.groups.end(),
                                        [](const Group& group) { return group.type == "cell"; }),
                         library.groups.end());
    kit.header_ = std::move(library);

    const Group& h   = kit.header_;
    kit.units_      = read_units(h, path);
    kit.thresholds_ = read_thresholds(h, path);

    // driver waveform
    auto waveforms = h.groups_of("normalized_driver_waveform");
    if (waveforms.empty())
        throw Error(path + ": the kit header has no normalized_driver_waveform");
    const Group& waveform = *waveforms.front();
    std::string  where    = path + ":" + std::to_string(waveform.line);
    kit.waveform_.name     = waveform.attribute("driver_waveform_name").text();
    kit.waveform_.slews    = parse_list(waveform.attribute("index_1").text(), where);
    kit.waveform_.voltages = parse_list(waveform.attribute("index_2").text(), where);
    const Attribute& values = waveform.attribute("values");
    if (values.values.size() != kit.waveform_.slews.size())
        throw Error(path, values.line, "the driver waveform has a row count unlike its index_1");
    kit.waveform_.times.resize(static_cast<Eigen::Index>(kit.waveform_.slews.size()),
                               static_cast<Eigen::Index>(kit.waveform_.voltages.size()));
    for (size_t i = 0; i < values.values.size(); ++i) {
        auto row = parse_list(values.values[i].text, where);
        if (row.size() != kit.waveform_.voltages.size())
            throw Error(path, values.line, "a driver waveform row has a length unlike its index_2");
        for (size_t j = 0; j < row.size(); ++j)
            kit.waveform_.times(static_cast<Eigen::Index>(i), static_cast<Eigen::Index>(j)) = row[j];
    }

    // operating-condition naming: the kit's own corner must come back from corner_name
    const Group* conditions = nullptr;
    for (const Group* group : h.groups_of("operating_conditions"))
        conditions = group;
    if (conditions == nullptr)
        throw Error(path + ": the kit header has no operating_conditions");
    std::string own = conditions->name();
    std::string process = own.substr(0, own.find('_'));
    std::string rebuilt = kit.corner_name(process, number(*conditions, "temperature", path),
                                          number(*conditions, "voltage", path));
    if (rebuilt != own)
        throw Error(path, conditions->line, "operating condition " + own
                    + " does not follow the naming process_tttC_vvvv (" + rebuilt + ")");
    return kit;
}

std::string KitHeader::corner_name(const std::string& process, double temperature, double voltage) const
{
    long degrees = std::lround(temperature);
    long centivolts = std::lround(voltage * 100.0);
    char buffer[64];
    std::snprintf(buffer, sizeof buffer, "%s_%03ldC_%ldv%02ld", process.c_str(), degrees, centivolts / 100,
                  centivolts % 100);

    // the kit writes -40 C as n40C: three characters with the sign
    std::string name = buffer;
    std::replace(name.begin(), name.end(), '-', 'n');
    return name;
}

const CellInterface& KitHeader::cell(const std::string& name) const
{
    auto found = cells_.find(name);
    if (found == cells_.end())
        throw Error(path_ + ": the kit has no cell " + name);
    return found->second;
}

}  // namespace flowell::liberty
