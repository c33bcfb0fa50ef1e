// ----------------------------------------------------------------------------
// energy.hpp    Internal energy of each arc at one point
// ----------------------------------------------------------------------------
#pragma once

#include <map>
#include <string>
#include <vector>

#include "check/check.hpp"
#include "fit/table.hpp"
#include "flow/plan.hpp"
#include "liberty/parser.hpp"
#include "spice/records.hpp"
#include "spice/session.hpp"

namespace flowell::check {

// Allowed error of a written energy against its own edge, in percent
constexpr double energy_bound_pct = 2.0;

// ----------------------------------------------------------------------------
// Library side
// ----------------------------------------------------------------------------

// rise_power (output rising) and fall_power of one arc, read back
struct PowerTables {
    fit::Table rise;
    fit::Table fall;
};

// The internal_power group of pin whose related_pin is related_pin; a
// missing pin or group, or two groups of one arc, is an error
const liberty::Group& internal_power(const liberty::Group& cell, const std::string& related_pin,
                                     const std::string& pin);

// rise_power and fall_power of that group; a missing or garbled table is an error
PowerTables power_tables(const liberty::Group& cell, const std::string& related_pin, const std::string& pin);

// The power_lut_template each table of the group names must exist in the
// library, with slew as variable_1 and load as variable_2
void check_power_templates(const liberty::Group& library, const liberty::Group& power);

// The point of an arc: index_1[n1 / 2] and index_2[n2 / 2], in library units
struct PowerPoint {
    size_t row    = 0;
    size_t column = 0;
    double slew   = 0;
    double load   = 0;
};

// An error when rise_power and fall_power have different indexes
PowerPoint middle_point(const PowerTables& tables, const std::string& where);

// Simulated E_internal by output edge, in the library's energy unit
struct EdgeEnergies {
    double rise = 0;
    double fall = 0;
};

// Rows "A>X rise_power" and "A>X fall_power": the written value at the
// middle point against the simulated energy of the same output edge
std::vector<CheckRow> energy_rows(const liberty::Group& cell, const std::string& corner,
                                  const std::string& related_pin, const std::string& pin,
                                  const EdgeEnergies& simulated);

// ----------------------------------------------------------------------------
// Simulation side
// ----------------------------------------------------------------------------

// Levels a point must show, in volts
struct EdgeLevels {
    double input_start  = 0;
    double input_end    = 0;
    double input_swing  = 0;
    double output_start = 0;
    double output_end   = 0;
    double output_swing = 0;
    bool   written      = false;    // a held latch output, written to output_start first
    double held_share   = 0;        // its distance from that rail at the offset, as a share of the swing
    std::vector<std::string> nodes;    // the deck's settle nodes, which start_node indexes
};

// Both levels, the output's and the input's at each operating point, must lie
// within this share of their swing
constexpr double settle_share = 0.005;

// The levels of one edge of flow::arc_edges; a written edge's output starts
// at its written level and must lie within method.held_pct of it
EdgeLevels edge_levels(const flow::CellContext& context, const Corner& corner, const flow::Arc& arc,
                       const flow::ArcEdge& edge);

// The edge of flow::arc_edges whose output rises (output_rising) or falls
const flow::ArcEdge& output_edge(const std::vector<flow::ArcEdge>& edges, bool output_rising, const flow::Arc& arc);

// E_internal of one record in joules; an error naming the point when a level
// (the output's at the window's end and at the tail's) is off by more than
// settle_share, t50 lies outside the window, or the cell delivers power in a
// static state. A node further than settle_share from its static level at the
// window's end (end_off) needs a tail past the window that passes through the
// window's end levels within the same share (tail_off); without one, e_tail
// must be 0 and t_settled the window. A written point's output must start
// within held_share of its written rail, and every node must lie within
// settle_share of its held level at the offset (start_off, the furthest being
// start_node) and of its level at
// the end of the hold over the hold's last decade (hold_drift); an edge from
// an operating point gives 0 for both.
double edge_energy(const spice::Record& record, const EdgeLevels& levels);

// One block a corner, at that corner's point; point ids "rise" and "fall" by
// output edge. A held latch output is written first, and its point runs from
// the write's offset, each try of its window stopping at a time of
// flow::write_stops.
spice::SessionPlan energy_session(const flow::CellContext& context, const flow::Arc& arc,
                                  const std::map<std::string, PowerPoint>& points);

}  // namespace flowell::check
