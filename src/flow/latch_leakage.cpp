// ----------------------------------------------------------------------------
// latch_leakage.cpp    Latch leakage states settled by a transient
// ----------------------------------------------------------------------------
#include "flow/plan.hpp"

#include "common/error.hpp"
#include "common/text.hpp"

namespace flowell::flow {

using spice::Fields;

namespace {

// meas lines of each node's movement over the last decade of a run that
// settles from start for method.tail_end_ms, and the record values that give it
Fields settle_fields(const CellContext& context, const std::string& output_node, const Method& method, double start)
{
    std::string span = " from=" + format_time(start + method.tail_end_ms * 1e-3 / 10)
                       + " to=" + format_time(start + method.tail_end_ms * 1e-3);
    std::vector<std::pair<std::string, std::string>> nodes;    // (key, ngspice node)
    for (const auto& inner : context.inner_nodes)
        nodes.emplace_back(to_lower(inner), "xdut." + to_lower(inner));
    nodes.emplace_back(output_node, output_node);

    std::string lines, values;
    for (size_t k = 0; k < nodes.size(); ++k) {
        std::string index = std::to_string(k);
        lines  += "meas tran top_" + index + " max v(" + nodes[k].second + ")" + span + " > /dev/null\n";
        lines  += "meas tran bottom_" + index + " min v(" + nodes[k].second + ")" + span + " > /dev/null\n";
        lines  += "let moved_" + index + " = top_" + index + " - bottom_" + index + "\n";
        values += " moved_" + nodes[k].first + "=$&moved_" + index;
    }
    return {{"settle_lines", trim(lines)}, {"settle_values", values}, {"nodes", std::to_string(nodes.size())}};
}

// Levels of the inputs in a state, and their record values at the run's end
Fields input_fields(const CellContext& context, const Corner& corner, const State& inputs)
{
    std::string lines, values;
    for (const auto& [pin, high] : inputs) {
        const liberty::Pin& input = context.cell.pin(pin);
        double      level = pin_voltage(corner, high ? input.related_power_pin : input.related_ground_pin);
        std::string name  = node(pin);
        lines  += "let in_" + name + " = v(" + name + ")[end_index]\n";
        values += " set_" + name + "=" + format_spice(level) + " in_" + name + "=$&in_" + name;
    }
    return {{"input_lines", trim(lines)}, {"input_values", values}};
}

// An operating point of a state that its inputs determine, every input held
// at its level: a PWL source gives op its value at t = 0, which is the write's
Fields op_fields(const CellContext& context, const Corner& corner, const State& inputs,
                 const std::string& output_node)
{
    std::string lines, values;
    for (const auto& [pin, high] : inputs) {
        const liberty::Pin& input = context.cell.pin(pin);
        std::string level = format_spice(pin_voltage(corner, high ? input.related_power_pin
                                                                  : input.related_ground_pin));
        lines += "alter @v" + node(pin) + "[pwl] = [ 0 " + level + " 1 " + level + " ]\n";
    }
    lines += "op\n";

    // each value kept as text, because the run that follows leaves another plot current
    std::vector<std::pair<std::string, std::string>> kept;
    for (const char* supply : {"vpwr", "kapwr", "vgnd", "vpb", "vnb"}) {
        kept.emplace_back(std::string("op_i_") + supply, std::string("i(v") + supply + ")");
        kept.emplace_back(std::string("op_v_") + supply, std::string("v(") + supply + ")");
    }
    kept.emplace_back("op_v_out", "v(" + output_node + ")");
    for (const auto& [pin, high] : inputs)
        kept.emplace_back("op_in_" + node(pin), "v(" + node(pin) + ")");
    for (const auto& [key, quantity] : kept) {
        lines  += "let " + key + " = " + quantity + "\n";
        lines  += "set " + key + " = \"$&" + key + "\"\n";
        values += " " + key + "=$" + key;
    }
    return {{"op_lines", trim(lines)}, {"op_values", values}};
}

}  // namespace

spice::SessionPlan latch_leakage_session(const CellContext& context)
{
    const Method&    method = context.config.method;
    std::vector<Arc> arcs   = latch_arcs(context.cell);
    const Arc*       enable = nullptr;
    for (const auto& arc : arcs)
        if (arc.enable_arc())
            enable = &arc;
    if (enable == nullptr)
        throw Error("cell " + context.cell.name + " has no enable arc to write its latch by");
    bool opens_rising = enable->timing_type == "rising_edge";
    const liberty::Pin& output      = *context.cell.outputs().front();
    std::string         output_node = node(output.name);

    spice::SessionPlan plan;
    plan.name          = context.cell.name + "__leakage";
    plan.template_path = context.decks_folder + "/leakage_latch.sp";
    plan.fields        = common_fields(context);
    plan.fields["inputs"]      = input_sources(context, enable->related_pin, {enable->data_pin});
    plan.fields["pin_node"]    = output_node;
    plan.fields["enable_node"] = node(enable->related_pin);
    plan.fields["settle_pct"]  = format_spice(method.final_rail_pct);
    plan.fields["held_pct"]    = format_spice(method.held_pct);
    for (const auto& [name, value] : tail_fields(method, method.steps_per_window, method.tail_ratio))
        plan.fields[name] = value;
    for (const auto& [name, value] : node_fields(context, "[end_index]"))
        plan.fields[name] = value;

    auto states = leakage_states(context.cell);
    for (const auto& corner : context.config.corners) {
        spice::BlockPlan block;
        block.name   = corner.name;
        block.fields = corner_fields(context, corner);
        block.fields["gmin"] = format_spice(method.leakage_gmin);

        for (size_t k = 0; k < states.size(); ++k) {
            const LeakageState& state  = states[k];
            bool                level  = state.outputs.at(output.name);
            bool                opened = state.inputs.at(enable->related_pin) == opens_rising;

            // Q written with D at its level, the latch closed, D at the state's
            // level, and the enable opened again where the state holds it open
            LatchWrite  write      = latch_write(context, corner, level, state.inputs.at(enable->data_pin));
            double      start      = write.offset;
            std::string enable_pwl = write.enable_prefix;
            if (opened) {
                double ramp_end = 0;
                enable_pwl = written_pwl(context, corner, write, context.cell.index_1.front(), opens_rising,
                                         ramp_end);
                start = write.offset + ramp_end;
            }

            spice::PointPlan point;
            point.id     = "state" + std::to_string(k);
            point.fields = {{"id", point.id},
                            {"when", state.when},
                            {"enable_pwl", enable_pwl},
                            {"write_alters", write_fields(&write).at("write_alters")},
                            {"tail_start", format_time(start)},
                            {"run_end", format_time(start + method.tail_end_ms * 1e-3)},
                            {"determined", state.written ? "0" : "1"},
                            {"op_lines", "* Q is held, and an operating point would not keep it"},
                            {"op_values", ""}};
            for (const auto& [name, value] : input_fields(context, corner, state.inputs))
                point.fields[name] = value;
            for (const auto& [name, value] : settle_fields(context, output_node, method, start))
                point.fields[name] = value;
            if (!state.written)
                for (const auto& [name, value] : op_fields(context, corner, state.inputs, output_node))
                    point.fields[name] = value;
            block.points.push_back(point);
        }
        plan.blocks.push_back(block);
    }
    return plan;
}

}  // namespace flowell::flow
