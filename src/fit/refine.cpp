// ----------------------------------------------------------------------------
// refine.cpp    Grid refinement against bilinear interpolation
// ----------------------------------------------------------------------------
#include "fit/refine.hpp"

#include <algorithm>
#include <cmath>
#include <set>

#include "common/error.hpp"
#include "common/text.hpp"
#include "fit/table.hpp"

namespace flowell::fit {

namespace {

class Samples {
public:
    explicit Samples(const Simulator& simulate) : simulate_(simulate) {}

    void need(const Point& point) { if (known_.count(point) == 0) wanted_.insert(point); }

    void run()
    {
        if (wanted_.empty())
            return;
        std::vector<Point> points(wanted_.begin(), wanted_.end());
        auto samples = simulate_(points);
        if (samples.size() != points.size())
            throw Error("refine: the simulator returned " + std::to_string(samples.size()) + " samples for "
                        + std::to_string(points.size()) + " points");
        for (size_t i = 0; i < points.size(); ++i) {
            if (!names_.empty() && samples[i].size() != names_.size())
                throw Error("refine: a sample holds a different set of tables");
            if (names_.empty())
                for (const auto& [name, value] : samples[i])
                    names_.push_back(name);
            known_[points[i]] = samples[i];
        }
        wanted_.clear();
    }

    double at(const Point& point, const std::string& name) const
    {
        auto sample = known_.find(point);
        if (sample == known_.end())
            throw Error("refine: a point was used before it was simulated");
        auto value = sample->second.find(name);
        if (value == sample->second.end())
            throw Error("refine: table " + name + " is missing at a point");
        return value->second;
    }

    const std::vector<std::string>& names() const { return names_; }

private:
    const Simulator&        simulate_;
    std::map<Point, Sample> known_;
    std::set<Point>         wanted_;
    std::vector<std::string> names_;
};

// rounded to the six digits the grid file and Liberty keep, so the point
// probed is the point written
double midpoint(double a, double b)
{
    return std::stod(format_value(0.5 * (a + b)));
}

// Error of the centre against the mean of the four corners, as a share of the allowed error
struct CentreError {
    double      ratio = 0;
    double      error = 0;
    double      value = 0;
    std::string table;
};

CentreError centre_error(const Samples& samples, const std::string& name, double s0, double s1, double c0,
                         double c1, double percent, double floor)
{
    double corners = 0.25 * (samples.at({s0, c0}, name) + samples.at({s1, c0}, name)
                             + samples.at({s0, c1}, name) + samples.at({s1, c1}, name));
    double centre  = samples.at({midpoint(s0, s1), midpoint(c0, c1)}, name);
    CentreError result;
    result.error = corners - centre;
    result.value = centre;
    result.ratio = std::abs(result.error) / allowed_error(centre, percent, floor);
    result.table = name;
    return result;
}

}  // namespace

Grid refine(const std::string& cell, const std::vector<double>& index_1, const std::vector<double>& index_2,
            const Simulator& simulate, const RefineSettings& settings)
{
    Grid grid;
    grid.cell        = cell;
    grid.index_1     = index_1;
    grid.index_2     = index_2;
    grid.kit_index_1 = index_1;
    grid.kit_index_2 = index_2;
    if (index_1.size() < 2 || index_2.size() < 2)
        throw Error("refine: each axis needs two breakpoints");

    Samples samples(simulate);
    int     added_1 = 0;
    int     added_2 = 0;

    auto probe_all = [&]() {
        for (size_t i = 0; i < grid.index_1.size(); ++i)
            for (size_t j = 0; j < grid.index_2.size(); ++j) {
                samples.need({grid.index_1[i], grid.index_2[j]});
                if (i + 1 < grid.index_1.size() && j + 1 < grid.index_2.size())
                    samples.need({midpoint(grid.index_1[i], grid.index_1[i + 1]),
                                  midpoint(grid.index_2[j], grid.index_2[j + 1])});
            }
        samples.run();
    };

    for (int round = 1; round <= settings.rounds; ++round) {
        probe_all();

        // rectangles whose centre misses the target
        struct Rectangle { size_t i, j; };
        std::vector<Rectangle> failing;
        for (size_t i = 0; i + 1 < grid.index_1.size(); ++i)
            for (size_t j = 0; j + 1 < grid.index_2.size(); ++j)
                for (const auto& name : samples.names())
                    if (centre_error(samples, name, grid.index_1[i], grid.index_1[i + 1], grid.index_2[j],
                                     grid.index_2[j + 1], settings.target_pct, settings.target_ns).ratio > 1.0) {
                        failing.push_back({i, j});
                        break;
                    }
        if (failing.empty())
            break;
        grid.rounds = round;

        // one-dimensional errors at the edge midpoints
        for (const auto& r : failing) {
            double s0 = grid.index_1[r.i], s1 = grid.index_1[r.i + 1];
            double c0 = grid.index_2[r.j], c1 = grid.index_2[r.j + 1];
            samples.need({midpoint(s0, s1), c0});
            samples.need({midpoint(s0, s1), c1});
            samples.need({s0, midpoint(c0, c1)});
            samples.need({s1, midpoint(c0, c1)});
        }
        samples.run();

        std::map<double, double> candidates_1;    // midpoint, largest error ratio
        std::map<double, double> candidates_2;
        for (const auto& r : failing) {
            double s0 = grid.index_1[r.i], s1 = grid.index_1[r.i + 1];
            double c0 = grid.index_2[r.j], c1 = grid.index_2[r.j + 1];
            double sm = midpoint(s0, s1), cm = midpoint(c0, c1);
            double error_1 = 0, error_2 = 0;
            for (const auto& name : samples.names()) {
                for (double c : {c0, c1}) {
                    double mid = samples.at({sm, c}, name);
                    double line = 0.5 * (samples.at({s0, c}, name) + samples.at({s1, c}, name));
                    error_1 = std::max(error_1, std::abs(line - mid)
                                                    / allowed_error(mid, settings.target_pct, settings.target_ns));
                }
                for (double s : {s0, s1}) {
                    double mid = samples.at({s, cm}, name);
                    double line = 0.5 * (samples.at({s, c0}, name) + samples.at({s, c1}, name));
                    error_2 = std::max(error_2, std::abs(line - mid)
                                                    / allowed_error(mid, settings.target_pct, settings.target_ns));
                }
            }
            if (error_1 >= error_2)
                candidates_1[sm] = std::max(candidates_1[sm], error_1);
            else
                candidates_2[cm] = std::max(candidates_2[cm], error_2);
        }

        // the largest errors first, up to the cap of each axis
        auto insert = [&](std::map<double, double>& candidates, std::vector<double>& axis, int& added) {
            std::vector<std::pair<double, double>> ranked;
            for (const auto& [value, error] : candidates)
                ranked.emplace_back(error, value);
            std::sort(ranked.begin(), ranked.end(), std::greater<>());
            int inserted = 0;
            for (const auto& [error, value] : ranked) {
                if (added >= settings.max_added)
                    break;
                axis.push_back(value);
                ++added;
                ++inserted;
            }
            std::sort(axis.begin(), axis.end());
            return inserted;
        };
        int inserted = insert(candidates_1, grid.index_1, added_1) + insert(candidates_2, grid.index_2, added_2);
        if (inserted == 0)
            break;
    }

    // final probes of every rectangle against the full bound
    probe_all();
    if (samples.names().empty())
        throw Error("refine: the simulator returned no tables for " + cell);
    for (const auto& name : samples.names()) {
        Probe worst;
        worst.table = name;
        worst.bound_ratio = -1;
        for (size_t i = 0; i + 1 < grid.index_1.size(); ++i)
            for (size_t j = 0; j + 1 < grid.index_2.size(); ++j) {
                double s0 = grid.index_1[i], s1 = grid.index_1[i + 1];
                double c0 = grid.index_2[j], c1 = grid.index_2[j + 1];
                CentreError e = centre_error(samples, name, s0, s1, c0, c1, settings.bound_pct, settings.bound_ns);
                if (e.ratio > worst.bound_ratio) {
                    worst.bound_ratio = e.ratio;
                    worst.error_ps    = std::abs(e.error) * 1000.0;
                    worst.error_pct   = e.value != 0 ? std::abs(e.error / e.value) * 100.0 : 0.0;
                    worst.slew        = midpoint(s0, s1);
                    worst.load        = midpoint(c0, c1);
                }
            }
        grid.probes.push_back(worst);
    }
    return grid;
}

}  // namespace flowell::fit
