// ----------------------------------------------------------------------------
// writer.cpp    Liberty libraries of characterised cells
// ----------------------------------------------------------------------------
#include "liberty/writer.hpp"

#include "common/error.hpp"
#include "common/text.hpp"

namespace flowell::liberty {

namespace {

// ----------------------------------------------------------------------------
// Header
// ----------------------------------------------------------------------------

const char* const copied_simple[] = {
    "delay_model", "bus_naming_style", "time_unit", "voltage_unit", "leakage_power_unit", "current_unit",
    "pulling_resistance_unit", "input_threshold_pct_fall", "input_threshold_pct_rise",
    "output_threshold_pct_fall", "output_threshold_pct_rise", "slew_derate_from_library",
    "slew_lower_threshold_pct_fall", "slew_lower_threshold_pct_rise", "slew_upper_threshold_pct_fall",
    "slew_upper_threshold_pct_rise", "in_place_swap_mode"};

const char* const copied_complex[] = {"technology", "capacitive_load_unit", "library_features"};

std::string list_text(const std::vector<double>& values)
{
    std::string text;
    for (size_t i = 0; i < values.size(); ++i)
        text += (i ? ", " : "") + format_value(values[i]);
    return text;
}

Value quoted(const std::string& text)
{
    return Value{text, true};
}

void copy_attribute(const Group& from, Group& to, const std::string& name)
{
    if (const Attribute* attribute = from.find_attribute(name)) {
        Attribute copy = *attribute;
        copy.line      = 0;
        to.attributes.push_back(copy);
    }
}

Group table_group(const std::string& type, const std::string& table_template, const fit::Table& table)
{
    Group group;
    group.type = type;
    group.args = {quoted(table_template)};
    group.add_complex("index_1", {quoted(list_text(table.index_1))});
    group.add_complex("index_2", {quoted(list_text(table.index_2))});
    std::vector<Value> rows;
    for (Eigen::Index i = 0; i < table.values.rows(); ++i) {
        std::vector<double> row;
        for (Eigen::Index j = 0; j < table.values.cols(); ++j)
            row.push_back(table.values(i, j));
        rows.push_back(quoted(list_text(row)));
    }
    group.add_complex("values", rows);
    return group;
}

// output_current_rise or _fall: one vector a grid point, on the input ramp's time axis
Group current_group(const std::string& type, const std::vector<CurrentVectorData>& vectors, const std::string& where)
{
    if (vectors.empty())
        throw Error(where + " has no " + type + " vectors");
    Group group;
    group.type = type;
    for (const auto& data : vectors) {
        if (data.times.size() < 2 || data.times.size() != data.currents.size())
            throw Error(where + " has a " + type + " vector whose times and currents do not pair");
        Group vector;
        vector.type = "vector";
        vector.args = {quoted("flowell_current")};
        vector.add_simple("reference_time", format_value(data.reference_time));
        vector.add_complex("index_1", {quoted(format_value(data.slew))});
        vector.add_complex("index_2", {quoted(format_value(data.load))});
        vector.add_complex("index_3", {quoted(list_text(data.times))});
        vector.add_complex("values", {quoted(list_text(data.currents))});
        group.groups.push_back(vector);
    }
    return group;
}

// The four tables of an input pin's receiver_capacitance group
Group receiver_group(const PinData& pin, const std::string& where)
{
    Group group;
    group.type = "receiver_capacitance";
    const std::pair<const char*, const ReceiverTable*> tables[] = {
        {"receiver_capacitance1_rise", &pin.receiver_capacitance1_rise},
        {"receiver_capacitance1_fall", &pin.receiver_capacitance1_fall},
        {"receiver_capacitance2_rise", &pin.receiver_capacitance2_rise},
        {"receiver_capacitance2_fall", &pin.receiver_capacitance2_fall}};
    for (const auto& [type, table] : tables) {
        if (table->index.empty() || table->index.size() != table->values.size())
            throw Error(where + " has no " + type + " table by slew");
        Group lookup;
        lookup.type = type;
        lookup.args = {quoted("flowell_receiver")};
        lookup.add_complex("index_1", {quoted(list_text(table->index))});
        lookup.add_complex("values", {quoted(list_text(table->values))});
        group.groups.push_back(lookup);
    }
    return group;
}

// rise_constraint or fall_constraint of one constraint
Group constraint_table(const std::string& type, const ConstraintData& data, const Eigen::MatrixXd& values,
                       const std::string& where)
{
    bool pulse = data.constrained.empty();
    if (static_cast<size_t>(values.rows()) != data.related.size()
        || static_cast<size_t>(values.cols()) != (pulse ? 1 : data.constrained.size()))
        throw Error(where + " has a " + type + " table unlike its index");
    Group group;
    group.type = type;
    group.args = {quoted(pulse ? "flowell_pulse" : "flowell_constraint")};
    group.add_complex("index_1", {quoted(list_text(data.related))});
    std::vector<Value> rows;
    if (pulse) {
        std::vector<double> row;
        for (Eigen::Index i = 0; i < values.rows(); ++i)
            row.push_back(values(i, 0));
        rows.push_back(quoted(list_text(row)));
    } else {
        group.add_complex("index_2", {quoted(list_text(data.constrained))});
        for (Eigen::Index i = 0; i < values.rows(); ++i) {
            std::vector<double> row;
            for (Eigen::Index j = 0; j < values.cols(); ++j)
                row.push_back(values(i, j));
            rows.push_back(quoted(list_text(row)));
        }
    }
    group.add_complex("values", rows);
    return group;
}

Group constraint_group(const ConstraintData& data, const std::string& where)
{
    Group timing;
    timing.type = "timing";
    timing.add_simple("related_pin", data.related_pin, true);
    timing.add_simple("timing_type", data.timing_type, true);
    if (data.rise.size() == 0)
        throw Error(where + " has no rise_constraint of its " + data.timing_type);
    timing.groups.push_back(constraint_table("rise_constraint", data, data.rise, where));
    if (data.fall.size() > 0)
        timing.groups.push_back(constraint_table("fall_constraint", data, data.fall, where));
    return timing;
}

std::string bias_pin(const CellInterface& cell, const std::string& well_type)
{
    for (const auto& pg : cell.pg_pins)
        if (pg.pg_type == well_type)
            return pg.name;
    return {};
}

double pg_voltage(const Corner& corner, const std::string& name)
{
    if (name == "VPWR" || name == "VDD")
        return corner.vpwr;
    if (name == "KAPWR")
        return corner.kapwr();
    if (name == "VGND")
        return corner.vgnd();
    if (name == "VPB")
        return corner.vpb();
    if (name == "VNB")
        return corner.vnb();
    throw Error("no voltage is known for " + name);
}

// ----------------------------------------------------------------------------
// Cells
// ----------------------------------------------------------------------------

Group cell_group(const CellData& data)
{
    const CellInterface& cell = *data.interface;
    Group group;
    group.type = "cell";
    group.args = {quoted(cell.name)};
    group.add_simple("area", format_value(cell.area));
    for (const auto& [name, value] : cell.attributes)
        group.add_simple(name, value, true);

    double total = 0;
    for (const auto& state : data.leakage) {
        Group leakage;
        leakage.type = "leakage_power";
        leakage.add_simple("value", format_value(state.power));
        leakage.add_simple("when", state.when, true);
        group.groups.push_back(leakage);
        total += state.power;
    }
    if (data.leakage.empty())
        throw Error("cell " + cell.name + " has no leakage states");
    group.add_simple("cell_leakage_power", format_value(total / static_cast<double>(data.leakage.size())));

    for (const auto& latch : cell.latches) {
        Group stored;
        stored.type = "latch";
        stored.args = {quoted(latch.state), quoted(latch.inverted)};
        stored.add_simple("enable", latch.enable, true);
        stored.add_simple("data_in", latch.data_in, true);
        group.groups.push_back(stored);
    }

    for (const auto& pg : cell.pg_pins) {
        Group pin;
        pin.type = "pg_pin";
        pin.args = {quoted(pg.name)};
        pin.add_simple("pg_type", pg.pg_type, true);
        pin.add_simple("voltage_name", pg.voltage_name, true);
        std::string related = pg.related_bias_pin;
        if (related.empty() && (pg.pg_type == "primary_power" || pg.pg_type == "backup_power"))
            related = bias_pin(cell, "nwell");
        if (related.empty() && pg.pg_type == "primary_ground")
            related = bias_pin(cell, "pwell");
        if (!related.empty())
            pin.add_simple("related_bias_pin", related, true);
        if (!pg.physical_connection.empty())
            pin.add_simple("physical_connection", pg.physical_connection, true);
        group.groups.push_back(pin);
    }

    for (const auto& source : cell.pins) {
        const PinData* measured = nullptr;
        for (const auto& candidate : data.pins)
            if (candidate.name == source.name)
                measured = &candidate;
        if (measured == nullptr)
            throw Error("cell " + cell.name + " pin " + source.name + " was not characterised");

        Group pin;
        pin.type = "pin";
        pin.args = {quoted(source.name)};
        pin.add_simple("direction", source.direction, true);
        if (!source.function.empty())
            pin.add_simple("function", source.function, true);
        pin.add_simple("related_power_pin", source.related_power_pin, true);
        pin.add_simple("related_ground_pin", source.related_ground_pin, true);
        for (const auto& [name, value] : source.flags)
            pin.add_simple(name, value, true);

        if (source.direction == "input") {
            pin.add_simple("capacitance",
                           format_value(0.5 * (measured->rise_capacitance + measured->fall_capacitance)));
            pin.add_simple("rise_capacitance", format_value(measured->rise_capacitance));
            pin.add_simple("fall_capacitance", format_value(measured->fall_capacitance));
            pin.add_simple("max_transition", format_value(data.max_slew));
            if (!measured->receiver_left_out)
                pin.groups.push_back(receiver_group(*measured, "cell " + cell.name + " pin " + source.name));
            for (const auto& constraint : measured->constraints)
                pin.groups.push_back(constraint_group(constraint, "cell " + cell.name + " pin " + source.name));
        } else {
            if (source.max_capacitance > 0)
                pin.add_simple("max_capacitance", format_value(source.max_capacitance));
            for (const auto& timing : measured->timings) {
                Group arc;
                arc.type = "timing";
                arc.add_simple("related_pin", timing.related_pin, true);
                arc.add_simple("timing_sense", timing.timing_sense, true);
                arc.add_simple("timing_type", timing.timing_type, true);
                if (!timing.when.empty()) {
                    arc.add_simple("when", timing.when, true);
                    arc.add_simple("sdf_cond", timing.when, true);
                }
                arc.groups.push_back(table_group("cell_rise", "flowell_delay", timing.cell_rise));
                arc.groups.push_back(table_group("rise_transition", "flowell_delay", timing.rise_transition));
                arc.groups.push_back(table_group("cell_fall", "flowell_delay", timing.cell_fall));
                arc.groups.push_back(table_group("fall_transition", "flowell_delay", timing.fall_transition));
                std::string where = "cell " + cell.name + " arc " + timing.related_pin + " to " + source.name;
                arc.groups.push_back(current_group("output_current_rise", timing.output_current_rise, where));
                arc.groups.push_back(current_group("output_current_fall", timing.output_current_fall, where));
                pin.groups.push_back(arc);
            }
            for (const auto& timing : measured->timings) {
                if (timing.rise_power.values.size() == 0 || timing.fall_power.values.size() == 0)
                    throw Error("cell " + cell.name + " arc " + timing.related_pin + " to " + source.name
                                + " has no internal power");
                Group power;
                power.type = "internal_power";
                power.add_simple("related_pin", timing.related_pin, true);
                if (!timing.when.empty())
                    power.add_simple("when", timing.when, true);
                power.groups.push_back(table_group("rise_power", "flowell_power", timing.rise_power));
                power.groups.push_back(table_group("fall_power", "flowell_power", timing.fall_power));
                pin.groups.push_back(power);
            }
        }
        group.groups.push_back(pin);
    }
    return group;
}

}  // namespace

std::string library_name(const std::string& base, const Corner& corner)
{
    return base + "__" + corner.name;
}

Group library_group(const KitHeader& kit, const Corner& corner, const std::string& name,
                    const std::vector<CellData>& cells, const std::string& comment)
{
    const Group& source = kit.header();
    Group        library;
    library.type = "library";
    library.args = {quoted(name)};

    library.add_simple("comment", comment, true);
    for (const char* attribute : copied_complex)
        copy_attribute(source, library, attribute);
    for (const char* attribute : copied_simple)
        copy_attribute(source, library, attribute);
    library.add_simple("nom_process", "1");
    library.add_simple("nom_temperature", format_value(corner.temperature));
    library.add_simple("nom_voltage", format_value(corner.vpwr));
    library.add_simple("default_operating_conditions", corner.name, true);

    // operating conditions named as the corner
    Group conditions;
    conditions.type = "operating_conditions";
    conditions.args = {quoted(corner.name)};
    conditions.add_simple("process", "1");
    conditions.add_simple("temperature", format_value(corner.temperature));
    conditions.add_simple("voltage", format_value(corner.vpwr));
    conditions.add_simple("tree_type", "balanced_tree", true);
    library.groups.push_back(conditions);

    // one template a kind of table; every table gives its own index. OpenSTA
    // finds a vector's template only among output_current_template groups.
    const std::pair<const char*, std::vector<const char*>> templates[] = {
        {"lu_table_template", {"flowell_delay", "input_net_transition", "total_output_net_capacitance"}},
        {"power_lut_template", {"flowell_power", "input_transition_time", "total_output_net_capacitance"}},
        {"output_current_template",
         {"flowell_current", "input_net_transition", "total_output_net_capacitance", "time"}},
        {"lu_table_template", {"flowell_receiver", "input_net_transition"}},
        {"lu_table_template", {"flowell_constraint", "related_pin_transition", "constrained_pin_transition"}},
        {"lu_table_template", {"flowell_pulse", "related_pin_transition"}}};
    for (const auto& [type, words] : templates) {
        Group lookup;
        lookup.type = type;
        lookup.args = {quoted(words.front())};
        for (size_t k = 1; k < words.size(); ++k)
            lookup.add_simple("variable_" + std::to_string(k), words[k]);
        library.groups.push_back(lookup);
    }

    for (const Group* waveform : source.groups_of("lu_table_template"))
        if (waveform->name() == "driver_waveform_template")
            library.groups.push_back(*waveform);
    for (const Group* waveform : source.groups_of("normalized_driver_waveform"))
        library.groups.push_back(*waveform);

    // supplies: the kit's own names, the biased wells, and VDD for ccs_ceff
    for (const char* supply : {"VPWR", "KAPWR", "VGND", "VPB", "VNB", "VDD"})
        library.add_complex("voltage_map", {Value{supply, true}, Value{format_value(pg_voltage(corner, supply)), false}});

    for (const auto& cell : cells)
        library.groups.push_back(cell_group(cell));
    return library;
}

}  // namespace flowell::liberty
