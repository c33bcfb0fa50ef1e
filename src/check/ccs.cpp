// ----------------------------------------------------------------------------
// ccs.cpp    CCS vectors and receiver tables read back
// ----------------------------------------------------------------------------
#include "check/ccs.hpp"

#include <cmath>
#include <map>
#include <utility>

#include <fmt/format.h>

#include "common/error.hpp"
#include "common/text.hpp"
#include "liberty/kit.hpp"
#include "liberty/readback.hpp"

namespace flowell::check {

using liberty::Attribute;
using liberty::Group;

namespace {

std::string on_line(const Group& group)
{
    return group.type + " on line " + std::to_string(group.line);
}

// The one group of a type; none or more than one is an error
const Group& only_group(const Group& parent, const std::string& type, const std::string& where)
{
    std::vector<const Group*> found = parent.groups_of(type);
    if (found.empty())
        throw Error(where + " has no " + type);
    if (found.size() > 1)
        throw Error(where + " has " + std::to_string(found.size()) + " " + type + " groups, on lines "
                    + std::to_string(found[0]->line) + " and " + std::to_string(found[1]->line));
    return *found.front();
}

// The one attribute of a name, with one value
const Attribute& only_attribute(const Group& group, const std::string& name, const std::string& where)
{
    const Attribute* found = nullptr;
    for (const auto& attribute : group.attributes) {
        if (attribute.name != name)
            continue;
        if (found != nullptr)
            throw Error(where + " has " + name + " twice, on lines " + std::to_string(found->line) + " and "
                        + std::to_string(attribute.line));
        found = &attribute;
    }
    if (found == nullptr)
        throw Error(where + " has no " + name);
    if (found->values.size() != 1)
        throw Error(where + " " + name + " on line " + std::to_string(found->line) + " has "
                    + std::to_string(found->values.size()) + " values, not one");
    return *found;
}

double only_number(const Group& group, const std::string& name, const std::string& where)
{
    const Attribute& attribute = only_attribute(group, name, where);
    auto value = parse_number(trim(attribute.text()));
    if (!value)
        throw Error(where + " " + name + " '" + attribute.text() + "' is not a number");
    return *value;
}

std::vector<double> number_list(const Group& group, const std::string& name, const std::string& where)
{
    const Attribute& attribute = only_attribute(group, name, where);
    if (trim(attribute.text()).empty())
        throw Error(where + " " + name + " is empty");
    return liberty::parse_list(attribute.text(), where + " " + name);
}

bool increasing(const std::vector<double>& values)
{
    for (size_t k = 1; k < values.size(); ++k)
        if (!(values[k] > values[k - 1]))
            return false;
    return true;
}

// The place of value on an axis, matched to nine digits, or the axis size
size_t place_on(const std::vector<double>& axis, double value)
{
    for (size_t k = 0; k < axis.size(); ++k)
        if (std::abs(axis[k] - value) <= 1e-9 * std::max(std::abs(axis[k]), std::abs(value)))
            return k;
    return axis.size();
}

std::string point_text(double slew, double load)
{
    return "slew " + format_value(slew) + " load " + format_value(load);
}

void check_variables(const Group& lookup, const std::vector<std::string>& variables, const std::string& where)
{
    for (size_t k = 0; k < variables.size() + 1; ++k) {
        std::string      name  = "variable_" + std::to_string(k + 1);
        const Attribute* found = lookup.find_attribute(name);
        if (k == variables.size()) {
            if (found != nullptr)
                throw Error(where + " has a " + name + ", beyond its " + std::to_string(variables.size()));
            break;
        }
        if (found == nullptr || trim(found->text()) != variables[k])
            throw Error(where + " must have " + name + " " + variables[k]);
    }
}

// The one template of a type and name that where names, with these variables
void check_template(const Group& library, const std::string& type, const std::string& name,
                    const std::vector<std::string>& variables, const std::string& where)
{
    std::vector<const Group*> found;
    for (const Group* lookup : library.groups_of(type))
        if (lookup->name() == name)
            found.push_back(lookup);
    if (found.empty())
        throw Error(where + " names " + type + " " + name + ", which library " + library.name() + " does not hold");
    if (found.size() > 1)
        throw Error("library " + library.name() + " has " + type + " " + name + " twice");
    check_variables(*found.front(), variables, type + " " + name);
}

}  // namespace

// ----------------------------------------------------------------------------
// Output current vectors
// ----------------------------------------------------------------------------

const Group& timing_group(const Group& cell, const std::string& related_pin, const std::string& pin)
{
    std::string  where  = "cell " + cell.name() + " arc " + related_pin + ">" + pin;
    const Group* output = cell.find_group("pin", pin);
    if (output == nullptr)
        throw Error("cell " + cell.name() + " has no pin " + pin);

    const Group* found = nullptr;
    for (const Group* timing : output->groups_of("timing")) {
        const Attribute* related = timing->find_attribute("related_pin");
        if (related == nullptr)
            throw Error(where + ": " + on_line(*timing) + " has no related_pin");
        if (trim(related->text()) != related_pin)
            continue;
        if (found != nullptr)
            throw Error(where + " has two timing groups, on lines " + std::to_string(found->line) + " and "
                        + std::to_string(timing->line));
        found = timing;
    }
    if (found == nullptr)
        throw Error(where + " has no timing group");
    return *found;
}

void check_timing_kind(const Group& timing, const std::string& timing_type, const std::string& timing_sense,
                       const std::string& where)
{
    std::string at = where + " " + on_line(timing);
    for (const auto& [name, expected] : {std::pair{"timing_type", timing_type}, {"timing_sense", timing_sense}}) {
        std::string stated = trim(only_attribute(timing, name, at).text());
        if (stated != expected)
            throw Error(at + " has " + name + " " + stated + ", but the arc is " + expected);
    }
}

void check_current_template(const Group& library, const std::string& name, const std::string& where)
{
    check_template(library, "output_current_template", name,
                   {"input_net_transition", "total_output_net_capacitance", "time"}, where);
}

EdgeCurrents read_edge_currents(const Group& library, const Group& cell, const std::string& related_pin,
                                const std::string& pin, bool rising, const std::string& corner)
{
    EdgeCurrents edge;
    edge.arc    = related_pin + ">" + pin;
    edge.rising = rising;

    std::string  where  = "cell " + cell.name() + " arc " + edge.arc + " corner " + corner;
    std::string  type   = rising ? "output_current_rise" : "output_current_fall";
    std::string  delay  = rising ? "cell_rise" : "cell_fall";
    const Group& timing = timing_group(cell, related_pin, pin);
    edge.delay = liberty::read_table(only_group(timing, delay, where));
    if (edge.delay.index_1.empty() || edge.delay.index_2.empty())
        throw Error(where + " " + delay + " has an empty index");

    const Group& group = only_group(timing, type, where);
    std::map<std::pair<size_t, size_t>, CurrentVector> by_point;
    for (const Group& vector : group.groups) {
        std::string at = where + " " + type + " " + on_line(vector);
        if (vector.type != "vector")
            throw Error(at + " is not a vector");
        check_current_template(library, vector.name(), at);

        CurrentVector read;
        read.line = vector.line;
        auto slews = number_list(vector, "index_1", at);
        auto loads = number_list(vector, "index_2", at);
        if (slews.size() != 1 || loads.size() != 1)
            throw Error(at + " has " + std::to_string(slews.size()) + " slews and " + std::to_string(loads.size())
                        + " loads, not one of each");
        read.slew = slews.front();
        read.load = loads.front();
        at += " (" + point_text(read.slew, read.load) + ")";

        read.reference_time = only_number(vector, "reference_time", at);
        read.times          = number_list(vector, "index_3", at);
        read.currents       = number_list(vector, "values", at);
        if (read.times.size() < 2)
            throw Error(at + " has fewer than two times");
        if (!increasing(read.times))
            throw Error(at + ": its index_3 times do not increase");
        if (read.times.front() < 0)
            throw Error(at + ": its index_3 starts before 0, the start of the input ramp");
        if (read.currents.size() != read.times.size())
            throw Error(at + " has " + std::to_string(read.currents.size()) + " values for "
                        + std::to_string(read.times.size()) + " times");

        read.row    = place_on(edge.delay.index_1, read.slew);
        read.column = place_on(edge.delay.index_2, read.load);
        if (read.row == edge.delay.index_1.size() || read.column == edge.delay.index_2.size())
            throw Error(at + " is not a point of the " + delay + " table");
        if (!by_point.emplace(std::make_pair(read.row, read.column), read).second)
            throw Error(at + " repeats the vector of its point, on line "
                        + std::to_string(by_point.at({read.row, read.column}).line));
    }

    for (size_t i = 0; i < edge.delay.index_1.size(); ++i)
        for (size_t j = 0; j < edge.delay.index_2.size(); ++j) {
            auto found = by_point.find({i, j});
            if (found == by_point.end())
                throw Error(where + " " + type + " has no vector at "
                            + point_text(edge.delay.index_1[i], edge.delay.index_2[j]));
            edge.vectors.push_back(found->second);
        }
    return edge;
}

// ----------------------------------------------------------------------------
// Receiver capacitance
// ----------------------------------------------------------------------------

namespace {

void check_receiver_template(const Group& library, const std::string& name, const std::string& where)
{
    check_template(library, "lu_table_template", name, {"input_net_transition"}, where);
}

liberty::ReceiverTable receiver_table(const Group& library, const Group& receiver, const std::string& type,
                                      const std::string& where)
{
    const Group& table = only_group(receiver, type, where);
    std::string  at    = where + " " + type + " on line " + std::to_string(table.line);
    check_receiver_template(library, table.name(), at);
    if (table.find_attribute("index_2") != nullptr)
        throw Error(at + " has an index_2, but its template has one variable");

    liberty::ReceiverTable read;
    read.index  = number_list(table, "index_1", at);
    read.values = number_list(table, "values", at);
    if (!increasing(read.index))
        throw Error(at + ": its index_1 does not increase");
    if (read.values.size() != read.index.size())
        throw Error(at + " has " + std::to_string(read.values.size()) + " values for "
                    + std::to_string(read.index.size()) + " slews");
    for (size_t k = 0; k < read.values.size(); ++k)
        if (!(read.values[k] > 0))
            throw Error(at + " value " + format_value(read.values[k]) + " at slew " + format_value(read.index[k])
                        + " is not a positive capacitance");
    return read;
}

}  // namespace

ReceiverTables read_receiver_tables(const Group& library, const Group& cell, const std::string& pin,
                                    const std::string& corner)
{
    std::string  where = "cell " + cell.name() + " pin " + pin + " corner " + corner;
    const Group* input = cell.find_group("pin", pin);
    if (input == nullptr)
        throw Error("cell " + cell.name() + " has no pin " + pin);
    const Group& receiver = only_group(*input, "receiver_capacitance", where);

    ReceiverTables tables;
    tables.first_rise  = receiver_table(library, receiver, "receiver_capacitance1_rise", where);
    tables.first_fall  = receiver_table(library, receiver, "receiver_capacitance1_fall", where);
    tables.second_rise = receiver_table(library, receiver, "receiver_capacitance2_rise", where);
    tables.second_fall = receiver_table(library, receiver, "receiver_capacitance2_fall", where);
    return tables;
}

double interpolate_receiver(const liberty::ReceiverTable& table, double slew, const std::string& where)
{
    if (table.index.empty() || table.index.size() != table.values.size())
        throw Error(where + ": the table has no entries to interpolate");
    if (!std::isfinite(slew) || slew < table.index.front() || slew > table.index.back())
        throw Error(fmt::format("{}: slew {} lies outside the index {} to {}", where, format_value(slew),
                                format_value(table.index.front()), format_value(table.index.back())));
    if (table.index.size() == 1)
        return table.values.front();

    size_t lower = 0;
    while (lower + 2 < table.index.size() && slew > table.index[lower + 1])
        ++lower;
    double weight = (slew - table.index[lower]) / (table.index[lower + 1] - table.index[lower]);
    return table.values[lower] + weight * (table.values[lower + 1] - table.values[lower]);
}

}  // namespace flowell::check
