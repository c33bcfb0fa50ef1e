// ----------------------------------------------------------------------------
// grid.hpp    A cell's refined index, as committed in config/grids
// ----------------------------------------------------------------------------
#pragma once

#include <string>
#include <vector>

namespace flowell::fit {

// The worst probe between grid points of one table at one corner
struct Probe {
    std::string table;          // "CORNER ARC GROUP", e.g. "tt_027C_1v80 A>X cell_rise"
    double      error_pct   = 0;
    double      error_ps    = 0;
    double      bound_ratio = 0;    // error over the full bound; above 1 is a miss
    double      slew        = 0;    // ns
    double      load        = 0;    // pF
};

struct Grid {
    std::string         cell;
    std::vector<double> index_1;    // ns
    std::vector<double> index_2;    // pF
    std::vector<double> kit_index_1;
    std::vector<double> kit_index_2;
    int                 rounds = 0;
    std::vector<Probe>  probes;

    bool misses() const;
    std::vector<std::string> missed_tables() const;
};

Grid read_grid(const std::string& path);
std::string write_grid(const Grid& grid, const std::string& generator_note);

}  // namespace flowell::fit
