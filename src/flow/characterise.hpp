// ----------------------------------------------------------------------------
// characterise.hpp    One cell at every corner, and its grid refinement
// ----------------------------------------------------------------------------
#pragma once

#include <string>
#include <vector>

namespace flowell::flow {

struct Options {
    std::string config_path  = "config/flowell.toml";
    std::string decks_folder = "decks";
    std::string grids_folder = "config/grids";
    std::string out_folder   = "build/cells";
    std::string run_folder   = "build/run";
    std::string cache_folder;    // FLOWELL_CACHE, else build/cache
    int         jobs = 1;
};

// Runs the sessions of every cell (of the configuration's cells when none is
// given) on one pool of options.jobs workers, the longest first, and writes
// OUT/CORNER/CELL.lib for every corner whose points all passed as soon as the
// cell's sessions are done; returns non-zero when a corner failed. A cell
// whose grid record holds a miss is left out, and says so. A signal to flowell
// stops every worker and throws spice::Interrupted, and no library is written
// after it.
int characterise(const Options& options, const std::vector<std::string>& cells);
int characterise(const Options& options, const std::string& cell);

// Writes GRIDS/CELL.toml from the kit's index, unless a signal throws
// spice::Interrupted first
int refine(const Options& options, const std::string& cell);

// The rendered deck of one session of a cell, every corner block in it, for
// the arc from related_pin (the first arc when empty)
std::string session_deck(const Options& options, const std::string& cell, const std::string& kind,
                         const std::string& related_pin = "");

}  // namespace flowell::flow
