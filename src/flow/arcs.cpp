// ----------------------------------------------------------------------------
// arcs.cpp    Timing arcs and leakage states from each cell's function
// ----------------------------------------------------------------------------
#include "flow/arcs.hpp"

#include <algorithm>
#include <cmath>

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

const State& Arc::side() const
{
    if (chosen >= side_states.size())
        throw Error("arc " + name() + " has no side state " + std::to_string(chosen));
    return side_states[chosen];
}

std::vector<Arc> combinational_arcs(const liberty::CellInterface& cell)
{
    std::vector<Arc> arcs;
    for (const liberty::Pin* output : cell.outputs()) {
        std::string where = "cell " + cell.name + " output " + output->name;
        if (output->function.empty())
            throw Error(where + " has no function");
        liberty::Function function;
        try {
            function = liberty::Function::parse(output->function);
        } catch (const Error& error) {
            throw Error(where + ": " + error.what());
        }
        for (const auto& name : function.inputs()) {
            bool known = false;
            for (const liberty::Pin* input : cell.inputs())
                known = known || input->name == name;
            if (!known)
                throw Error(where + ": its function names pin " + name + ", which is no input of the cell");
        }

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
                throw Error(where + ": no state of the other inputs lets pin " + input->name
                            + " change it, so its arc can't be read from \"" + output->function + "\"");
            arc.timing_sense = rises && falls ? "non_unate" : rises ? "positive_unate" : "negative_unate";
            arcs.push_back(arc);
        }
    }
    return arcs;
}

std::string arc_when(const Arc& arc, const liberty::CellInterface& cell)
{
    std::vector<std::string> order;
    for (const liberty::Pin* input : cell.inputs())
        order.push_back(input->name);
    for (const auto& [name, level] : arc.side())
        if (std::find(order.begin(), order.end(), name) == order.end())
            throw Error("cell " + cell.name + " arc " + arc.name() + ": its side state names pin " + name
                        + ", which is no input of the cell");
    return when_text(arc.side(), order);
}

Arc with_when(const Arc& arc, const std::string& when, const liberty::CellInterface& cell)
{
    std::string where = "cell " + cell.name + " arc " + arc.name();
    if (!when.empty()) {
        liberty::Function function;
        try {
            function = liberty::Function::parse(when);
        } catch (const Error& error) {
            throw Error(where + ": when \"" + when + "\": " + error.what());
        }
        for (const auto& name : function.inputs()) {
            bool known = false;
            for (const liberty::Pin* input : cell.inputs())
                known = known || input->name == name;
            if (!known)
                throw Error(where + ": when \"" + when + "\" names pin " + name + ", which is no input of the cell");
        }
    }
    for (size_t side = 0; side < arc.side_states.size(); ++side) {
        Arc candidate    = arc;
        candidate.chosen = side;
        if (arc_when(candidate, cell) == when)
            return candidate;
    }
    throw Error(where + ": when \"" + when + "\" is none of its sensitising side states");
}

size_t slowest_side_state(const std::vector<double>& delay_sums, const std::string& arc)
{
    if (delay_sums.empty())
        throw Error("arc " + arc + " has no side state to choose from");
    size_t slowest = 0;
    for (size_t k = 0; k < delay_sums.size(); ++k) {
        if (!std::isfinite(delay_sums[k]))
            throw Error("arc " + arc + " side state " + std::to_string(k) + " has no finite delay sum");
        if (delay_sums[k] > delay_sums[slowest])
            slowest = k;
    }
    return slowest;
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
