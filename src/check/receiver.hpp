// ----------------------------------------------------------------------------
// receiver.hpp    Receiver capacitance against the driven pin
// ----------------------------------------------------------------------------
#pragma once

#include <filesystem>
#include <map>
#include <string>
#include <vector>

#include "check/ccs.hpp"
#include "config/config.hpp"
#include "flow/plan.hpp"
#include "liberty/kit.hpp"
#include "spice/records.hpp"
#include "spice/session.hpp"

namespace flowell::check {

// Allowed error of the model's delay and 50%-to-90% time, in percent
constexpr double receiver_bound_pct = 3.0;

// The pin is driven through this resistance in both runs
constexpr double receiver_drive_ohms = 5000.0;

// Share of the edge at the end of the time that C2 sets
constexpr double receiver_tail_share = 0.9;

// ----------------------------------------------------------------------------
// Crossings and comparison
// ----------------------------------------------------------------------------

// Crossing times of one run, in seconds
struct PinCrossings {
    double source_mid = 0;    // the source's input threshold
    double pin_low    = 0;    // the pin at the lower slew threshold
    double pin_mid    = 0;    // the pin at the input threshold
    double pin_high   = 0;    // the pin at the upper slew threshold
    double pin_tail   = 0;    // the pin at receiver_tail_share of its edge

    double delay() const { return pin_mid - source_mid; }
    double tail() const { return pin_tail - pin_mid; }
};

// Keys t_source t_low t_mid t_high t_tail; an error naming the point when one
// is missing or the pin's crossings are out of order for the edge
PinCrossings pin_crossings(const spice::Record& record, bool rising);

// The pin's 20%-to-80% time over slew_derate_from_library, in library units
double pin_slew(const PinCrossings& crossings, double slew_derate, double time_unit);

// C1 and C2 of one edge, in library units
struct ReceiverCaps {
    double first  = 0;
    double second = 0;
};

// Both tables of the edge interpolated at slew; a slew outside either
// table's index is an error naming the table
ReceiverCaps receiver_caps(const ReceiverTables& tables, bool rising, double slew, const std::string& where);

// One input edge at one corner
struct ReceiverRow {
    std::string  cell;
    std::string  corner;
    std::string  pin;
    bool         rising   = true;
    double       pin_slew = 0;    // library units
    ReceiverCaps caps;
    PinCrossings transistor;
    PinCrossings model;
    double       delay_error_pct = 0;
    double       tail_error_pct  = 0;
    bool         pass            = false;
    std::string  failure;         // why no comparison was made, or empty
};

// The model's delay and 50%-to-90% time against the transistor run's, each
// within receiver_bound_pct; a transistor time that is not positive is an error
ReceiverRow compare_receiver(const ReceiverRow& place, const PinCrossings& transistor, const PinCrossings& model);

// A written edge's output (key v_start, at the offset) must lie within
// held_share of swing from the rail it was written to; an error naming the
// point otherwise
void check_held(const spice::Record& record, double written_level, double swing, double held_share);

// ----------------------------------------------------------------------------
// Sessions
// ----------------------------------------------------------------------------

// What a corner's runs of one pin need, in library units, the corner as the library states it
struct ReceiverCorner {
    Corner              corner;
    liberty::Units      units;
    liberty::Thresholds thresholds;
    double              load      = 0;    // the output's load
    double              slew_rise = 0;    // the ramp's slew of each input edge
    double              slew_fall = 0;
    ReceiverTables      tables;
};

// decks/receiver_check.sp: the kit netlist with the pin driven through
// receiver_drive_ohms, the arc's side state set; one block a corner and
// point ids "rise" and "fall" by input edge, the edges of flow::input_edges.
// A held latch output is written first through the same resistance, and the
// point's times run from the write's offset.
spice::SessionPlan receiver_session(const flow::CellContext& context, const flow::Arc& arc,
                                    const std::vector<ReceiverCorner>& corners);

// decks/receiver_model.sp: the same source and resistance into C1 and C2;
// one block a corner, and a point for every edge of caps at that corner.
// windows gives the transistor run's window of each edge, in seconds.
spice::SessionPlan receiver_model_session(const flow::CellContext& context, const flow::Arc& arc,
                                          const std::vector<ReceiverCorner>& corners,
                                          const std::map<std::string, std::map<std::string, ReceiverCaps>>& caps,
                                          const std::map<std::string, std::map<std::string, double>>& windows);

// ----------------------------------------------------------------------------
// Check of one pin
// ----------------------------------------------------------------------------

// The records of every block of a plan from its log; a failed block is an
// error naming the session and the log
std::map<std::string, spice::BlockResult> checked_blocks(const spice::SessionPlan& plan, const spice::Log& log,
                                                         const std::string& log_name);

// Both edges of one pin at every corner: the transistor run, C1 and C2 at the
// pin's own slew and the model run, in run_folder without the cache. A row
// whose tables can't be read at that slew carries its failure; a failed
// session throws naming its log.
std::vector<ReceiverRow> receiver_rows(const flow::CellContext& context, const flow::Arc& arc,
                                       const std::vector<ReceiverCorner>& corners,
                                       const std::filesystem::path& run_folder);

// The same with every block taken from the cache where it is held, and
// simulated and stored otherwise, as the characteriser runs it; the block's
// key holds its whole deck text, C1 and C2 included
std::vector<ReceiverRow> receiver_rows(const flow::CellContext& context, const flow::Arc& arc,
                                       const std::vector<ReceiverCorner>& corners,
                                       const std::filesystem::path& run_folder, spice::Cache& cache,
                                       spice::IncludeDigest& digest);

}  // namespace flowell::check
