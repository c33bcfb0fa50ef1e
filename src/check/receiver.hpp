// ----------------------------------------------------------------------------
// receiver.hpp    Receiver capacitance against the driven pin
// ----------------------------------------------------------------------------
#pragma once

#include <array>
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

// Resistances between the source and the pin, the same in both runs
constexpr std::array<double, 3> receiver_drive_ohms = {2000.0, 5000.0, 15000.0};

// Share of the edge at the end of the time that C2 sets
constexpr double receiver_tail_share = 0.9;

// ----------------------------------------------------------------------------
// Drives
// ----------------------------------------------------------------------------

// The kit's ramp at slew through ohms
struct ReceiverDrive {
    double      ohms = 0;
    double      slew = 0;    // library units
    std::string name;        // "15k_first", "15k_middle"
};

// Every resistance of receiver_drive_ohms from the index's first slew and
// from the slew midway between its point ceil(n/2) and the next, counting
// from 1; an index of fewer than two increasing points is an error naming where
std::vector<ReceiverDrive> receiver_drives(const std::vector<double>& index, const std::string& where);

// "rise through 15 kohm from 0.01 ns", the slew in library units
std::string drive_text(bool rising, const ReceiverDrive& drive);

// The id of a point of either run: "rise_15k_first"
std::string receiver_point_id(bool rising, const ReceiverDrive& drive);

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

// One input edge and drive at one corner
struct ReceiverRow {
    std::string   cell;
    std::string   corner;
    std::string   pin;
    bool          rising = true;
    ReceiverDrive drive;
    double        pin_slew = 0;    // library units
    ReceiverCaps  caps;
    PinCrossings  transistor;
    PinCrossings  model;
    double        delay_error_pct = 0;
    double        tail_error_pct  = 0;
    bool          pass            = false;
    std::string   failure;         // why no comparison was made, or empty
};

// The model's delay and 50%-to-90% time against the transistor run's, each
// within receiver_bound_pct; a transistor time that is not positive is an error
ReceiverRow compare_receiver(const ReceiverRow& place, const PinCrossings& transistor, const PinCrossings& model);

// Why each corner's tables are left out, by corner: every row that fails,
// as "rise through 15 kohm from 0.01 ns: delay D%, 50%-to-90% time T%" or
// with its failure, joined by "; "; a corner whose rows all pass is absent
std::map<std::string, std::string> receiver_misses(const std::vector<ReceiverRow>& rows);

// A written edge's output (key v_start, at the offset) must lie within
// held_share of swing from the rail it was written to; an error naming the
// point otherwise
void check_held(const spice::Record& record, double written_level, double swing, double held_share);

// ----------------------------------------------------------------------------
// Sessions
// ----------------------------------------------------------------------------

// What a corner's runs of one pin need, in library units, the corner as the library states it
struct ReceiverCorner {
    Corner                     corner;
    liberty::Units             units;
    liberty::Thresholds        thresholds;
    double                     load = 0;       // the output's load
    std::vector<ReceiverDrive> drives_rise;    // the drives of each input edge
    std::vector<ReceiverDrive> drives_fall;
    ReceiverTables             tables;

    const std::vector<ReceiverDrive>& drives(bool rising) const { return rising ? drives_rise : drives_fall; }
};

// decks/receiver_check.sp: the kit netlist with the pin driven through a
// resistance, the arc's side state set; one block a corner and a point for
// every drive of each input edge of flow::input_edges, by receiver_point_id.
// A held latch output is written first through the same resistance, and the
// point's times run from the write's offset.
spice::SessionPlan receiver_session(const flow::CellContext& context, const flow::Arc& arc,
                                    const std::vector<ReceiverCorner>& corners);

// decks/receiver_model.sp: the same source and resistance into C1 and C2;
// one block a corner, and a point for every drive of caps at that corner, by
// point id. windows gives the transistor run's window of each, in seconds.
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

// Every drive of both edges of one pin at every corner: the transistor run,
// C1 and C2 at the pin's own slew and the model run, in run_folder without
// the cache. A row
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
