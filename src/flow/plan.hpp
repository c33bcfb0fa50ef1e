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
};

CellContext make_context(const Config& config, const liberty::KitHeader& kit, const std::string& cell,
                         const std::string& decks_folder);

// Voltage of a power or ground pin at a corner
double pin_voltage(const Corner& corner, const std::string& pg_pin);

// Output edge of each input edge of an arc, from its sense
bool output_rises(const Arc& arc, bool input_rising);

// Point ids: "p<k>_rise" and "p<k>_fall" by output edge, k indexing the points
std::string timing_point_id(size_t index, bool output_rising);

spice::SessionPlan timing_session(const CellContext& context, const Arc& arc,
                                  const std::vector<TablePoint>& points);

// Point ids "rise" and "fall" by input edge, at one slew and load
spice::SessionPlan input_session(const CellContext& context, const Arc& arc, double slew, double load);

// Point ids "state<k>", k indexing leakage_states()
spice::SessionPlan leakage_session(const CellContext& context);

}  // namespace flowell::flow
