// ----------------------------------------------------------------------------
// playback.hpp    CCS vectors replayed into their loads
// ----------------------------------------------------------------------------
#pragma once

#include <cstddef>
#include <ostream>
#include <string>
#include <vector>

#include "check/ccs.hpp"
#include "check/check.hpp"
#include "check/receiver.hpp"
#include "spice/records.hpp"
#include "spice/session.hpp"

namespace flowell::check {

// Allowed errors of a played vector
constexpr double playback_delay_pct  = 5.0;      // of the written delay
constexpr double playback_delay_ps   = 2.0;      // floor of the delay bound
constexpr double playback_charge_pct = 2.0;      // of C·ΔV

// ----------------------------------------------------------------------------
// One vector
// ----------------------------------------------------------------------------

// Where a vector lies: corner, arc, output edge and grid point (library units)
struct VectorPlace {
    std::string corner;
    std::string arc;
    bool        rising = true;
    double      slew   = 0;
    double      load   = 0;
};

// What ngspice gave for one vector, on the vector's own time axis
struct PlayedVector {
    bool   crossed = false;    // the output passed its threshold in the edge's direction
    double t_mid   = 0;        // seconds
    double charge  = 0;        // coulombs into the load
};

struct VectorResult {
    VectorPlace place;
    bool        crossed          = false;
    double      delay_liberty    = 0;    // seconds, cell_rise or cell_fall
    double      delay_played     = 0;    // t_mid - reference_time
    double      delay_bound      = 0;    // the larger of 5% and 2 ps
    double      charge_target    = 0;    // C·ΔV, coulombs, negative on a falling output
    double      charge_played    = 0;
    double      charge_error_pct = 0;    // |played - target| / |target|
    double      threshold_pct    = 50;   // the output threshold the crossing was sought at

    double delay_error() const { return delay_played - delay_liberty; }
    bool   delay_pass() const;
    bool   charge_pass() const;
    bool   pass() const { return crossed && delay_pass() && charge_pass(); }
};

// Seconds and coulombs; a non-finite input or a zero target is an error
VectorResult judge_vector(const VectorPlace& place, const PlayedVector& played, double delay_liberty,
                          double reference_time, double charge_target);

// ----------------------------------------------------------------------------
// Summaries and printing
// ----------------------------------------------------------------------------

// The vectors of one corner, arc and edge
struct EdgeSummary {
    std::string corner;
    std::string arc;
    bool        rising  = true;
    size_t      vectors = 0;
    size_t      failed  = 0;
    long        worst_delay  = -1;    // index into the results, by error over bound, among crossed
    long        worst_charge = -1;    // by charge error
};

// One summary a corner, arc and edge, in the order they first appear
std::vector<EdgeSummary> summarise(const std::vector<VectorResult>& results);

struct PlaybackReport {
    std::string               cell;
    std::vector<VectorResult> vectors;
    std::vector<ReceiverRow>  receivers;
    std::vector<std::string>  left_out;    // "CORNER PIN ROW": receiver capacitance the pending list names
};

// A line a corner, arc and edge, a line a failed vector, a line a receiver
// row or pin left out, and a verdict line; true when every vector and row
// passed and there is at least one vector and one receiver row or pin left out
bool print_report(const PlaybackReport& report, std::ostream& out);

// The line of a failed vector, without a newline
std::string miss_line(const std::string& cell, const VectorResult& result);

// ----------------------------------------------------------------------------
// Session
// ----------------------------------------------------------------------------

// A vector's current as a PWL in seconds and amperes, zero before its first
// time and after its last, with strictly increasing times; window is set to
// the end of the run
std::string current_pwl(const CurrentVector& vector, double time_unit, double current_unit, double& window);

// One vector to play, in SI units
struct PlaybackPoint {
    std::string   id;
    CurrentVector vector;
    double        load_farads = 0;
    double        start_volts = 0;    // the output's level before the edge
    double        level_volts = 0;    // its threshold
    bool          rising      = true;
    double        time_unit    = 0;
    double        current_unit = 0;
};

struct PlaybackBlock {
    std::string                corner;
    std::vector<PlaybackPoint> points;
};

// decks/playback.sp: one block a corner, one point a vector
spice::SessionPlan playback_session(const std::string& cell, const std::string& decks_folder,
                                    const std::vector<PlaybackBlock>& blocks);

// Keys crossed, q and, when crossed, t_mid
PlayedVector played_vector(const spice::Record& record);

// ----------------------------------------------------------------------------
// Check
// ----------------------------------------------------------------------------

// Playback of every vector of every arc at every corner and the receiver
// check of every input pin; throws when the check can't run
PlaybackReport playback_check(const CheckOptions& options, const std::string& cell);

}  // namespace flowell::check
