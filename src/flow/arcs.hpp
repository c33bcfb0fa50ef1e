// ----------------------------------------------------------------------------
// arcs.hpp    Timing arcs and leakage states from each cell's function
// ----------------------------------------------------------------------------
#pragma once

#include <map>
#include <optional>
#include <string>
#include <vector>

#include "liberty/kit.hpp"

namespace flowell::flow {

using State = std::map<std::string, bool>;

struct Arc {
    std::string        related_pin;
    std::string        pin;
    std::string        timing_sense;    // positive_unate, negative_unate or non_unate
    std::string        timing_type = "combinational";    // rising_edge from a latch's enable
    std::vector<State> side_states;     // other inputs where the boolean difference is true
    size_t             chosen = 0;      // the slowest side state, once its sessions have run
    std::string        data_pin;        // an enable arc's data input, which sets the output edge
    bool               data_inverts = false;    // the output is the complement of that input

    std::string  name() const { return related_pin + ">" + pin; }
    const State& side() const;
    bool         enable_arc() const { return !data_pin.empty(); }
};

// One measured edge of an arc at its chosen side state. A latch whose output
// is held at the edge's start has it written to the opposite level first.
struct ArcEdge {
    bool                input_rising  = true;
    bool                output_rising = true;
    State               side;       // the levels of the other inputs
    std::optional<bool> written;    // the level the output is written to before the edge
};

struct LeakageState {
    State       inputs;
    std::string when;           // Liberty's form, e.g. "!A&SLEEP", with a latch's output too
    std::map<std::string, bool> outputs;
    bool        written = false;    // a latch's held output, written before the operating point
};

// Every input of every output function. A function that names a pin the cell
// has no input of, or an input that no side state sensitises, fails naming
// the cell and pin.
std::vector<Arc> combinational_arcs(const liberty::CellInterface& cell);

// The arcs of a latch's output: data to output while the enable is true,
// combinational at that side state, and the enable's opening edge, non_unate
std::vector<Arc> latch_arcs(const liberty::CellInterface& cell);

// latch_arcs for a cell with a latch group, else combinational_arcs
std::vector<Arc> cell_arcs(const liberty::CellInterface& cell);

// Both edges of an arc: the input's rise and fall at the chosen side state, or
// an enable arc's opening edge with the data input high and low
std::vector<ArcEdge> arc_edges(const Arc& arc);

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

// Every combination of the inputs, in the kit's order of pins; a latch's
// output is named in each state, and both of its levels are states where the
// enable holds it
std::vector<LeakageState> leakage_states(const liberty::CellInterface& cell);

// The state of these inputs whose outputs are at these levels; an error
// naming the cell when there is none
const LeakageState& leakage_state_of(const std::vector<LeakageState>& states, const State& inputs,
                                     const std::map<std::string, bool>& outputs, const std::string& cell);

std::string when_text(const State& state, const std::vector<std::string>& order);

}  // namespace flowell::flow
