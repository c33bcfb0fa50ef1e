// ----------------------------------------------------------------------------
// search.cpp    Bracket search of a constraint's boundary
// ----------------------------------------------------------------------------
#include "fit/search.hpp"

#include <algorithm>
#include <cmath>

#include "common/error.hpp"
#include "common/text.hpp"

namespace flowell::fit {

namespace {

std::string end_text(double value, bool held, const std::string& unit)
{
    return format_value(value) + " " + unit + (held ? " held" : " lost");
}

std::string optional_text(const std::optional<double>& value, const std::string& unit)
{
    return value ? format_value(*value) + " " + unit : "none";
}

void check_settings(const SearchSettings& settings)
{
    if (!(settings.first_step > 0) || !(settings.resolution > 0))
        throw Error("a search needs a positive first step and resolution");
    if (!(settings.lowest < settings.highest))
        throw Error("a search needs a range whose lower bound lies below its upper bound");
    if (settings.probes < 1)
        throw Error("a search needs at least one probe");
    if (!std::isfinite(settings.start))
        throw Error("a search needs a finite start");
}

}  // namespace

std::string bracket_failure(const Bracket& bracket, const std::string& unit)
{
    std::string ends = "lower end " + end_text(bracket.lower, bracket.lower_held, unit) + ", upper end "
                       + end_text(bracket.upper, bracket.upper_held, unit);
    if (!(bracket.lower <= bracket.upper))
        return "the bracket's ends are out of order: " + ends;
    if (bracket.lower_held && bracket.upper_held)
        return "both ends of the bracket hold: " + ends;
    if (!bracket.lower_held && !bracket.upper_held)
        return "both ends of the bracket are lost: " + ends;
    if (bracket.lower_held)
        return "the lower end holds and the upper end is lost: " + ends;
    return {};
}

std::string ends_text(const SearchResult& result, const std::string& unit)
{
    return "held end " + optional_text(result.held, unit) + ", lost end " + optional_text(result.lost, unit);
}

SearchResult bracket_search(const SearchSettings& settings, const std::function<bool(double)>& probe)
{
    check_settings(settings);
    SearchResult result;

    // one probe, unless the count is spent
    auto run = [&](double separation) -> std::optional<bool> {
        if (result.probes >= settings.probes)
            return std::nullopt;
        ++result.probes;
        bool held = probe(separation);
        if (held && (!result.held || separation < *result.held))
            result.held = separation;
        if (!held && (!result.lost || separation > *result.lost))
            result.lost = separation;
        return held;
    };
    auto fail = [&](const std::string& why) {
        result.found   = false;
        result.failure = why + "; " + ends_text(result, settings.unit);
        return result;
    };
    auto too_many = [&] { return fail("the search needs more than " + std::to_string(settings.probes) + " probes"); };

    // outward from the start, doubling the step
    double previous = std::clamp(settings.start, settings.lowest, settings.highest);
    bool   previous_held = *run(previous);
    double step          = settings.first_step;
    Bracket bracket;
    while (true) {
        double bound = previous_held ? settings.lowest : settings.highest;
        if (previous == bound)
            return fail(std::string("the search reached its ") + (previous_held ? "lower" : "upper") + " bound "
                        + format_value(bound) + " " + settings.unit + " with no "
                        + (previous_held ? "lost" : "held") + " end");

        double next = previous_held ? std::max(settings.lowest, previous - step)
                                    : std::min(settings.highest, previous + step);
        step *= 2;
        auto held = run(next);
        if (!held)
            return too_many();
        bracket = previous_held ? Bracket{next, *held, previous, previous_held}
                                : Bracket{previous, previous_held, next, *held};
        if (*held != previous_held)
            break;
        if (next == bound)
            return fail("the search reached its " + std::string(previous_held ? "lower" : "upper") + " bound; "
                        + bracket_failure(bracket, settings.unit));
        previous = next;
    }

    std::string wrong = bracket_failure(bracket, settings.unit);
    if (!wrong.empty())
        return fail(wrong);

    // bisection
    while (bracket.upper - bracket.lower > settings.resolution) {
        double middle = 0.5 * (bracket.lower + bracket.upper);
        auto   held   = run(middle);
        if (!held)
            return too_many();
        (*held ? bracket.upper : bracket.lower) = middle;
    }
    result.found = true;
    result.value = bracket.upper;
    result.held  = bracket.upper;
    result.lost  = bracket.lower;
    return result;
}

// ----------------------------------------------------------------------------
// Grid order and starts
// ----------------------------------------------------------------------------

std::vector<std::pair<size_t, size_t>> serpentine(size_t rows, size_t columns)
{
    std::vector<std::pair<size_t, size_t>> order;
    for (size_t row = 0; row < rows; ++row)
        for (size_t k = 0; k < columns; ++k)
            order.emplace_back(row, row % 2 == 0 ? k : columns - 1 - k);
    return order;
}

GridStart grid_start(const std::vector<std::vector<std::optional<double>>>& done, size_t row, size_t column,
                     const std::vector<double>& row_ramps, const std::vector<double>& column_ramps,
                     double table_start, double first_step, double step)
{
    double sum = 0, change = 0;
    int    count = 0;
    auto neighbour = [&](size_t other_row, size_t other_column, double ramp_change) {
        if (other_row >= done.size() || other_column >= done[other_row].size() || !done[other_row][other_column])
            return;
        sum += *done[other_row][other_column];
        change = std::max(change, std::abs(ramp_change));
        ++count;
    };
    if (row > 0)
        neighbour(row - 1, column, row_ramps.at(row) - row_ramps.at(row - 1));
    if (row + 1 < row_ramps.size())
        neighbour(row + 1, column, row_ramps.at(row) - row_ramps.at(row + 1));
    if (column > 0)
        neighbour(row, column - 1, column_ramps.at(column) - column_ramps.at(column - 1));
    if (column + 1 < column_ramps.size())
        neighbour(row, column + 1, column_ramps.at(column) - column_ramps.at(column + 1));

    if (count == 0)
        return {table_start, first_step};
    return {sum / count, std::max(step, 0.25 * change)};
}

}  // namespace flowell::fit
