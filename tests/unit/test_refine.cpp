// ----------------------------------------------------------------------------
// test_refine.cpp    Grid refinement on synthetic tables
// ----------------------------------------------------------------------------
#include <gtest/gtest.h>

#include <algorithm>
#include <functional>
#include <map>
#include <string>
#include <vector>

#include "common/error.hpp"
#include "fit/refine.hpp"

using flowell::fit::Grid;
using flowell::fit::Point;
using flowell::fit::refine;
using flowell::fit::RefineSettings;
using flowell::fit::Sample;
using flowell::fit::Simulator;

namespace {

using Surface = std::function<double(double slew, double load)>;

const char* const cell_name = "sky130_fd_sc_hd__lpflow_clkbufkapwr_1";
const char* const rise_name = "tt_027C_1v80 A>X cell_rise";
const char* const fall_name = "tt_027C_1v80 A>X cell_fall";

// ----------------------------------------------------------------------------
// Synthetic simulators
// ----------------------------------------------------------------------------

const std::vector<double> kit_slews = {0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5};
const std::vector<double> kit_loads = {0.0005, 0.00170445, 0.00581031, 0.0198068, 0.0675194, 0.230167, 0.784617};

Simulator simulator(const std::map<std::string, Surface>& tables)
{
    return [tables](const std::vector<Point>& points) {
        std::vector<Sample> samples;
        for (const auto& [slew, load] : points) {
            Sample sample;
            for (const auto& [name, surface] : tables)
                sample[name] = surface(slew, load);
            samples.push_back(sample);
        }
        return samples;
    };
}

double bilinear(double slew, double load)
{
    return 0.02 + 0.3 * slew + 2.0 * load + 4.0 * slew * load;
}

double steep(double slew, double)
{
    return 0.01 + 100.0 * slew * slew;
}

double steep_mirrored(double slew, double)
{
    return 0.01 + 100.0 * (1.6 - slew) * (1.6 - slew);
}

// centre error 0.01 q on the rectangle [0, 0.2] x [0, 0.1], against a centre value of base + 0.01 q
Surface quadratic(double base, double q)
{
    return [base, q](double slew, double) { return base + q * slew * slew; };
}

// curvature q_first on [0, 0.2] and q_second on [0.2, 0.4] of one axis, continuous at 0.2
double piecewise(double x, double q_first, double q_second)
{
    if (x <= 0.2)
        return 0.01 + q_first * x * x;
    return 0.01 + q_first * 0.04 + q_second * (x - 0.2) * (x - 0.2);
}

RefineSettings probe_only()
{
    RefineSettings settings;
    settings.rounds = 0;
    return settings;
}

bool holds_all(const std::vector<double>& axis, const std::vector<double>& subset)
{
    for (double value : subset)
        if (std::find(axis.begin(), axis.end(), value) == axis.end())
            return false;
    return true;
}

const flowell::fit::Probe& probe_of(const Grid& grid, const std::string& table)
{
    for (const auto& probe : grid.probes)
        if (probe.table == table)
            return probe;
    throw flowell::Error("no probe of " + table);
}

}  // namespace

// ----------------------------------------------------------------------------
// Exact tables
// ----------------------------------------------------------------------------

TEST(Refine, BilinearTableNeedsNoPoints)
{
    Grid grid = refine(cell_name, kit_slews, kit_loads, simulator({{rise_name, bilinear}, {fall_name, bilinear}}),
                       RefineSettings{});
    EXPECT_EQ(grid.rounds, 0);
    EXPECT_EQ(grid.index_1, kit_slews);
    EXPECT_EQ(grid.index_2, kit_loads);
    EXPECT_EQ(grid.kit_index_1, kit_slews);
    EXPECT_EQ(grid.kit_index_2, kit_loads);
    EXPECT_EQ(grid.cell, cell_name);
    ASSERT_EQ(grid.probes.size(), 2u);
    for (const auto& probe : grid.probes)
        EXPECT_LT(probe.bound_ratio, 0.01) << probe.table;
    EXPECT_FALSE(grid.misses());
}

// ----------------------------------------------------------------------------
// Axis choice
// ----------------------------------------------------------------------------

TEST(Refine, SlewCurvatureAddsOnlySlewPoints)
{
    Surface bent = [](double slew, double load) { return 0.02 + 2.0 * load + slew * slew; };
    Grid grid = refine(cell_name, kit_slews, kit_loads, simulator({{rise_name, bent}}), RefineSettings{});
    EXPECT_GE(grid.rounds, 1);
    EXPECT_GT(grid.index_1.size(), kit_slews.size());
    EXPECT_TRUE(holds_all(grid.index_1, kit_slews));
    EXPECT_TRUE(std::is_sorted(grid.index_1.begin(), grid.index_1.end()));
    EXPECT_EQ(grid.index_2, kit_loads);
    EXPECT_EQ(grid.kit_index_1, kit_slews);
}

TEST(Refine, LoadCurvatureAddsOnlyLoadPoints)
{
    Surface bent = [](double slew, double load) { return 0.02 + 0.3 * slew + 4.0 * load * load; };
    Grid grid = refine(cell_name, kit_slews, kit_loads, simulator({{rise_name, bent}}), RefineSettings{});
    EXPECT_GE(grid.rounds, 1);
    EXPECT_GT(grid.index_2.size(), kit_loads.size());
    EXPECT_TRUE(holds_all(grid.index_2, kit_loads));
    EXPECT_TRUE(std::is_sorted(grid.index_2.begin(), grid.index_2.end()));
    EXPECT_EQ(grid.index_1, kit_slews);
    EXPECT_EQ(grid.kit_index_2, kit_loads);
}

// ----------------------------------------------------------------------------
// Caps
// ----------------------------------------------------------------------------

// every kit interval misses in round 1, so its six midpoints fill the cap at once
TEST(Refine, SixPointsFillTheSlewCap)
{
    Grid grid = refine(cell_name, kit_slews, kit_loads, simulator({{rise_name, steep}}), RefineSettings{});
    EXPECT_EQ(grid.index_1.size(), kit_slews.size() + 6);
    EXPECT_EQ(grid.index_2, kit_loads);
    EXPECT_EQ(grid.rounds, 2);
}

// rounds add 1, 2 and 3 points: the cap of 3 rounds ends it
TEST(Refine, ThreeRoundsAtMost)
{
    RefineSettings settings;
    settings.max_added = 100;
    Grid grid = refine(cell_name, {0.0, 1.6}, {0.0005, 0.784617}, simulator({{rise_name, steep}}), settings);
    EXPECT_EQ(grid.rounds, 3);
    EXPECT_EQ(grid.index_1, (std::vector<double>{0.0, 0.2, 0.4, 0.6, 0.8, 1.0, 1.2, 1.6}));
    EXPECT_EQ(grid.index_2.size(), 2u);
}

TEST(Refine, TwoRoundsWhenSetToTwo)
{
    RefineSettings settings;
    settings.max_added = 100;
    settings.rounds    = 2;
    Grid grid = refine(cell_name, {0.0, 1.6}, {0.0005, 0.784617}, simulator({{rise_name, steep}}), settings);
    EXPECT_EQ(grid.rounds, 2);
    EXPECT_EQ(grid.index_1, (std::vector<double>{0.0, 0.4, 0.8, 1.2, 1.6}));
}

// with room for two points, round 2 takes the midpoint of the larger error
TEST(Refine, CapTakesTheLargerErrorLowFirst)
{
    RefineSettings settings;
    settings.max_added = 2;
    Grid grid = refine(cell_name, {0.0, 1.6}, {0.0005, 0.784617}, simulator({{rise_name, steep}}), settings);
    EXPECT_EQ(grid.index_1, (std::vector<double>{0.0, 0.4, 0.8, 1.6}));
    EXPECT_EQ(grid.rounds, 3);
}

TEST(Refine, CapTakesTheLargerErrorHighFirst)
{
    RefineSettings settings;
    settings.max_added = 2;
    Grid grid = refine(cell_name, {0.0, 1.6}, {0.0005, 0.784617}, simulator({{rise_name, steep_mirrored}}),
                       settings);
    EXPECT_EQ(grid.index_1, (std::vector<double>{0.0, 0.8, 1.2, 1.6}));
    EXPECT_EQ(grid.rounds, 3);
}

// ----------------------------------------------------------------------------
// Bound
// ----------------------------------------------------------------------------

// 2.02 ps against the 2 ps floor
TEST(Refine, JustPastTheFloorIsAMiss)
{
    Grid grid = refine(cell_name, {0.0, 0.2}, {0.0, 0.1}, simulator({{rise_name, quadratic(0.01, 0.202)}}),
                       probe_only());
    ASSERT_EQ(grid.probes.size(), 1u);
    const auto& probe = grid.probes[0];
    EXPECT_NEAR(probe.bound_ratio, 1.01, 1e-9);
    EXPECT_NEAR(probe.error_ps, 2.02, 1e-9);
    EXPECT_NEAR(probe.error_pct, 0.00202 / 0.01202 * 100.0, 1e-9);
    EXPECT_DOUBLE_EQ(probe.slew, 0.1);
    EXPECT_DOUBLE_EQ(probe.load, 0.05);
    EXPECT_TRUE(grid.misses());
    EXPECT_EQ(grid.missed_tables(), std::vector<std::string>{rise_name});
}

TEST(Refine, JustInsideTheFloorIsNoMiss)
{
    Grid grid = refine(cell_name, {0.0, 0.2}, {0.0, 0.1}, simulator({{rise_name, quadratic(0.01, 0.198)}}),
                       probe_only());
    ASSERT_EQ(grid.probes.size(), 1u);
    EXPECT_NEAR(grid.probes[0].bound_ratio, 0.99, 1e-9);
    EXPECT_FALSE(grid.misses());
    EXPECT_TRUE(grid.missed_tables().empty());
}

// q = 0.05 r / (0.01 - 0.0005 r) puts the ratio at r against 5% of the centre value
TEST(Refine, JustPastThePercentBoundIsAMiss)
{
    double q    = 0.05 * 1.01 / (0.01 - 0.0005 * 1.01);
    Grid   grid = refine(cell_name, {0.0, 0.2}, {0.0, 0.1}, simulator({{rise_name, quadratic(1.0, q)}}),
                         probe_only());
    ASSERT_EQ(grid.probes.size(), 1u);
    EXPECT_NEAR(grid.probes[0].bound_ratio, 1.01, 1e-9);
    EXPECT_NEAR(grid.probes[0].error_pct, 5.05, 1e-9);
    EXPECT_TRUE(grid.misses());
}

TEST(Refine, JustInsideThePercentBoundIsNoMiss)
{
    double q    = 0.05 * 0.99 / (0.01 - 0.0005 * 0.99);
    Grid   grid = refine(cell_name, {0.0, 0.2}, {0.0, 0.1}, simulator({{rise_name, quadratic(1.0, q)}}),
                         probe_only());
    ASSERT_EQ(grid.probes.size(), 1u);
    EXPECT_NEAR(grid.probes[0].bound_ratio, 0.99, 1e-9);
    EXPECT_FALSE(grid.misses());
}

// after three rounds the rectangle [0, 0.2] still errs by 1 ns on 1.01 ns
TEST(Refine, RefinedTableStillMissingIsNamed)
{
    Grid grid = refine(cell_name, {0.0, 1.6}, {0.0005, 0.784617},
                       simulator({{rise_name, steep}, {fall_name, bilinear}}), RefineSettings{});
    EXPECT_EQ(grid.rounds, 3);
    EXPECT_TRUE(grid.misses());
    EXPECT_EQ(grid.missed_tables(), std::vector<std::string>{rise_name});
    EXPECT_NEAR(probe_of(grid, rise_name).bound_ratio, 1.0 / 0.0505, 1e-6);
    EXPECT_DOUBLE_EQ(probe_of(grid, rise_name).slew, 0.1);
    EXPECT_LT(probe_of(grid, fall_name).bound_ratio, 0.01);
}

// ----------------------------------------------------------------------------
// Worst probe of each table
// ----------------------------------------------------------------------------

// rise: ratios 1.5 then 3; fall: ratios 4 then 1.333
TEST(Refine, WorstProbeAlongSlewEitherOrder)
{
    Surface later   = [](double slew, double) { return piecewise(slew, 0.3, 0.6); };
    Surface earlier = [](double slew, double) { return piecewise(slew, 0.8, 0.3); };
    Grid grid = refine(cell_name, {0.0, 0.2, 0.4}, {0.0, 0.1}, simulator({{rise_name, later}, {fall_name, earlier}}),
                       probe_only());
    ASSERT_EQ(grid.probes.size(), 2u);

    const auto& rise = probe_of(grid, rise_name);
    EXPECT_NEAR(rise.bound_ratio, 3.0, 1e-9);
    EXPECT_NEAR(rise.error_ps, 6.0, 1e-9);
    EXPECT_DOUBLE_EQ(rise.slew, 0.3);
    EXPECT_DOUBLE_EQ(rise.load, 0.05);

    const auto& fall = probe_of(grid, fall_name);
    EXPECT_NEAR(fall.bound_ratio, 4.0, 1e-9);
    EXPECT_NEAR(fall.error_ps, 8.0, 1e-9);
    EXPECT_DOUBLE_EQ(fall.slew, 0.1);
    EXPECT_DOUBLE_EQ(fall.load, 0.05);
}

TEST(Refine, WorstProbeAlongLoadEitherOrder)
{
    Surface later   = [](double, double load) { return piecewise(load, 0.3, 0.6); };
    Surface earlier = [](double, double load) { return piecewise(load, 0.8, 0.3); };
    Grid grid = refine(cell_name, {0.0, 0.1}, {0.0, 0.2, 0.4}, simulator({{rise_name, later}, {fall_name, earlier}}),
                       probe_only());
    ASSERT_EQ(grid.probes.size(), 2u);

    const auto& rise = probe_of(grid, rise_name);
    EXPECT_NEAR(rise.bound_ratio, 3.0, 1e-9);
    EXPECT_DOUBLE_EQ(rise.load, 0.3);
    EXPECT_DOUBLE_EQ(rise.slew, 0.05);

    const auto& fall = probe_of(grid, fall_name);
    EXPECT_NEAR(fall.bound_ratio, 4.0, 1e-9);
    EXPECT_DOUBLE_EQ(fall.load, 0.1);
    EXPECT_DOUBLE_EQ(fall.slew, 0.05);
}

// ----------------------------------------------------------------------------
// Faulty simulators
// ----------------------------------------------------------------------------

TEST(Refine, TooFewSamplesFail)
{
    Simulator full         = simulator({{rise_name, bilinear}});
    Simulator short_of_one = [full](const std::vector<Point>& points) {
        auto samples = full(points);
        samples.pop_back();
        return samples;
    };
    EXPECT_THROW(refine(cell_name, kit_slews, kit_loads, short_of_one, RefineSettings{}), flowell::Error);
}

TEST(Refine, TooManySamplesFail)
{
    Simulator full      = simulator({{rise_name, bilinear}});
    Simulator one_extra = [full](const std::vector<Point>& points) {
        auto samples = full(points);
        samples.push_back(samples.back());
        return samples;
    };
    EXPECT_THROW(refine(cell_name, kit_slews, kit_loads, one_extra, RefineSettings{}), flowell::Error);
}

TEST(Refine, SampleMissingATableFails)
{
    Simulator full    = simulator({{rise_name, bilinear}, {fall_name, bilinear}});
    Simulator missing = [full](const std::vector<Point>& points) {
        auto samples = full(points);
        samples[samples.size() / 2].erase(fall_name);
        return samples;
    };
    EXPECT_THROW(refine(cell_name, kit_slews, kit_loads, missing, RefineSettings{}), flowell::Error);
}

TEST(Refine, FirstSampleMissingATableFails)
{
    Simulator full    = simulator({{rise_name, bilinear}, {fall_name, bilinear}});
    Simulator missing = [full](const std::vector<Point>& points) {
        auto samples = full(points);
        samples.front().erase(rise_name);
        return samples;
    };
    EXPECT_THROW(refine(cell_name, kit_slews, kit_loads, missing, RefineSettings{}), flowell::Error);
}

TEST(Refine, SampleWithAnotherTableFails)
{
    Simulator full    = simulator({{rise_name, bilinear}, {fall_name, bilinear}});
    Simulator renamed = [full](const std::vector<Point>& points) {
        auto samples = full(points);
        auto& sample  = samples[samples.size() / 2];
        sample.erase(fall_name);
        sample["tt_027C_1v80 A>X fall_transition"] = 0.05;
        return samples;
    };
    EXPECT_THROW(refine(cell_name, kit_slews, kit_loads, renamed, RefineSettings{}), flowell::Error);
}

TEST(Refine, ShortAxisFails)
{
    Simulator full = simulator({{rise_name, bilinear}});
    EXPECT_THROW(refine(cell_name, {0.01}, kit_loads, full, RefineSettings{}), flowell::Error);
    EXPECT_THROW(refine(cell_name, kit_slews, {0.0005}, full, RefineSettings{}), flowell::Error);
}
