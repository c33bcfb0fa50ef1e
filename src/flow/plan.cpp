// ----------------------------------------------------------------------------
// plan.cpp    Sessions of one cell: timing, input pins and leakage
// ----------------------------------------------------------------------------
#include "flow/plan.hpp"

#include <algorithm>
#include <cmath>
#include <optional>

#include "common/error.hpp"
#include "common/text.hpp"
#include "measure/current.hpp"
#include "spice/models.hpp"
#include "spice/netlist.hpp"
#include "spice/template.hpp"

namespace flowell::flow {

using spice::Fields;

namespace {

std::string volts(double value)
{
    return format_spice(value);
}

}  // namespace

std::string node(const std::string& port)
{
    return to_lower(port);
}

// ----------------------------------------------------------------------------
// Supplies
// ----------------------------------------------------------------------------

Fields supply_values(const Corner& corner)
{
    return {{"vpwr", volts(corner.vpwr)}, {"kapwr", volts(corner.kapwr())}, {"vgnd", volts(corner.vgnd())},
            {"vpb", volts(corner.vpb())}, {"vnb", volts(corner.vnb())}};
}

Fields common_fields(const CellContext& context)
{
    spice::Template supplies = spice::Template::load(context.decks_folder + "/supplies.sp");
    std::string     ports;
    for (const auto& port : context.ports)
        ports += (ports.empty() ? "" : " ") + node(port);

    const Config& config = context.config;
    return {{"cell", context.cell.name},
            {"models", spice::section_file(config.kit_models, config.corners.front().process)},
            {"process", config.corners.front().process},
            {"netlist", config.kit_netlist},
            {"ports", ports},
            {"supplies", supplies.render("sources", supply_values(config.corners.front()))}};
}

Fields corner_fields(const CellContext& context, const Corner& corner)
{
    spice::Template supplies = spice::Template::load(context.decks_folder + "/supplies.sp");
    if (corner.process != context.config.corners.front().process)
        throw Error(context.config.path, corner.line, "corner " + corner.name
                    + " has a process unlike the first corner; a session loads one model section");
    return {{"block", corner.name},
            {"temp", volts(corner.temperature)},
            {"supply_alters", supplies.render("alters", supply_values(corner))}};
}

// ----------------------------------------------------------------------------
// Inputs
// ----------------------------------------------------------------------------

std::string pwl_text(const CellContext& context, const Corner& corner, const std::string& pin, double slew,
                     bool rising, double& ramp_end)
{
    const auto& units = context.kit.units();
    double      swing = pin_voltage(corner, context.cell.pin(pin).related_power_pin);
    double      start = context.config.method.start_ns * 1e-9;
    double      low   = pin_voltage(corner, context.cell.pin(pin).related_ground_pin);

    std::string text = "0 " + volts(rising ? low : swing);
    for (const auto& [time, fraction] : context.kit.driver_waveform().edge(slew)) {
        double level = rising ? low + fraction * (swing - low) : swing - fraction * (swing - low);
        text += " " + format_spice(start + time * units.time) + " " + volts(level);
        ramp_end = start + time * units.time;
    }
    return text;
}

// ----------------------------------------------------------------------------
// Latch write
// ----------------------------------------------------------------------------

namespace {

// The driver waveform of one edge from a start time, as PWL points; end is
// set to its last time
std::string edge_points(const CellContext& context, double low, double high, double slew, bool rising, double start,
                        double& end)
{
    std::string text;
    for (const auto& [time, fraction] : context.kit.driver_waveform().edge(slew)) {
        double level = rising ? low + fraction * (high - low) : high - fraction * (high - low);
        end = start + time * context.kit.units().time;
        text += " " + format_time(end) + " " + volts(level);
    }
    return text;
}

// The time from an edge's start to its crossing of half the swing
double half_time(const CellContext& context, double slew)
{
    double previous_time = 0, previous_fraction = 0;
    for (const auto& [time, fraction] : context.kit.driver_waveform().edge(slew)) {
        if (fraction >= 0.5 && fraction > previous_fraction) {
            double share = (0.5 - previous_fraction) / (fraction - previous_fraction);
            return (previous_time + share * (time - previous_time)) * context.kit.units().time;
        }
        previous_time     = time;
        previous_fraction = fraction;
    }
    throw Error("the driver waveform of slew " + format_value(slew) + " never reaches half its swing");
}

}  // namespace

// A latch's timing point runs a tail on every edge. In .ci/run at 5ae1ef7 a
// SLEEP_B to Q point, written first, which runs its rest, window and tail in
// one transient, cost 0.83 s, and a D to Q point, its tail started from the
// window's end, 0.23 s, against 0.10 s for lpflow_isobufsrc_2 A to X. The
// pool, which starts the largest session first, counts each as this many
// points.
constexpr size_t written_point_weight = 8;
constexpr size_t latch_point_weight   = 2;

// The rest before a latch's offset is taken in at least this many steps
constexpr double write_steps = 100;

// ngspice takes 1e-11 of a run's largest step as its smallest step, and ends
// the run at a time point within 100 units in the last place of its stop
// time. A time point nearer the stop than the smallest step but outside those
// units leaves the run a zero step ("Timestep too small ... timestep = 0"),
// which a 1 ms largest step allows at a 0.1 s stop: there a unit in the last
// place is 1.4e-17 s and the smallest step 1e-14 s. The largest step of a run
// that stops at or after stop is held to half the bound that closes that gap.
double largest_step_to(double rest, double stop)
{
    double unit = std::nextafter(stop, 2 * stop) - stop;
    return std::min(rest / write_steps, 0.5 * 100 * unit / 1e-11);
}

LatchWrite latch_write(const CellContext& context, const Corner& corner, bool level, bool data_high)
{
    const liberty::Latch* latch = context.cell.latch();
    if (latch == nullptr)
        throw Error("cell " + context.cell.name + " has no latch to write");
    std::vector<Arc> arcs = latch_arcs(context.cell);
    const Arc*       data = nullptr;
    const Arc*       enable = nullptr;
    for (const auto& arc : arcs)
        (arc.enable_arc() ? enable : data) = &arc;
    if (data == nullptr || enable == nullptr)
        throw Error("cell " + context.cell.name + " has no data and enable arcs to write its latch by");

    const Method&       method = context.config.method;
    const liberty::Pin& enable_pin = context.cell.pin(enable->related_pin);
    const liberty::Pin& data_pin   = context.cell.pin(data->related_pin);
    double enable_low  = pin_voltage(corner, enable_pin.related_ground_pin);
    double enable_high = pin_voltage(corner, enable_pin.related_power_pin);
    double data_low    = pin_voltage(corner, data_pin.related_ground_pin);
    double data_high_v = pin_voltage(corner, data_pin.related_power_pin);
    bool   opens_rising = enable->timing_type == "rising_edge";
    bool   positive     = data->timing_sense == "positive_unate";
    bool   data_written = level == positive;
    double slew = context.cell.index_1.front();
    double half = half_time(context, slew);

    // the enable's pulse, 50% to 50%, then the data input's move
    LatchWrite write;
    write.enable_pin = enable->related_pin;
    write.data_pin   = data->related_pin;
    double start = method.start_ns * 1e-9, end = 0;
    double idle  = opens_rising ? enable_low : enable_high;
    write.enable_prefix = "0 " + volts(idle);
    write.enable_prefix += edge_points(context, enable_low, enable_high, slew, opens_rising, start, end);
    double closing = start + method.write_pulse_ns * 1e-9;
    write.enable_prefix += edge_points(context, enable_low, enable_high, slew, !opens_rising, closing, end);

    double move = closing + method.write_hold_ns * 1e-9;
    double written_v = data_written ? data_high_v : data_low;
    write.data_pwl   = "0 " + volts(written_v);
    if (data_written != data_high)
        write.data_pwl += edge_points(context, data_low, data_high_v, slew, data_high, move, end);
    double final_v   = data_high ? data_high_v : data_low;
    write.data_after = "0 " + volts(final_v) + " 1 " + volts(final_v);
    write.rest         = method.write_rest_ms * 1e-3;
    write.offset       = move + half + write.rest;
    write.largest_step = largest_step_to(write.rest, write.offset);
    write.tail_largest_step = largest_step_to(write.rest, write.offset + method.tail_end_ms * 1e-3);
    return write;
}

std::string written_pwl(const CellContext& context, const Corner& corner, const LatchWrite& write, double slew,
                        bool rising, double& ramp_end)
{
    const liberty::Pin& pin = context.cell.pin(write.enable_pin);
    double low   = pin_voltage(corner, pin.related_ground_pin);
    double high  = pin_voltage(corner, pin.related_power_pin);
    double start = write.offset + context.config.method.start_ns * 1e-9, end = 0;
    std::string text = write.enable_prefix + edge_points(context, low, high, slew, rising, start, end);
    ramp_end = end - write.offset;
    return text;
}

std::string write_stops(const LatchWrite* write, double window, int tries)
{
    std::string stops;
    for (int k = 0; k < tries; ++k)
        stops += (stops.empty() ? "\"" : " \"") + format_time(write ? write->offset + window * std::pow(2.0, k) : 0.0)
                 + "\"";
    return stops;
}

Fields write_fields(const LatchWrite* write)
{
    if (write == nullptr)
        return {{"offset", "0"}, {"write_alters", "* no latch write"}, {"static_alters", "* no latch write"},
                {"write_step", "0"}, {"tail_write_step", "0"}, {"rest_from", "0"}};
    std::string data = "alter @v" + node(write->data_pin) + "[pwl] = [ ";
    return {{"offset", format_time(write->offset)},
            {"write_alters", data + write->data_pwl + " ]"},
            {"static_alters", data + write->data_after + " ]"},
            {"write_step", format_spice(write->largest_step)},
            {"tail_write_step", format_spice(write->tail_largest_step)},
            {"rest_from", format_time(write->offset - 0.9 * write->rest)}};
}

std::string input_sources(const CellContext& context, const std::string& switching,
                          const std::vector<std::string>& driven)
{
    std::string text;
    for (const liberty::Pin* input : context.cell.inputs()) {
        std::string n = node(input->name);
        if (input->name == switching || std::find(driven.begin(), driven.end(), input->name) != driven.end())
            text += "v" + n + " " + n + " 0 pwl(0 0 1e-9 0 2e-9 0 3e-9 0)\n";
        else
            text += "v" + n + " " + n + " 0 dc 0\n";
    }
    return text;
}

std::string state_alters(const CellContext& context, const Corner& corner, const State& state)
{
    std::string text;
    for (const auto& [pin, high] : state) {
        const liberty::Pin& input = context.cell.pin(pin);
        double level = high ? pin_voltage(corner, input.related_power_pin)
                            : pin_voltage(corner, input.related_ground_pin);
        text += "alter v" + node(pin) + " dc=" + volts(level) + "\n";
    }
    return text;
}

// ----------------------------------------------------------------------------
// Edge points
// ----------------------------------------------------------------------------

namespace {

Fields edge_fields(const CellContext& context, const Corner& corner, const Arc& arc, const ArcEdge& edge,
                   double slew, double load)
{
    const auto& t      = context.kit.thresholds();
    const auto& method = context.config.method;
    bool        input_rising  = edge.input_rising;
    bool        output_rising = edge.output_rising;
    double      in_swing  = pin_voltage(corner, context.cell.pin(arc.related_pin).related_power_pin);
    double      out_swing = pin_voltage(corner, context.cell.pin(arc.pin).related_power_pin);

    // a held latch output is written opposite its edge first
    double ramp_end = 0;
    std::string pwl;
    std::optional<LatchWrite> write;
    if (edge.written) {
        write = latch_write(context, corner, *edge.written, edge.side.at(arc.data_pin));
        pwl   = written_pwl(context, corner, *write, slew, input_rising, ramp_end);
    } else {
        pwl = pwl_text(context, corner, arc.related_pin, slew, input_rising, ramp_end);
    }

    double load_farads = load * context.kit.units().capacitance;
    double last_load = context.cell.index_2.back();
    double window = ramp_end + (method.settle_ns + method.settle_ns_at_last_load * load / last_load) * 1e-9;
    double step   = std::min(window / method.steps_per_window, method.max_step_ps * 1e-12);

    std::string current_levels;
    for (double share : measure::current_shares())
        current_levels += (current_levels.empty() ? "" : " ") + volts((output_rising ? share : 1 - share) * out_swing);

    std::string input_corners;
    for (const auto& [time, fraction] : context.kit.driver_waveform().edge(slew))
        input_corners += (input_corners.empty() ? "" : " ")
                         + format_spice(method.start_ns * 1e-9 + time * context.kit.units().time);
    // compose reads "-0.01 -0.002" as one difference, so each value is bracketed
    std::string steps;
    for (double step : measure::corner_steps())
        steps += (steps.empty() ? "(" : " (") + format_spice(step) + ")";

    double slew_low  = (output_rising ? t.slew_lower_rise : t.slew_lower_fall) / 100.0 * out_swing;
    double slew_high = (output_rising ? t.slew_upper_rise : t.slew_upper_fall) / 100.0 * out_swing;
    double in_low    = pin_voltage(corner, context.cell.pin(arc.related_pin).related_ground_pin);
    Fields fields    = {{"load", format_spice(load_farads)},
                       {"pwl", pwl},
                       {"window", format_spice(window)},
                       {"step", format_spice(step)},
                       {"window_tries", std::to_string(method.window_tries)},
                       {"reach_compare", output_rising ? "gt" : "lt"},
                       {"reach_level", volts(output_rising ? (1 - method.final_rail_pct / 100.0) * out_swing
                                                           : method.final_rail_pct / 100.0 * out_swing)},
                       {"input_level", volts((input_rising ? t.input_rise : t.input_fall) / 100.0 * in_swing)},
                       {"input_edge", input_rising ? "rise" : "fall"},
                       {"output_level", volts((output_rising ? t.output_rise : t.output_fall) / 100.0 * out_swing)},
                       {"output_edge", output_rising ? "rise" : "fall"},
                       {"slew_low_level", volts(slew_low)},
                       {"slew_high_level", volts(slew_high)},
                       {"current_levels", current_levels},
                       {"current_times", std::to_string(measure::current_even_samples)},
                       {"ramp_start", format_spice(method.start_ns * 1e-9)},
                       {"ramp_end", format_spice(ramp_end)},
                       {"ramp_start_at", format_time((write ? write->offset : 0.0) + method.start_ns * 1e-9)},
                       {"ramp_end_at", format_time((write ? write->offset : 0.0) + ramp_end)},
                       {"input_corners", input_corners},
                       {"corner_steps", steps},
                       {"input_end", volts(input_rising ? in_swing : in_low)},
                       {"settle_band", volts(method.final_rail_pct / 100.0 * out_swing)}};
    for (const auto& [name, value] : tail_fields(method, method.steps_per_window, method.tail_ratio))
        fields[name] = value;
    for (const auto& [name, value] : write_fields(write ? &*write : nullptr))
        fields[name] = value;

    fields["write_stops"] = write_stops(write ? &*write : nullptr, window, method.window_tries);

    // a written point runs its window and tail in one transient, so that the
    // tail does not cross the rest again
    fields["one_run"] = write ? "1" : "0";

    // an enable arc's data input is a PWL, held at its level where nothing is written
    if (arc.enable_arc() && !write) {
        const liberty::Pin& data = context.cell.pin(arc.data_pin);
        double level = pin_voltage(corner, edge.side.at(arc.data_pin) ? data.related_power_pin : data.related_ground_pin);
        std::string held = "alter @v" + node(arc.data_pin) + "[pwl] = [ 0 " + volts(level) + " 1 " + volts(level) + " ]";
        fields["write_alters"]  = held;
        fields["static_alters"] = held;
    }
    return fields;
}

}  // namespace

Fields arc_fields(const CellContext& context, const Arc& arc)
{
    Fields fields = common_fields(context);
    fields["related_pin"]  = arc.related_pin;
    fields["related_node"] = node(arc.related_pin);
    fields["pin"]          = arc.pin;
    fields["pin_node"]     = node(arc.pin);
    fields["inputs"]       = input_sources(context, arc.related_pin,
                                           arc.enable_arc() ? std::vector<std::string>{arc.data_pin}
                                                            : std::vector<std::string>{});
    fields["first_load"]   = format_spice(context.cell.index_2.front() * context.kit.units().capacitance);
    return fields;
}

std::string settle_nodes(const CellContext& context, const Arc& arc)
{
    std::string text;
    for (const auto& inner : context.inner_nodes)
        text += "xdut." + to_lower(inner) + " ";
    return text + node(arc.pin);
}

Fields node_fields(const CellContext& context, const std::string& at)
{
    std::vector<std::pair<std::string, std::string>> nodes;    // (netlist name, ngspice node)
    for (const auto& port : context.ports)
        nodes.emplace_back(port, node(port));
    for (const auto& inner : context.inner_nodes)
        nodes.emplace_back(inner, "xdut." + to_lower(inner));

    std::string lines, values;
    for (size_t k = 0; k < nodes.size(); ++k) {
        std::string name = "node_" + std::to_string(k);
        lines  += "let " + name + " = v(" + nodes[k].second + ")" + at + "\n";
        values += " node_" + to_lower(nodes[k].first) + "=$&" + name;
    }
    return {{"node_lines", trim(lines)}, {"node_values", values}};
}

Fields tail_fields(const Method& method, double steps_per_window, double ratio)
{
    double end = method.tail_end_ms * 1e-3;
    return {{"tail_steps", format_spice(steps_per_window)},
            {"tail_ratio", format_spice(ratio)},
            {"tail_end", format_spice(end)},
            {"tail_step", format_spice(end / 1000)}};
}

Fields end_tail_fields(const std::string& decks_folder, const std::vector<std::string>& nodes, const Method& method)
{
    spice::Template tail   = spice::Template::load(decks_folder + "/tail.sp");
    std::string     clamps = tail.render("source", {});
    std::string     holds;
    for (size_t k = 0; k < nodes.size(); ++k) {
        Fields node_fields = {{"index", std::to_string(k)}, {"node", nodes[k]}};
        clamps += tail.render("clamp", node_fields);
        holds += tail.render("hold", node_fields);
    }
    return {{"tail_clamps", clamps},
            {"tail_holds", holds},
            {"end_tail_ratio", format_spice(method.end_tail_ratio)},
            {"end_tail_step", format_spice(method.tail_end_ms * 1e-3 / 10)}};
}

Fields end_tail_fields(const CellContext& context, const Arc& arc)
{
    return end_tail_fields(context.decks_folder, split_whitespace(settle_nodes(context, arc)), context.config.method);
}

// ----------------------------------------------------------------------------
// Public
// ----------------------------------------------------------------------------

CellContext make_context(const Config& config, const liberty::KitHeader& kit, const std::string& cell,
                         const std::string& decks_folder)
{
    const liberty::CellInterface& interface = kit.cell(cell);
    if (interface.index_1.empty() || interface.index_2.empty())
        throw Error("cell " + cell + " has no delay table in the kit to take its index from");
    if (interface.outputs().size() != 1)
        throw Error("cell " + cell + " has " + std::to_string(interface.outputs().size())
                    + " outputs; one is supported");
    for (const auto& corner : config.corners) {
        std::string base = kit.corner_name(corner.process, corner.temperature, corner.vpwr);
        if (!starts_with(corner.name, base))
            throw Error(config.path, corner.line, "corner " + corner.name + " does not start with " + base
                        + ", the kit's name for its process, temperature and supply");
    }
    spice::check_cell_devices(config.kit_netlist, cell,
                              spice::section_file(config.kit_models, config.corners.front().process));
    return CellContext{config, kit, interface, spice::subckt_ports(config.kit_netlist, cell), decks_folder,
                       spice::subckt_inner_node_file(config.kit_netlist, cell)};
}

double pin_voltage(const Corner& corner, const std::string& pg_pin)
{
    if (pg_pin == "VPWR")
        return corner.vpwr;
    if (pg_pin == "KAPWR")
        return corner.kapwr();
    if (pg_pin == "VGND")
        return corner.vgnd();
    throw Error("no voltage is known for supply pin " + pg_pin);
}

bool output_rises(const Arc& arc, bool input_rising)
{
    if (arc.enable_arc())
        throw Error("arc " + arc.name() + " is an enable arc; its output edge follows its data input");
    if (arc.timing_sense == "positive_unate")
        return input_rising;
    if (arc.timing_sense == "negative_unate")
        return !input_rising;
    throw Error("arc " + arc.name() + " is " + arc.timing_sense + "; its output edge follows its side state");
}

std::string timing_point_id(size_t index, bool output_rising)
{
    return "p" + std::to_string(index) + (output_rising ? "_rise" : "_fall");
}

std::vector<ArcEdge> input_edges(const Arc& arc)
{
    std::vector<ArcEdge> edges = arc_edges(arc);
    if (!arc.enable_arc())
        return edges;

    // the enable's closing edge, from the open latch, holds the data level
    ArcEdge closing;
    closing.input_rising  = !edges.front().input_rising;
    closing.side          = edges.front().side;
    closing.output_rising = edges.front().output_rising;
    return {edges.front(), closing};
}

// Every edge of every point at every corner, the side state set in each block;
// a point's id is id_of(k, edge)
template <typename IdOf>
spice::SessionPlan edge_session(const CellContext& context, const Arc& arc, const std::string& name,
                                const std::string& deck, const std::vector<TablePoint>& points,
                                const std::vector<ArcEdge>& edges, IdOf id_of)
{
    spice::SessionPlan plan;
    plan.name          = name;
    plan.template_path = context.decks_folder + "/" + deck;
    plan.fields        = arc_fields(context, arc);
    const State& side  = arc.side();

    for (const auto& corner : context.config.corners) {
        spice::BlockPlan block;
        block.name   = corner.name;
        block.fields = corner_fields(context, corner);
        block.fields["side_alters"] = state_alters(context, corner, side);
        block.fields["gmin"]        = format_spice(context.config.method.leakage_gmin);
        for (const auto& [name, value] : supply_values(corner))
            block.fields[name] = value;
        for (size_t k = 0; k < points.size(); ++k)
            for (const ArcEdge& edge : edges) {
                spice::PointPlan point;
                point.id     = id_of(k, edge);
                point.fields = edge_fields(context, corner, arc, edge, points[k].first, points[k].second);
                point.fields["id"] = point.id;
                block.points.push_back(point);
            }
        plan.blocks.push_back(block);
    }
    return plan;
}

spice::SessionPlan timing_session(const CellContext& context, const Arc& arc, const std::vector<TablePoint>& points,
                                  Edges edges)
{
    std::vector<ArcEdge> all = arc_edges(arc), chosen;
    for (size_t e = 0; e < all.size(); ++e)
        if (edges == Edges::both || (edges == Edges::rising) == (e == 0))
            chosen.push_back(all[e]);

    std::string name = context.cell.name + "__timing__" + arc.related_pin + "_" + arc.pin;
    if (arc.chosen > 0)
        name += "__side" + std::to_string(arc.chosen);
    if (edges != Edges::both) {
        const ArcEdge& edge = chosen.front();
        name += arc.enable_arc() ? (edge.output_rising ? "__out_rise" : "__out_fall")
                                 : (edge.input_rising ? "__in_rise" : "__in_fall");
    }
    auto plan = edge_session(context, arc, name, "timing.sp", points, chosen,
                             [&](size_t k, const ArcEdge& edge) { return timing_point_id(k, edge.output_rising); });
    plan.fields["settle_nodes"] = settle_nodes(context, arc);
    for (const auto& [name, value] : end_tail_fields(context, arc))
        plan.fields[name] = value;
    if (context.cell.latch() != nullptr)
        plan.point_weight = arc.enable_arc() ? written_point_weight : latch_point_weight;
    return plan;
}

std::string input_point_id(size_t index, bool input_rising)
{
    return "s" + std::to_string(index) + (input_rising ? "_rise" : "_fall");
}

spice::SessionPlan input_session(const CellContext& context, const Arc& arc, const std::vector<double>& slews,
                                 double load)
{
    std::vector<TablePoint> points;
    for (double slew : slews)
        points.emplace_back(slew, load);
    auto plan = edge_session(context, arc, context.cell.name + "__input__" + arc.related_pin, "input.sp", points,
                             input_edges(arc),
                             [](size_t k, const ArcEdge& edge) { return input_point_id(k, edge.input_rising); });
    plan.fields["settle_nodes"] = settle_nodes(context, arc);
    return plan;
}

spice::SessionPlan leakage_session(const CellContext& context)
{
    if (context.cell.latch() != nullptr)
        return latch_leakage_session(context);

    spice::SessionPlan plan;
    plan.name          = context.cell.name + "__leakage";
    plan.template_path = context.decks_folder + "/leakage.sp";
    plan.fields        = common_fields(context);
    plan.fields["inputs"]   = input_sources(context, "");
    plan.fields["pin_node"] = node(context.cell.outputs().front()->name);
    for (const auto& [name, value] : node_fields(context, ""))
        plan.fields[name] = value;

    auto states = leakage_states(context.cell);
    for (const auto& corner : context.config.corners) {
        spice::BlockPlan block;
        block.name   = corner.name;
        block.fields = corner_fields(context, corner);
        block.fields["gmin"] = format_spice(context.config.method.leakage_gmin);
        for (size_t k = 0; k < states.size(); ++k) {
            spice::PointPlan point;
            point.id     = "state" + std::to_string(k);
            point.fields = {{"id", point.id}, {"state_alters", state_alters(context, corner, states[k].inputs)}};
            block.points.push_back(point);
        }
        plan.blocks.push_back(block);
    }
    return plan;
}

}  // namespace flowell::flow
