// ----------------------------------------------------------------------------
// plan.cpp    Sessions of one cell: timing, input pins and leakage
// ----------------------------------------------------------------------------
#include "flow/plan.hpp"

#include "common/error.hpp"
#include "common/text.hpp"
#include "measure/current.hpp"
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
            {"models", config.kit_models},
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

std::string input_sources(const CellContext& context, const std::string& switching)
{
    std::string text;
    for (const liberty::Pin* input : context.cell.inputs()) {
        std::string n = node(input->name);
        if (input->name == switching)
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

Fields edge_fields(const CellContext& context, const Corner& corner, const Arc& arc, double slew, double load,
                   bool input_rising)
{
    const auto& t      = context.kit.thresholds();
    const auto& method = context.config.method;
    bool        output_rising = output_rises(arc, input_rising);
    double      in_swing  = pin_voltage(corner, context.cell.pin(arc.related_pin).related_power_pin);
    double      out_swing = pin_voltage(corner, context.cell.pin(arc.pin).related_power_pin);

    double ramp_end = 0;
    std::string pwl = pwl_text(context, corner, arc.related_pin, slew, input_rising, ramp_end);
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
                       {"input_corners", input_corners},
                       {"corner_steps", steps},
                       {"input_end", volts(input_rising ? in_swing : in_low)},
                       {"settle_band", volts(method.final_rail_pct / 100.0 * out_swing)}};
    for (const auto& [name, value] : tail_fields(method, method.tail_steps_per_window, method.tail_ratio))
        fields[name] = value;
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
    fields["inputs"]       = input_sources(context, arc.related_pin);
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

Fields tail_fields(const Method& method, double steps_per_window, double ratio)
{
    double end = method.tail_end_ms * 1e-3;
    return {{"tail_steps", format_spice(steps_per_window)},
            {"tail_ratio", format_spice(ratio)},
            {"tail_end", format_spice(end)},
            {"tail_step", format_spice(end / 1000)}};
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

// Both edges of every point at every corner, the side state set in each block;
// a point's id is id_of(k, input_rising)
template <typename IdOf>
spice::SessionPlan edge_session(const CellContext& context, const Arc& arc, const std::string& name,
                                const std::string& deck, const std::vector<TablePoint>& points, IdOf id_of,
                                Edges edges = Edges::both)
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
            for (bool input_rising : {true, false}) {
                if ((edges == Edges::rising && !input_rising) || (edges == Edges::falling && input_rising))
                    continue;
                spice::PointPlan point;
                point.id     = id_of(k, input_rising);
                point.fields = edge_fields(context, corner, arc, points[k].first, points[k].second, input_rising);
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
    std::string name = context.cell.name + "__timing__" + arc.related_pin + "_" + arc.pin;
    if (arc.chosen > 0)
        name += "__side" + std::to_string(arc.chosen);
    if (edges != Edges::both)
        name += edges == Edges::rising ? "__in_rise" : "__in_fall";
    auto plan = edge_session(context, arc, name, "timing.sp", points,
                             [&](size_t k, bool input_rising) { return timing_point_id(k, output_rises(arc, input_rising)); },
                             edges);
    plan.fields["settle_nodes"] = settle_nodes(context, arc);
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
    return edge_session(context, arc, context.cell.name + "__input__" + arc.related_pin, "input.sp", points,
                        input_point_id);
}

spice::SessionPlan leakage_session(const CellContext& context)
{
    spice::SessionPlan plan;
    plan.name          = context.cell.name + "__leakage";
    plan.template_path = context.decks_folder + "/leakage.sp";
    plan.fields        = common_fields(context);
    plan.fields["inputs"]   = input_sources(context, "");
    plan.fields["pin_node"] = node(context.cell.outputs().front()->name);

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
