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

// ----------------------------------------------------------------------------
// Latches
// ----------------------------------------------------------------------------

namespace {

// A latch function of one pin: its name and whether it is that pin (true) or
// its complement
struct OnePin {
    std::string pin;
    bool        positive = true;
};

OnePin one_pin(const std::string& text, const std::vector<std::string>& allowed, const std::string& where)
{
    liberty::Function function;
    try {
        function = liberty::Function::parse(text);
    } catch (const Error& error) {
        throw Error(where + ": \"" + text + "\": " + error.what());
    }
    if (function.inputs().size() != 1
        || std::find(allowed.begin(), allowed.end(), function.inputs().front()) == allowed.end())
        throw Error(where + ": \"" + text + "\" is not one of " + [&] {
            std::string names;
            for (const auto& name : allowed)
                names += (names.empty() ? "" : ", ") + name;
            return names;
        }() + " or its complement");
    OnePin result;
    result.pin      = function.inputs().front();
    result.positive = function.evaluate({{result.pin, true}});
    if (result.positive == function.evaluate({{result.pin, false}}))
        throw Error(where + ": \"" + text + "\" does not depend on " + result.pin);
    return result;
}

std::vector<std::string> input_names(const liberty::CellInterface& cell)
{
    std::vector<std::string> names;
    for (const liberty::Pin* input : cell.inputs())
        names.push_back(input->name);
    return names;
}

// The latch, its enable and data pins, and the output that shows its state
struct LatchPins {
    const liberty::Latch* latch = nullptr;
    OnePin                enable;
    OnePin                data;
    const liberty::Pin*   output = nullptr;
    bool                  output_positive = true;    // the output is the state, not its complement
};

LatchPins latch_pins(const liberty::CellInterface& cell)
{
    LatchPins pins;
    pins.latch = cell.latch();
    if (pins.latch == nullptr)
        throw Error("cell " + cell.name + " has no latch group");
    std::string where = "cell " + cell.name + " latch";
    auto inputs  = input_names(cell);
    pins.enable  = one_pin(pins.latch->enable, inputs, where + " enable");
    pins.data    = one_pin(pins.latch->data_in, inputs, where + " data_in");
    if (pins.enable.pin == pins.data.pin)
        throw Error(where + ": enable and data_in are both pin " + pins.data.pin);
    if (cell.outputs().size() != 1)
        throw Error("cell " + cell.name + " has " + std::to_string(cell.outputs().size())
                    + " outputs; a latch with one is supported");
    pins.output = cell.outputs().front();
    OnePin shown = one_pin(pins.output->function, {pins.latch->state, pins.latch->inverted},
                           "cell " + cell.name + " output " + pins.output->name + " function");
    pins.output_positive = shown.positive == (shown.pin == pins.latch->state);
    return pins;
}

}  // namespace

std::vector<Arc> latch_arcs(const liberty::CellInterface& cell)
{
    LatchPins pins = latch_pins(cell);

    Arc data;
    data.related_pin  = pins.data.pin;
    data.pin          = pins.output->name;
    data.timing_sense = pins.data.positive == pins.output_positive ? "positive_unate" : "negative_unate";
    data.side_states  = {State{{pins.enable.pin, pins.enable.positive}}};

    Arc enable;
    enable.related_pin  = pins.enable.pin;
    enable.pin          = pins.output->name;
    enable.timing_sense = "non_unate";
    enable.timing_type  = pins.enable.positive ? "rising_edge" : "falling_edge";
    enable.side_states  = {State{}};
    enable.data_pin     = pins.data.pin;
    enable.data_inverts = data.timing_sense == "negative_unate";

    std::vector<Arc> arcs;
    for (const liberty::Pin* input : cell.inputs()) {
        if (input->name == data.related_pin)
            arcs.push_back(data);
        if (input->name == enable.related_pin)
            arcs.push_back(enable);
    }
    return arcs;
}

std::vector<Arc> cell_arcs(const liberty::CellInterface& cell)
{
    return cell.latch() != nullptr ? latch_arcs(cell) : combinational_arcs(cell);
}

std::vector<ArcEdge> arc_edges(const Arc& arc)
{
    std::vector<ArcEdge> edges;
    if (!arc.enable_arc()) {
        for (bool input_rising : {true, false}) {
            ArcEdge edge;
            edge.input_rising = input_rising;
            if (arc.timing_sense == "positive_unate")
                edge.output_rising = input_rising;
            else if (arc.timing_sense == "negative_unate")
                edge.output_rising = !input_rising;
            else
                throw Error("arc " + arc.name() + " is " + arc.timing_sense + "; its output edge follows its side state");
            edge.side = arc.side();
            edges.push_back(edge);
        }
        return edges;
    }

    // the opening edge sends the data level through; the output was the other
    bool opening = arc.timing_type == "rising_edge";
    if (!opening && arc.timing_type != "falling_edge")
        throw Error("arc " + arc.name() + " is an enable arc of timing_type " + arc.timing_type);
    if (arc.timing_sense != "non_unate")
        throw Error("arc " + arc.name() + " is an enable arc with sense " + arc.timing_sense);
    for (bool data_high : {true, false}) {
        ArcEdge edge;
        edge.input_rising       = opening;
        edge.side               = arc.side();
        edge.side[arc.data_pin] = data_high;
        edge.output_rising      = data_high != arc.data_inverts;
        edge.written            = !edge.output_rising;
        edges.push_back(edge);
    }
    return edges;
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
    if (cell.latch() == nullptr) {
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

    // a latch: the output follows the data while enabled, else holds either level
    LatchPins pins = latch_pins(cell);
    const std::string& output = pins.output->name;
    for (const State& inputs : all_states(order)) {
        bool enabled = inputs.at(pins.enable.pin) == pins.enable.positive;
        bool shown   = (inputs.at(pins.data.pin) == pins.data.positive) == pins.output_positive;
        for (bool level : {false, true}) {
            if (enabled && level != shown)
                continue;
            LeakageState state;
            state.inputs          = inputs;
            state.when            = when_text(inputs, order) + (level ? "&" : "&!") + output;
            state.outputs[output] = level;
            state.written         = !enabled;
            states.push_back(state);
        }
    }
    return states;
}

const LeakageState& leakage_state_of(const std::vector<LeakageState>& states, const State& inputs,
                                     const std::map<std::string, bool>& outputs, const std::string& cell)
{
    for (const auto& state : states)
        if (state.inputs == inputs && state.outputs == outputs)
            return state;
    std::vector<std::string> order;
    for (const auto& [pin, level] : inputs)
        order.push_back(pin);
    std::vector<std::string> shown;
    for (const auto& [pin, level] : outputs)
        shown.push_back(pin);
    throw Error("cell " + cell + " has no leakage state " + when_text(inputs, order) + " with "
                + when_text(outputs, shown));
}

}  // namespace flowell::flow
