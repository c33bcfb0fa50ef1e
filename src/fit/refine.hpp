// ----------------------------------------------------------------------------
// refine.hpp    Grid refinement against bilinear interpolation
// ----------------------------------------------------------------------------
#pragma once

#include <functional>
#include <map>
#include <string>
#include <utility>
#include <vector>

#include "fit/grid.hpp"

namespace flowell::fit {

// Values of every table (by name) at one (slew, load) point, in ns
using Sample    = std::map<std::string, double>;
using Point     = std::pair<double, double>;
using Simulator = std::function<std::vector<Sample>(const std::vector<Point>&)>;

struct RefineSettings {
    double target_pct  = 2.5;      // refine toward half the bound
    double target_ns   = 0.001;
    double bound_pct   = 5.0;      // a table is a miss only beyond the full bound
    double bound_ns    = 0.002;
    int    rounds      = 3;
    int    max_added   = 6;        // on each axis
};

// Simulates the grid and every rectangle's centre; where the centre misses
// the target, adds the midpoint on the axis whose one-dimensional error is
// larger, then probes the new rectangles again. The grid keeps its kit index.
Grid refine(const std::string& cell, const std::vector<double>& index_1, const std::vector<double>& index_2,
            const Simulator& simulate, const RefineSettings& settings);

}  // namespace flowell::fit
