// ----------------------------------------------------------------------------
// arcs.cpp    Timing arcs and leakage states from each cell's function
// ----------------------------------------------------------------------------
#include "flow/arcs.hpp"

#include <algorithm>

#include "common/error.hpp"
#include "liberty/function.hpp"

namespace flowell::flow {

namespace {

std::vector<State> all_states(const std::vector<std::string>& names)
{
    std::vector<State> states;
    size_t count = size_t{1} << names.size();
    for (size_t bits = 0; bits < count; ++bits) {
        State state;
        for (size_t i = 0; i < names.size(); ++i)
            state[names[i]] = (bits >> (names.size() - 1 - i)) & 1;
        states.push_back(state);
    }
    return states;
}

}  // namespace

std::string when_text(const State& state, const std::vector<std::string>& order)
{
    std::string text;
    for (const auto& name : order) {
        auto found = state.find(name);
        if (found == state.end())
            continue;
        if (!text.empty())
            text += "&";
        text += (found->second ? "" : "!") + name;
    }
    return text;
}

std::vector<Arc> combinational_arcs(const liberty::CellInterface& cell)
{
    std::vector<Arc> arcs;
    for (const liberty::Pin* output : cell.outputs()) {
        if (output->function.empty())
            throw Error("cell " + cell.name + " output " + output->name + " has no function");
        auto function = liberty::Function::parse(output->function);
        for (const liberty::Pin* input : cell.inputs()) {
            const auto& names = function.inputs();
            if (std::find(names.begin(), names.end(), input->name) == names.end())
                continue;

            std::vector<std::string> others;
            for (const auto& name : names)
                if (name != input->name)
                    others.push_back(name);

            Arc arc;
            arc.related_pin = input->name;
            arc.pin         = output->name;
            bool rises = false, falls = false;
            for (State side : all_states(others)) {
                State low = side, high = side;
                low[input->name]  = false;
                high[input->name] = true;
                bool at_low = function.evaluate(low), at_high = function.evaluate(high);
                if (at_low == at_high)
                    continue;
                arc.side_states.push_back(side);
                (at_high ? rises : falls) = true;
            }
            if (arc.side_states.empty())
                continue;
            arc.timing_sense = rises && falls ? "non_unate" : rises ? "positive_unate" : "negative_unate";
            arcs.push_back(arc);
        }
    }
    return arcs;
}

std::vector<LeakageState> leakage_states(const liberty::CellInterface& cell)
{
    std::vector<std::string> order;
    for (const liberty::Pin* input : cell.inputs())
        order.push_back(input->name);

    std::vector<LeakageState> states;
    for (const State& inputs : all_states(order)) {
        LeakageState state;
        state.inputs = inputs;
        state.when   = when_text(inputs, order);
        for (const liberty::Pin* output : cell.outputs())
            state.outputs[output->name] = liberty::Function::parse(output->function).evaluate(inputs);
        states.push_back(state);
    }
    return states;
}

}  // namespace flowell::flow
