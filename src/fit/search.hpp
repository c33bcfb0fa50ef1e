// ----------------------------------------------------------------------------
// search.hpp    Bracket search of a constraint's boundary
// ----------------------------------------------------------------------------
#pragma once

#include <cstddef>
#include <functional>
#include <optional>
#include <string>
#include <utility>
#include <vector>

namespace flowell::fit {

// A larger separation is always the easier side: it holds where a smaller
// one may be lost. Every value is in one unit, which messages name.
struct SearchSettings {
    double      start      = 0;
    double      first_step = 0;
    double      resolution = 0;    // the bracket's width at the end
    double      lowest     = 0;    // every probe lies in [lowest, highest]
    double      highest    = 0;
    int         probes     = 0;    // most probes a search may take
    std::string unit       = "ps";
};

// Two probes of a search, lower below upper
struct Bracket {
    double lower      = 0;
    bool   lower_held = false;
    double upper      = 0;
    bool   upper_held = false;
};

struct SearchResult {
    bool                  found = false;
    double                value = 0;    // the held end
    std::optional<double> held;         // the smallest held separation probed
    std::optional<double> lost;         // the largest lost one below it
    int                   probes = 0;
    std::string           failure;      // names both ends, or empty
};

// Empty when the lower end is lost and the upper end holds, else why not,
// naming both ends
std::string bracket_failure(const Bracket& bracket, const std::string& unit);

// The first probe at the start, then steps outward (down from a held probe,
// up from a lost one) that double each time, clamped to the range, until one
// end holds and one is lost; then bisection until the ends lie within the
// resolution. The held end is the result. A search that reaches a bound
// without a bracket, or would need more probes than allowed, fails naming
// both ends. probe(separation) gives true where the separation holds; what
// it throws passes through.
SearchResult bracket_search(const SearchSettings& settings, const std::function<bool(double)>& probe);

// Text of both ends of a result, as failures give them
std::string ends_text(const SearchResult& result, const std::string& unit);

// ----------------------------------------------------------------------------
// Grid order and starts
// ----------------------------------------------------------------------------

// (row, column) of a grid in serpentine order: the first row left to right,
// the next right to left, and so on
std::vector<std::pair<size_t, size_t>> serpentine(size_t rows, size_t columns);

struct GridStart {
    double start      = 0;
    double first_step = 0;
};

// The start of one grid point's search. Where grid neighbours (one step along
// a row or a column) already hold a result, it is their mean, and the first
// step is the larger of step and a quarter of the largest change in ramp time
// from such a neighbour. Without one, the search starts at table_start with
// first_step. done holds each point's result, by row then column.
GridStart grid_start(const std::vector<std::vector<std::optional<double>>>& done, size_t row, size_t column,
                     const std::vector<double>& row_ramps, const std::vector<double>& column_ramps,
                     double table_start, double first_step, double step);

}  // namespace flowell::fit
