// ----------------------------------------------------------------------------
// leakage.cpp    Static power of one state from all sources
// ----------------------------------------------------------------------------
#include "measure/measure.hpp"

#include <cmath>
#include <set>

#include "common/text.hpp"

namespace flowell::measure {

namespace {

const char* const supplies[] = {"vpwr", "kapwr", "vgnd", "vpb", "vnb"};

// power delivered by a source is -V*I, its current being positive into its + node
double source_power(const spice::Record& record, const std::string& prefix)
{
    double power = 0;
    for (const char* supply : supplies)
        power -= record.value(prefix + "v_" + supply) * record.value(prefix + "i_" + supply);
    return power;
}

bool starts_with_any(const std::string& key, std::initializer_list<const char*> prefixes)
{
    for (const char* prefix : prefixes)
        if (key.rfind(prefix, 0) == 0)
            return true;
    return false;
}

// A record of a settled run holds at least one of its own keys
bool is_settled(const spice::Record& record)
{
    for (const auto& [key, value] : record.values)
        if (key == "settle_pct" || key == "held_pct" || key == "nodes" || key == "determined"
            || starts_with_any(key, {"moved_", "set_", "in_", "op_"}))
            return true;
    return false;
}

// The keys that follow prefix, as a set of names
std::set<std::string> names_after(const spice::Record& record, const std::string& prefix)
{
    std::set<std::string> names;
    for (const auto& [key, value] : record.values)
        if (key.rfind(prefix, 0) == 0)
            names.insert(key.substr(prefix.size()));
    return names;
}

void require_output(const spice::Record& record, const std::string& key, bool output_high, double swing,
                    double held_pct)
{
    double output = record.value(key);
    double level  = output_high ? swing : 0.0;
    if (!(std::abs(output - level) <= held_pct / 100.0 * swing))
        throw PointFailure(record, key + " is " + format_value(output) + " V, not within " + format_value(held_pct)
                                   + "% of the swing of its level " + format_value(level) + " V");
}

// Every input at the level the deck set, each name given as set_NAME
void require_inputs(const spice::Record& record, const std::set<std::string>& inputs, const std::string& prefix,
                    double band)
{
    for (const auto& name : inputs) {
        double set = record.value("set_" + name);
        double got = record.value(prefix + name);
        if (!(std::abs(got - set) <= band))
            throw PointFailure(record, "input " + name + " is at " + format_value(got) + " V (" + prefix + name
                                       + "), not at its level " + format_value(set) + " V");
    }
}

}  // namespace

SettledLeakage settled_leakage(const spice::Record& record, bool output_high, double swing)
{
    SettledLeakage result;
    double settle_pct = record.value("settle_pct");
    double held_pct   = record.value("held_pct");
    if (!(settle_pct > 0) || !(held_pct > 0))
        throw PointFailure(record, "its limits settle_pct and held_pct must be positive");
    double band = settle_pct / 100.0 * swing;

    // every node settled over the run's last decade
    double nodes = record.value("nodes");
    std::set<std::string> moved = names_after(record, "moved_");
    if (moved.empty() || nodes != static_cast<double>(moved.size()))
        throw PointFailure(record, "it gives the movement of " + std::to_string(moved.size()) + " nodes, not "
                                   + format_value(nodes));
    for (const auto& name : moved) {
        double volts = record.value("moved_" + name);
        if (!(volts >= 0))
            throw PointFailure(record, "node " + name + " moved by " + format_value(volts) + " V, which is no span");
        if (result.moved_node.empty() || volts > result.moved) {
            result.moved      = volts;
            result.moved_node = name;
        }
    }
    if (result.moved > band)
        throw PointFailure(record, "node " + result.moved_node + " moved by " + format_value(result.moved)
                                   + " V over the run's last decade, more than " + format_value(settle_pct)
                                   + "% of the swing");

    // the inputs at the state's levels and the output held at its own
    std::set<std::string> inputs = names_after(record, "set_");
    if (inputs.empty() || names_after(record, "in_") != inputs)
        throw PointFailure(record, "its set_ and in_ keys do not name the same inputs");
    require_inputs(record, inputs, "in_", band);
    require_output(record, "v_out", output_high, swing, held_pct);
    result.watts = source_power(record, "");
    if (!(result.watts > 0))
        throw PointFailure(record, "the cell delivers power, which a passive cell cannot");

    // a state that the inputs determine against its operating point
    double determined = record.value("determined");
    std::set<std::string> op_inputs = names_after(record, "op_in_");
    if (determined == 0) {
        if (!names_after(record, "op_").empty())
            throw PointFailure(record, "it gives an operating point, but its state is held");
        return result;
    }
    if (determined != 1)
        throw PointFailure(record, "determined is " + format_value(determined) + ", neither 0 nor 1");
    if (op_inputs != inputs)
        throw PointFailure(record, "its op_in_ keys do not name the inputs of its set_ keys");
    require_inputs(record, inputs, "op_in_", band);
    require_output(record, "op_v_out", output_high, swing, held_pct);
    result.determined = true;
    result.op_watts   = source_power(record, "op_");
    if (!(result.op_watts > 0))
        throw PointFailure(record, "the cell delivers power at its operating point, which a passive cell cannot");
    if (!(std::abs(result.watts - result.op_watts) <= op_agreement_pct / 100.0 * result.op_watts))
        throw PointFailure(record, "the settled run gives " + format_value(result.watts) + " W and the operating "
                                   "point " + format_value(result.op_watts) + " W, more than "
                                   + format_value(op_agreement_pct) + "% apart");
    return result;
}

double leakage_power(const spice::Record& record, bool output_high, double swing)
{
    if (is_settled(record))
        return settled_leakage(record, output_high, swing).watts;

    double power = source_power(record, "");
    double output   = record.value("v_out");
    double expected = output_high ? swing : 0.0;
    if (std::abs(output - expected) > 0.1 * swing)
        throw PointFailure(record, "the output is not at the level its function gives");
    if (!(power > 0))
        throw PointFailure(record, "the cell delivers power, which a passive cell cannot");
    return power;
}

}  // namespace flowell::measure
