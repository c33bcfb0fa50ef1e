// ----------------------------------------------------------------------------
// arcs.hpp    Timing arcs and leakage states from each cell's function
// ----------------------------------------------------------------------------
#pragma once

#include <map>
#include <string>
#include <vector>

#include "liberty/kit.hpp"

namespace flowell::flow {

using State = std::map<std::string, bool>;

struct Arc {
    std::string        related_pin;
    std::string        pin;
    std::string        timing_sense;    // positive_unate, negative_unate or non_unate
    std::vector<State> side_states;     // other inputs where the boolean difference is true

    std::string name() const { return related_pin + ">" + pin; }
};

struct LeakageState {
    State       inputs;
    std::string when;           // Liberty's form, e.g. "!A&SLEEP"
    std::map<std::string, bool> outputs;
};

// Every input of every output function that the output depends on
std::vector<Arc> combinational_arcs(const liberty::CellInterface& cell);

// Every combination of the inputs, in the kit's order of pins
std::vector<LeakageState> leakage_states(const liberty::CellInterface& cell);

std::string when_text(const State& state, const std::vector<std::string>& order);

}  // namespace flowell::flow
