// ----------------------------------------------------------------------------
// energy.cpp    Internal energy of each arc at one point
// ----------------------------------------------------------------------------
#include "check/energy.hpp"

#include <cmath>
#include <filesystem>
#include <optional>

#include "common/error.hpp"
#include "common/text.hpp"
#include "config/config.hpp"
#include "flow/arcs.hpp"
#include "liberty/kit.hpp"
#include "liberty/readback.hpp"
#include "liberty/writer.hpp"

namespace flowell::check {

namespace fs = std::filesystem;

using liberty::Group;

namespace {

// The check's window settles twice as long as the characteriser's first
// window, so the two runs do not share their time points. The deck doubles
// the window while the output has not settled.
constexpr double settle_factor = 2.0;

// Print steps a window; the print step is also the largest time step
constexpr double steps_per_window = 2000.0;

// The tail run's breakpoints lie closer than the characteriser's, for the
// same reason
constexpr double tail_steps_per_window = 300.0;
constexpr double tail_ratio            = 1.05;

std::string where_of(const Group& group)
{
    return group.type + " (" + group.name() + ") on line " + std::to_string(group.line);
}

std::string arc_text(const std::string& related_pin, const std::string& pin)
{
    return related_pin + ">" + pin;
}

const Group& power_table(const Group& power, const std::string& type, const std::string& what)
{
    std::vector<const Group*> tables = power.groups_of(type);
    if (tables.empty())
        throw Error(what + " has no " + type);
    if (tables.size() > 1)
        throw Error(what + " has " + std::to_string(tables.size()) + " " + type + " tables");
    return *tables.front();
}

bool within(double value, double target, double swing)
{
    return std::isfinite(value) && std::abs(value - target) <= settle_share * swing;
}

}  // namespace

// ----------------------------------------------------------------------------
// Library side
// ----------------------------------------------------------------------------

const Group& internal_power(const Group& cell, const std::string& related_pin, const std::string& pin)
{
    std::string what = "cell " + cell.name() + " pin " + pin;
    const Group* output = cell.find_group("pin", pin);
    if (output == nullptr)
        throw Error("cell " + cell.name() + " has no pin " + pin);

    const Group* found = nullptr;
    for (const Group* power : output->groups_of("internal_power")) {
        const liberty::Attribute* related = power->find_attribute("related_pin");
        if (related == nullptr)
            throw Error(what + " " + where_of(*power) + " has no related_pin");
        if (related->text() != related_pin)
            continue;
        if (found != nullptr)
            throw Error(what + " has two internal_power groups with related_pin " + related_pin + ", on lines "
                        + std::to_string(found->line) + " and " + std::to_string(power->line));
        found = power;
    }
    if (found == nullptr)
        throw Error(what + " has no internal_power group with related_pin " + related_pin);
    return *found;
}

PowerTables power_tables(const Group& cell, const std::string& related_pin, const std::string& pin)
{
    const Group& power = internal_power(cell, related_pin, pin);
    std::string  what  = "cell " + cell.name() + " arc " + arc_text(related_pin, pin) + " internal_power";
    return {liberty::read_table(power_table(power, "rise_power", what)),
            liberty::read_table(power_table(power, "fall_power", what))};
}

void check_power_templates(const Group& library, const Group& power)
{
    for (const char* type : {"rise_power", "fall_power"})
        for (const Group* table : power.groups_of(type)) {
            std::string  name   = table->name();
            const Group* lookup = library.find_group("power_lut_template", name);
            if (lookup == nullptr)
                throw Error(where_of(*table) + " names power_lut_template " + name + ", which library "
                            + library.name() + " does not hold");
            const liberty::Attribute* first  = lookup->find_attribute("variable_1");
            const liberty::Attribute* second = lookup->find_attribute("variable_2");
            if (first == nullptr || first->text() != "input_transition_time" || second == nullptr
                || second->text() != "total_output_net_capacitance")
                throw Error(where_of(*lookup) + " must have variable_1 input_transition_time and variable_2 "
                            "total_output_net_capacitance");
        }
}

PowerPoint middle_point(const PowerTables& tables, const std::string& where)
{
    if (tables.rise.index_1 != tables.fall.index_1 || tables.rise.index_2 != tables.fall.index_2)
        throw Error(where + ": rise_power and fall_power have different indexes");
    if (tables.rise.index_1.empty() || tables.rise.index_2.empty())
        throw Error(where + ": rise_power has an empty index");

    PowerPoint point;
    point.row    = tables.rise.index_1.size() / 2;
    point.column = tables.rise.index_2.size() / 2;
    point.slew   = tables.rise.index_1[point.row];
    point.load   = tables.rise.index_2[point.column];
    return point;
}

std::vector<CheckRow> energy_rows(const Group& cell, const std::string& corner, const std::string& related_pin,
                                  const std::string& pin, const EdgeEnergies& simulated)
{
    std::string arc    = arc_text(related_pin, pin);
    PowerTables tables = power_tables(cell, related_pin, pin);
    PowerPoint  point  = middle_point(tables, "cell " + cell.name() + " arc " + arc);

    auto row    = static_cast<Eigen::Index>(point.row);
    auto column = static_cast<Eigen::Index>(point.column);
    return {compare("energy", cell.name(), corner, arc + " rise_power", tables.rise.values(row, column),
                    simulated.rise, energy_bound_pct),
            compare("energy", cell.name(), corner, arc + " fall_power", tables.fall.values(row, column),
                    simulated.fall, energy_bound_pct)};
}

// ----------------------------------------------------------------------------
// Simulation side
// ----------------------------------------------------------------------------

EdgeLevels edge_levels(const flow::CellContext& context, const Corner& corner, const flow::Arc& arc,
                       const flow::ArcEdge& edge)
{
    const liberty::Pin& input  = context.cell.pin(arc.related_pin);
    const liberty::Pin& output = context.cell.pin(arc.pin);
    double in_high  = flow::pin_voltage(corner, input.related_power_pin);
    double in_low   = flow::pin_voltage(corner, input.related_ground_pin);
    double out_high = flow::pin_voltage(corner, output.related_power_pin);
    double out_low  = flow::pin_voltage(corner, output.related_ground_pin);
    if (edge.written && *edge.written == edge.output_rising)
        throw Error("arc " + arc.name() + ": an output written " + (*edge.written ? "high" : "low")
                    + " can't " + (edge.output_rising ? "rise" : "fall"));

    EdgeLevels levels;
    levels.input_start  = edge.input_rising ? in_low : in_high;
    levels.input_end    = edge.input_rising ? in_high : in_low;
    levels.input_swing  = in_high - in_low;
    levels.output_start = edge.output_rising ? out_low : out_high;
    levels.output_end   = edge.output_rising ? out_high : out_low;
    levels.output_swing = out_high - out_low;
    levels.written      = edge.written.has_value();
    levels.held_share   = levels.written ? context.config.method.held_pct / 100.0 : 0.0;
    levels.nodes        = split_whitespace(flow::settle_nodes(context, arc));
    return levels;
}

const flow::ArcEdge& output_edge(const std::vector<flow::ArcEdge>& edges, bool output_rising, const flow::Arc& arc)
{
    const flow::ArcEdge* found = nullptr;
    for (const auto& edge : edges) {
        if (edge.output_rising != output_rising)
            continue;
        if (found != nullptr)
            throw Error("arc " + arc.name() + " has two edges whose output " + (output_rising ? "rises" : "falls"));
        found = &edge;
    }
    if (found == nullptr)
        throw Error("arc " + arc.name() + " has no edge whose output " + (output_rising ? "rises" : "falls"));
    return *found;
}

double edge_energy(const spice::Record& record, const EdgeLevels& levels)
{
    std::string where = "point " + record.block + "/" + record.id;
    auto check_level = [&](const std::string& key, double target, double swing) {
        double value = record.value(key);
        if (!within(value, target, swing))
            throw Error(where + ": " + key + " = " + format_value(value) + " V lies more than "
                        + format_value(100 * settle_share) + "% of " + format_value(swing) + " V from "
                        + format_value(target) + " V");
    };
    check_level("v_in_start", levels.input_start, levels.input_swing);
    check_level("v_in_end", levels.input_end, levels.input_swing);
    if (levels.written) {
        double v_start = record.value("v_start");
        if (!(std::abs(v_start - levels.output_start) <= levels.held_share * levels.output_swing))
            throw Error(where + ": the output written to " + format_value(levels.output_start) + " V is "
                        + format_value(v_start) + " V at the offset, more than "
                        + format_value(100 * levels.held_share) + "% of " + format_value(levels.output_swing)
                        + " V from it");
    } else {
        check_level("v_start", levels.output_start, levels.output_swing);
    }
    check_level("v_end", levels.output_end, levels.output_swing);

    double t50    = record.value("t50");
    double window = record.value("window");
    if (!(t50 > 0 && t50 < window))
        throw Error(where + ": the output's 50% crossing " + format_value(t50) + " s lies outside the window "
                    + format_value(window) + " s");

    // a written point starts from its held state, which must have settled
    double band       = settle_share * levels.output_swing;
    double start_off  = record.value("start_off");
    double hold_drift = record.value("hold_drift");
    if (!(start_off >= 0) || !(hold_drift >= 0))
        throw Error(where + ": a distance from the held levels is negative");
    if (!levels.written && (start_off != 0 || hold_drift != 0))
        throw Error(where + ": the edge starts from an operating point, yet the record holds a hold run");
    if (hold_drift > band)
        throw Error(where + ": a node of the held state still moves " + format_value(hold_drift)
                    + " V over the last decade of the hold, so the state has no level to start from");
    if (start_off > band) {
        double      index = record.value("start_node");
        std::string node  = "a node";
        if (index >= 0 && index < static_cast<double>(levels.nodes.size()) && index == std::floor(index))
            node = "node " + levels.nodes[static_cast<size_t>(index)];
        throw Error(where + ": " + node + " lies " + format_value(start_off)
                    + " V from its held level at the offset, so the cell is still moving when the edge starts");
    }

    // a node still moving at the window's end must have had its tail run
    double end_off   = record.value("end_off");
    double tail_off  = record.value("tail_off");
    double t_settled = record.value("t_settled");
    double e_tail    = record.value("e_tail");
    if (!(end_off >= 0) || !(tail_off >= 0))
        throw Error(where + ": a distance from the static levels is negative");
    if (end_off > band) {
        if (!(t_settled > window))
            throw Error(where + ": a node ends the window " + format_value(end_off)
                        + " V from its static level and no tail runs past the window");
        if (tail_off > band)
            throw Error(where + ": the tail run lies " + format_value(tail_off)
                        + " V from the window's end levels, so it is not the same edge");
    } else if (t_settled != window || e_tail != 0 || tail_off != 0) {
        throw Error(where + ": every node settled in the window, yet the record holds a tail");
    }
    check_level("v_final", levels.output_end, levels.output_swing);
    for (const char* key : {"p_start", "p_end"})
        if (!(record.value(key) >= 0))
            throw Error(where + ": " + key + " = " + format_value(record.value(key))
                        + " W, so the cell delivers power in a static state");

    double energy = record.value("e_internal");
    if (!std::isfinite(energy))
        throw Error(where + ": e_internal is not a number");
    return energy;
}

spice::SessionPlan energy_session(const flow::CellContext& context, const flow::Arc& arc,
                                  const std::map<std::string, PowerPoint>& points)
{
    const Method&      method = context.config.method;
    const flow::State& side   = arc.side();
    const auto&        units  = context.kit.units();

    spice::SessionPlan plan;
    plan.name          = context.cell.name + "__energy__" + arc.related_pin + "_" + arc.pin;
    plan.template_path = context.decks_folder + "/energy_check.sp";
    plan.fields        = flow::arc_fields(context, arc);
    plan.fields["settle_nodes"] = flow::settle_nodes(context, arc);

    for (const auto& corner : context.config.corners) {
        auto found = points.find(corner.name);
        if (found == points.end())
            throw Error("cell " + context.cell.name + " arc " + arc.name() + " has no energy point at "
                        + corner.name);
        const PowerPoint& point = found->second;

        spice::BlockPlan block;
        block.name   = corner.name;
        block.fields = flow::corner_fields(context, corner);
        for (const auto& [name, value] : flow::supply_values(corner))
            block.fields[name] = value;
        block.fields["gmin"]        = format_spice(method.leakage_gmin);
        block.fields["side_alters"] = flow::state_alters(context, corner, side);

        double rail        = flow::pin_voltage(corner, context.cell.pin(arc.pin).related_power_pin);
        double load_farads = point.load * units.capacitance;
        double last_load   = context.cell.index_2.back();
        double settle      = settle_factor * (method.settle_ns + method.settle_ns_at_last_load * point.load / last_load)
                        * 1e-9;
        for (const flow::ArcEdge& arc_edge : flow::arc_edges(arc)) {
            EdgeLevels levels = edge_levels(context, corner, arc, arc_edge);

            // a held latch output is written opposite its edge first
            double                          ramp_end = 0;
            std::string                     pwl;
            std::optional<flow::LatchWrite> write;
            if (arc_edge.written) {
                write = flow::latch_write(context, corner, *arc_edge.written, arc_edge.side.at(arc.data_pin));
                pwl   = flow::written_pwl(context, corner, *write, point.slew, arc_edge.input_rising, ramp_end);
            } else {
                pwl = flow::pwl_text(context, corner, arc.related_pin, point.slew, arc_edge.input_rising, ramp_end);
            }
            double window = ramp_end + settle;

            spice::PointPlan edge;
            edge.id     = arc_edge.output_rising ? "rise" : "fall";
            edge.fields = {{"id", edge.id},
                           {"load", format_spice(load_farads)},
                           {"pwl", pwl},
                           {"hold_pwl", write ? write->enable_prefix : pwl},
                           {"written", write ? "1" : "0"},
                           {"window", format_spice(window)},
                           {"step", format_spice(window / steps_per_window)},
                           {"window_tries", std::to_string(method.window_tries)},
                           {"output_end", format_spice(levels.output_end)},
                           {"settle_band", format_spice(settle_share * levels.output_swing)},
                           {"output_half", format_spice(0.5 * (levels.output_start + levels.output_end))},
                           {"output_edge", arc_edge.output_rising ? "rise" : "fall"},
                           {"output_rising", arc_edge.output_rising ? "1" : "0"},
                           {"rail", format_spice(rail)},
                           {"input_end", format_spice(levels.input_end)}};
            for (const auto& [name, value] : flow::tail_fields(method, tail_steps_per_window, tail_ratio))
                edge.fields[name] = value;
            edge.fields["hold_settled"] = format_spice(method.tail_end_ms * 1e-3 / 10);
            for (const auto& [name, value] : flow::write_fields(write ? &*write : nullptr))
                edge.fields[name] = value;
            edge.fields["write_stops"]  = flow::write_stops(write ? &*write : nullptr, window, method.window_tries);

            // an enable arc's data input is a PWL, held at its level where nothing is written
            if (arc.enable_arc() && !write) {
                const liberty::Pin& data  = context.cell.pin(arc.data_pin);
                double              level = flow::pin_voltage(corner, arc_edge.side.at(arc.data_pin)
                                                                          ? data.related_power_pin
                                                                          : data.related_ground_pin);
                std::string held = "alter @v" + flow::node(arc.data_pin) + "[pwl] = [ 0 " + format_spice(level)
                                   + " 1 " + format_spice(level) + " ]";
                edge.fields["write_alters"]  = held;
                edge.fields["static_alters"] = held;
            }
            block.points.push_back(edge);
        }
        plan.blocks.push_back(block);
    }
    return plan;
}

// ----------------------------------------------------------------------------
// Check
// ----------------------------------------------------------------------------

std::vector<CheckRow> energy_check(const CheckOptions& options, const std::string& cell)
{
    Config                 config      = read_config(options.config_path);
    liberty::KitHeader     kit         = liberty::KitHeader::read(config.kit_header);
    flow::CellContext      context     = flow::make_context(config, kit, cell, options.decks_folder);
    std::vector<flow::Arc> arcs        = flow::cell_arcs(context.cell);
    double                 energy_unit = kit.units().capacitance * kit.units().voltage * kit.units().voltage;

    // libraries and points
    std::map<std::string, Group>                              cells;
    std::map<std::string, std::map<std::string, PowerPoint>> points;    // by arc, then corner
    std::map<std::string, std::string>                        paths;
    for (const auto& corner : config.corners) {
        std::string name = liberty::library_name(config.library_name, corner);
        fs::path    path = fs::path(options.library_folder) / corner.name / (name + ".lib");
        paths[corner.name] = path.string();
        if (!fs::exists(path))
            throw Error("no library " + path.string() + " for corner " + corner.name);
        Group library = liberty::parse_file(path.string());
        try {
            const Group& group = liberty::library_cell(library, cell);
            for (auto& arc : arcs) {
                const Group& power = internal_power(group, arc.related_pin, arc.pin);
                const liberty::Attribute* when = power.find_attribute("when");
                flow::Arc stated = flow::with_when(arc, when == nullptr ? "" : when->text(), context.cell);
                if (corner.name != config.corners.front().name && stated.chosen != arc.chosen)
                    throw Error("cell " + cell + " arc " + arc.name() + " has a when unlike that of corner "
                                + config.corners.front().name);
                arc = stated;
                check_power_templates(library, power);
                points[arc.name()][corner.name] =
                    middle_point(power_tables(group, arc.related_pin, arc.pin), "cell " + cell + " arc " + arc.name());
            }
            cells.emplace(corner.name, group);
        } catch (const std::exception& error) {
            throw Error(path.string() + ": " + error.what());
        }
    }

    // one session an arc, which switches its own input
    std::vector<CheckRow> rows;
    for (const auto& arc : arcs) {
        std::vector<flow::ArcEdge> edges = flow::arc_edges(arc);
        spice::SessionPlan         plan  = energy_session(context, arc, points.at(arc.name()));
        std::string        log_name;
        spice::Log         log = spice::run_uncached(plan, fs::path(options.run_folder) / cell, log_name);

        for (const auto& corner : config.corners) {
            spice::BlockResult block = spice::check_block(corner.name, {"rise", "fall"}, log.records);
            if (!block.ok())
                throw Error(block.failure + ", " + log_name);

            EdgeEnergies simulated;
            try {
                simulated.rise = edge_energy(block.points.at("rise"),
                                             edge_levels(context, corner, arc, output_edge(edges, true, arc)))
                                 / energy_unit;
                simulated.fall = edge_energy(block.points.at("fall"),
                                             edge_levels(context, corner, arc, output_edge(edges, false, arc)))
                                 / energy_unit;
            } catch (const std::exception& error) {
                throw Error(std::string(error.what()) + ", " + log_name);
            }
            try {
                for (auto& row : energy_rows(cells.at(corner.name), corner.name, arc.related_pin, arc.pin, simulated))
                    rows.push_back(row);
            } catch (const std::exception& error) {
                throw Error(paths.at(corner.name) + ": " + error.what());
            }
        }
    }
    return rows;
}

}  // namespace flowell::check
