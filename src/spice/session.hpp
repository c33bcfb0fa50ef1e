// ----------------------------------------------------------------------------
// session.hpp    One ngspice session of corner blocks
// ----------------------------------------------------------------------------
#pragma once

#include <filesystem>
#include <map>
#include <string>
#include <vector>

#include "spice/cache.hpp"
#include "spice/records.hpp"
#include "spice/template.hpp"

namespace flowell::spice {

struct PointPlan {
    std::string id;
    Fields      fields;
};

struct BlockPlan {
    std::string            name;    // the corner
    Fields                 fields;
    std::vector<PointPlan> points;
};

struct SessionPlan {
    std::string            name;    // also the deck's file name
    std::string            template_path;
    Fields                 fields;
    std::vector<BlockPlan> blocks;
    size_t                 point_weight = 1;    // points of other sessions a point costs, for the pool's order
};

// A session's size for the pool's order: its points over every block, each
// counted as plan.point_weight
size_t pool_size(const SessionPlan& plan);

struct SessionText {
    std::string              preamble;    // title and preamble parts
    std::vector<std::string> blocks;
    std::string              end;

    std::string deck(const std::vector<size_t>& blocks_in_deck) const;
};

SessionText render_session(const SessionPlan& plan);

struct SessionStats {
    int    blocks_simulated = 0;
    int    blocks_cached    = 0;
    int    points_simulated = 0;
    double seconds          = 0;
    double load_seconds     = 0;    // ngspice's netlist and model loading
    int    load_unknown     = 0;    // runs that printed no loading time
};

// Blocks found in the cache are not simulated. Any error line in the log, or a
// log that does not finish, fails the whole session with an exception that
// names the log; a failed point fails only its block. Every complete block of
// a run that did not finish is cached first, unless the log holds an error
// line. A run ended by a signal to flowell throws Interrupted.
std::map<std::string, BlockResult> run_session(const SessionPlan& plan, Cache& cache, IncludeDigest& digest,
                                               const std::filesystem::path& run_folder,
                                               SessionStats& stats);

// Every block of a plan simulated in run_folder, the cache left alone, as a
// check needs; an error line, or a log that does not finish, throws naming the
// log, whose path is returned in log_path, and a signal throws Interrupted
Log run_uncached(const SessionPlan& plan, const std::filesystem::path& run_folder, std::string& log_path);

}  // namespace flowell::spice
