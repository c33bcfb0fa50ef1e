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
    size_t             chosen = 0;      // the slowest side state, once its sessions have run

    std::string  name() const { return related_pin + ">" + pin; }
    const State& side() const;
};

struct LeakageState {
    State       inputs;
    std::string when;           // Liberty's form, e.g. "!A&SLEEP"
    std::map<std::string, bool> outputs;
};

// Every input of every output function. A function that names a pin the cell
// has no input of, or an input that no side state sensitises, fails naming
// the cell and pin.
std::vector<Arc> combinational_arcs(const liberty::CellInterface& cell);

// The arc's when and sdf_cond: its chosen side state in the kit's order of
// input pins, empty where no other input takes part
std::string arc_when(const Arc& arc, const liberty::CellInterface& cell);

// The arc at the side state that a library's when states; a when that names a
// pin the cell has no input of, or that is no sensitising state of the arc,
// fails naming the cell and the pin or the when
Arc with_when(const Arc& arc, const std::string& when, const liberty::CellInterface& cell);

// The side state whose delays, summed over both edges and every grid point,
// are the greatest; the first of equal ones. A missing or non-finite sum fails.
size_t slowest_side_state(const std::vector<double>& delay_sums, const std::string& arc);

// Every combination of the inputs, in the kit's order of pins
std::vector<LeakageState> leakage_states(const liberty::CellInterface& cell);

std::string when_text(const State& state, const std::vector<std::string>& order);

}  // namespace flowell::flow
