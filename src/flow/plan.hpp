// ----------------------------------------------------------------------------
// plan.hpp    Sessions of one cell: timing, input pins and leakage
// ----------------------------------------------------------------------------
#pragma once

#include <string>
#include <utility>
#include <vector>

#include "config/config.hpp"
#include "flow/arcs.hpp"
#include "liberty/kit.hpp"
#include "spice/session.hpp"

namespace flowell::flow {

// (slew ns, load pF) in library units
using TablePoint = std::pair<double, double>;

struct CellContext {
    const Config&                 config;
    const liberty::KitHeader&     kit;
    const liberty::CellInterface& cell;
    std::vector<std::string>      ports;         // the kit netlist's port order
    std::string                   decks_folder;
    std::vector<std::string>      inner_nodes;    // the subcircuit's nodes that are not ports
};

CellContext make_context(const Config& config, const liberty::KitHeader& kit, const std::string& cell,
                         const std::string& decks_folder);

// Voltage of a power or ground pin at a corner
double pin_voltage(const Corner& corner, const std::string& pg_pin);

// Output edge of each input edge of an arc, from its sense
bool output_rises(const Arc& arc, bool input_rising);

// Point ids: "p<k>_rise" and "p<k>_fall" by output edge, k indexing the points
std::string timing_point_id(size_t index, bool output_rising);

// ----------------------------------------------------------------------------
// Deck fields shared by the session kinds and the checks
// ----------------------------------------------------------------------------

// The SPICE node of a cell port
std::string node(const std::string& port);

// vpwr, kapwr, vgnd, vpb and vnb of a corner, as volts
spice::Fields supply_values(const Corner& corner);

// cell, models, process, netlist, ports and supplies of a session's preamble
spice::Fields common_fields(const CellContext& context);

// block, temp and supply_alters of one corner's block
spice::Fields corner_fields(const CellContext& context, const Corner& corner);

// The kit's driver waveform on one input, from method.start_ns; ramp_end is
// set to the time the edge ends, in seconds
std::string pwl_text(const CellContext& context, const Corner& corner, const std::string& pin, double slew,
                     bool rising, double& ramp_end);

// ----------------------------------------------------------------------------
// Writing a latch before an edge
// ----------------------------------------------------------------------------

// A latch whose output is held when a point starts is written first: its
// enable pulses with the data input at the written level, the data input
// moves to its level for the edge, and the point's own waveforms follow,
// shifted by offset. Every time a deck reports is taken from the offset.
struct LatchWrite {
    double      offset = 0;       // seconds
    std::string enable_pin;
    std::string data_pin;
    std::string enable_prefix;    // the enable's PWL points before the offset
    std::string data_pwl;         // the data input through the write and after it
    std::string data_after;       // the data input held at its level after the write
    double      rest = 0;         // seconds from the data input's move to the offset
    double      largest_step = 0; // seconds, a window run's before the offset
    double      tail_largest_step = 0; // seconds, a tail run's, which stops later
};

// The largest step for a run that rests rest seconds and stops at or after
// stop: a hundredth of the rest, and small enough that ngspice's smallest
// step, 1e-11 of it, is within 50 units in the last place of stop; a larger
// one can leave a run a zero step just before its stop.
double largest_step_to(double rest, double stop);

// The write of the latch output to level, the data input then at data_high.
// The cell then rests for method.write_rest_ms before the offset, because
// the nodes of the data input's stage and of the feedback, left between two
// off devices, relax for milliseconds after the data input moves.
LatchWrite latch_write(const CellContext& context, const Corner& corner, bool level, bool data_high);

// The stop time of a written point's window at each try, doubling from
// window, as a list of quoted texts with every digit; "0" where nothing is
// written
std::string write_stops(const LatchWrite* write, double window, int tries);

// pwl_text of an edge on the latch's enable, after the write
std::string written_pwl(const CellContext& context, const Corner& corner, const LatchWrite& write, double slew,
                        bool rising, double& ramp_end);

// The fields offset, write_alters (the data input's PWL, or a comment),
// static_alters (the data input at its level after the write), write_step
// (a window run's largest step), tail_write_step (a tail run's) and rest_from
// (the start of the rest's last decade) of a point
spice::Fields write_fields(const LatchWrite* write);

// A source for every input: a PWL on the switching one and on each of
// driven, DC 0 on the others
std::string input_sources(const CellContext& context, const std::string& switching,
                          const std::vector<std::string>& driven = {});

// alter lines that set the inputs of a state at the corner's rails
std::string state_alters(const CellContext& context, const Corner& corner, const State& state);

// common_fields with the arc's pins, input sources and first load; an enable
// arc drives its data pin by a PWL too
spice::Fields arc_fields(const CellContext& context, const Arc& arc);

// The nodes whose static levels end an edge: every inner node of the cell
// instance xdut, then the arc's output, as ngspice names them
std::string settle_nodes(const CellContext& context, const Arc& arc);

// Every node of the cell instance in a static state: node_lines keeps each
// node's volts, taken at "at" (empty for an operating point, "[end_index]"
// for a run's last point), and node_values gives them as node_NAME, NAME
// being the netlist's node name in lower case
spice::Fields node_fields(const CellContext& context, const std::string& at);

// The tail run's fields of a point: tail_steps, tail_ratio, tail_end and
// tail_step (its print and largest step)
spice::Fields tail_fields(const Method& method, double steps_per_window, double ratio);

// The fields of decks/tail.sp for the settle nodes of an arc: tail_clamps,
// the release source and a clamp a node for the preamble; tail_holds, the
// alter lines that set each clamp to its node's level at the window's end;
// end_tail_ratio and end_tail_step, the run's breakpoint ratio and largest step
spice::Fields end_tail_fields(const CellContext& context, const Arc& arc);

// The same for any nodes, with decks/tail.sp read from decks_folder
spice::Fields end_tail_fields(const std::string& decks_folder, const std::vector<std::string>& nodes,
                              const Method& method);

// ----------------------------------------------------------------------------
// Sessions
// ----------------------------------------------------------------------------

// Edges of a timing session: both, or one when a long session is split (the
// input's rise or fall; an enable arc's output rise or fall)
enum class Edges { both, rising, falling };

// The edges of an input session: the arc's own, or an enable's opening edge
// and its closing edge from the open latch
std::vector<ArcEdge> input_edges(const Arc& arc);

// Points at the arc's chosen side state; a session of one edge, or of a side
// state other than the first, carries it in its name
spice::SessionPlan timing_session(const CellContext& context, const Arc& arc,
                                  const std::vector<TablePoint>& points, Edges edges = Edges::both);

// Point ids input_point_id(k, input_rising) at every slew, at one load
spice::SessionPlan input_session(const CellContext& context, const Arc& arc, const std::vector<double>& slews,
                                 double load);

// "s<k>_rise" and "s<k>_fall" by input edge, k indexing the slews
std::string input_point_id(size_t index, bool input_rising);

// Point ids "state<k>", k indexing leakage_states(); a latch's session is
// latch_leakage_session
spice::SessionPlan leakage_session(const CellContext& context);

// decks/leakage_latch.sp: each state's output written with the enable open,
// held and run out to method.tail_end_ms, and the state's power taken at the
// run's end; the states that the inputs determine run an operating point too
spice::SessionPlan latch_leakage_session(const CellContext& context);

}  // namespace flowell::flow
