// ----------------------------------------------------------------------------
// constraint.hpp    Setup, hold and pulse-width searches of a latch
// ----------------------------------------------------------------------------
#pragma once

#include <filesystem>
#include <map>
#include <stdexcept>
#include <string>
#include <utility>
#include <vector>

#include "fit/search.hpp"
#include "flow/plan.hpp"
#include "liberty/writer.hpp"
#include "spice/cache.hpp"
#include "spice/interactive.hpp"
#include "spice/records.hpp"
#include "spice/session.hpp"
#include "spice/template.hpp"

namespace flowell::flow {

enum class ConstraintKind { setup, hold, width };

// "setup", "hold" or "width"
std::string kind_name(ConstraintKind kind);

// A probe's print step and largest step, in seconds. At eab1e68 a probe took
// 0.085 s on average over the searches of two corners; 2.5 ps moved the
// setup_falling rise table of tt_027C_1v80 by 0.8 ps at most and took 1.7
// times as long.
constexpr double probe_step = 5e-12;

// ngspice cuts its step to a tenth of the spacing after each breakpoint, so
// the breakpoints that follow a latch write lie four steps apart
constexpr double break_steps = 4.0;

// Probes a search takes, for the pool's order: 10.5 on average at eab1e68
constexpr size_t expected_probes = 10;

// A probe that ran but cannot be judged (Q away from its level at the start,
// a missing key, a separation unlike the one drawn): it fails its search and
// corner, not the session
class ProbeFailure : public std::runtime_error {
public:
    explicit ProbeFailure(const std::string& message) : std::runtime_error(message) {}
};

// ----------------------------------------------------------------------------
// Probes
// ----------------------------------------------------------------------------

struct LatchPins {
    std::string enable;    // SLEEP_B
    std::string data;      // D
    std::string output;    // Q
};

// Only a latch that opens on its enable's rise and passes its data input
// uninverted is searched, so its tables are setup_falling and hold_falling;
// another cell throws naming it
LatchPins latch_pins(const CellContext& context);

// One probe of a latch closing on its enable's fall. Separation is in
// seconds, larger always the easier side: setup is the enable's 50% time less
// the data input's, hold the data input's less the enable's, and a width the
// high pulse's 50%-to-50% time. rising is the data input's edge, or for a
// width the level the data input holds. A reference run holds the enable high
// while the data input moves.
struct ProbeDrawing {
    ConstraintKind kind             = ConstraintKind::setup;
    bool           rising           = true;
    bool           reference        = false;
    double         related_slew     = 0;    // ns, the enable
    double         constrained_slew = 0;    // ns, the data input
    double         separation       = 0;
};

// The rendered fields of one probe at a corner, id and block included
spice::Fields probe_fields(const CellContext& context, const Corner& corner, const ProbeDrawing& probe,
                           const std::string& id);

// The probe's part of decks/constraint.sp, its output part filled in
std::string render_probe(const spice::Template& deck, const CellContext& context, const Corner& corner,
                         const ProbeDrawing& probe, const std::string& id);

// A high pulse from (time, fraction) points of one rising edge, starting at
// time 0: the rise, then the same edge falling, its 50% crossing width after
// the rise's. A pulse narrower than the edge is a triangle that peaks between
// 50% and 100%. Times increase strictly.
std::vector<std::pair<double, double>> pulse_points(const std::vector<std::pair<double, double>>& edge,
                                                    double width);

// 0 to 100% time of the kit's driver waveform at a slew, in seconds
double ramp_time(const CellContext& context, double slew);

// ----------------------------------------------------------------------------
// Classification
// ----------------------------------------------------------------------------

// What a probe's record is judged against. Q starts at the level opposite
// the data input's new level (stored, or written) and the probe is lost
// where Q ends within held_pct of neither rail.
struct ProbeJudgement {
    ConstraintKind kind            = ConstraintKind::setup;
    bool           rising          = true;    // the data input's new level is high
    double         low             = 0;       // Q's rails, V
    double         high            = 0;
    double         held_pct        = 0;
    double         reference_delay = 0;       // setup: the unviolated delay, s
    double         degrade_pct     = 0;
};

// Held or lost, from the keys v_start, q_end, q_max, q_min, crossed, t_q and
// (setup) t_d. A record that cannot be judged (a missing key, Q starting away
// from its level) throws naming the probe.
bool probe_held(const spice::Record& record, const ProbeJudgement& judgement);

// The reference run's delay from the data input's 50% crossing to Q's last,
// in seconds; a run in which Q did not switch throws naming it
double reference_delay(const spice::Record& record, const ProbeJudgement& judgement);

// The judgement of a probe at a corner, without its reference delay
ProbeJudgement probe_judgement(const CellContext& context, const Corner& corner, ConstraintKind kind, bool rising);

// ----------------------------------------------------------------------------
// Sessions
// ----------------------------------------------------------------------------

// One search point: row by related slew, column by constrained slew; a
// width point has column 0 and searches at the data level rising
struct ConstraintPoint {
    std::string id;
    size_t      row    = 0;
    size_t      column = 0;
    bool        rising = true;
};

// One table kind at every corner: setup or hold at one data edge, or pulse
// width at both data levels
struct ConstraintPlan {
    std::string                  name;
    const CellContext*           context = nullptr;
    ConstraintKind               kind    = ConstraintKind::setup;
    bool                         rising  = true;    // setup and hold: the data input's edge
    std::string                  template_path;
    std::vector<double>          related;        // ns
    std::vector<double>          constrained;    // ns; one column of 0 for a width
    std::vector<std::string>     corners;
    std::vector<ConstraintPoint> points;         // in search order
};

// One plan per table kind with one block per corner; none for a cell without
// constraint tables in the kit
std::vector<ConstraintPlan> constraint_plans(const CellContext& context);

// One plan of a kind at given slews and corners, for checks and tests
ConstraintPlan constraint_plan(const CellContext& context, ConstraintKind kind, bool rising,
                               const std::vector<double>& related, const std::vector<double>& constrained,
                               const std::vector<std::string>& corners);

// A size for the pool's order, in timing points
size_t constraint_plan_size(const ConstraintPlan& plan);

struct PointOutcome {
    ConstraintPoint   point;
    fit::SearchResult search;    // ps
};

struct BlockOutcome {
    bool                      cached = false;
    std::string               failure;             // the corner's, or empty
    std::vector<PointOutcome> points;              // in search order
    std::vector<double>       reference_delays;    // s, by constrained slew (setup)
};

struct ConstraintOutcome {
    std::string                         name;
    ConstraintKind                      kind   = ConstraintKind::setup;
    bool                                rising = true;
    std::vector<double>                 related;
    std::vector<double>                 constrained;
    std::map<std::string, BlockOutcome> blocks;    // by corner
    int                                 probes  = 0;    // simulated, reference runs included
    double                              seconds = 0;
};

// Takes complete corner blocks from the cache and searches the rest in one
// ngspice process. A failed search fails its corner, not the session. A
// signal throws spice::Interrupted; an error line or a simulator fault
// throws an Error.
ConstraintOutcome run_constraint_session(const ConstraintPlan& plan, spice::Cache& cache,
                                         spice::IncludeDigest& digest, const std::filesystem::path& run_folder,
                                         spice::SessionStats& stats);

// The pin and table of every constraint at one corner, in library units; a
// failed search throws naming the table, the point and both ends
std::vector<std::pair<std::string, liberty::ConstraintData>> constraint_tables(
    const CellContext& context, const Corner& corner, const std::vector<ConstraintOutcome>& outcomes);

// ----------------------------------------------------------------------------
// Pieces a check shares
// ----------------------------------------------------------------------------

// The preamble text, title included, of a constraint deck
std::string constraint_preamble(const CellContext& context, const spice::Template& deck);

// The block text of one corner
std::string constraint_block(const CellContext& context, const spice::Template& deck, const Corner& corner);

// Writes the preamble into the folder as NAME.cir and sources it; load_seconds
// is set to the model loading time, or -1 when ngspice printed none
void source_preamble(spice::PipedNgspice& ngspice, const std::filesystem::path& folder, const std::string& name,
                     const std::string& preamble, double& load_seconds);

// Runs one probe and gives its record; a missing or failed record throws an
// Error naming the probe and the transcript
spice::Record run_probe(spice::PipedNgspice& ngspice, const std::string& text, const std::string& block,
                        const std::string& id);

// The measured separation must match the drawn one; else a ProbeFailure
void check_separation(const spice::Record& record, double separation);

}  // namespace flowell::flow
