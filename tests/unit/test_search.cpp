// ----------------------------------------------------------------------------
// test_search.cpp    Bracket search, grid order and starts
// ----------------------------------------------------------------------------
#include <gtest/gtest.h>

#include <optional>
#include <string>
#include <vector>

#include "common/error.hpp"
#include "common/text.hpp"
#include "fit/search.hpp"

using flowell::fit::Bracket;
using flowell::fit::bracket_failure;
using flowell::fit::bracket_search;
using flowell::fit::grid_start;
using flowell::fit::SearchResult;
using flowell::fit::SearchSettings;
using flowell::fit::serpentine;

namespace {

// The settings of a setup or hold search in ps: resolution 1, range 5 ns
SearchSettings settings_from(double start, double first_step)
{
    SearchSettings settings;
    settings.start      = start;
    settings.first_step = first_step;
    settings.resolution = 1;
    settings.lowest     = -5000;
    settings.highest    = 5000;
    settings.probes     = 16;
    return settings;
}

// A boundary: separations at or above it hold; every probe is kept
struct Boundary {
    double              at;
    std::vector<double> probes;

    bool operator()(double separation)
    {
        probes.push_back(separation);
        return separation >= at;
    }
};

bool contains(const std::string& text, const std::string& part)
{
    return text.find(part) != std::string::npos;
}

}  // namespace

// ----------------------------------------------------------------------------
// Brackets
// ----------------------------------------------------------------------------

TEST(SearchBracket, LostBelowHeldAboveIsABracket)
{
    EXPECT_EQ(bracket_failure({10, false, 20, true}, "ps"), "");
}

TEST(SearchBracket, TwoHeldEndsFailNamingBothEnds)
{
    std::string why = bracket_failure({10, true, 20, true}, "ps");
    EXPECT_TRUE(contains(why, "both ends of the bracket hold")) << why;
    EXPECT_TRUE(contains(why, "lower end 10 ps held")) << why;
    EXPECT_TRUE(contains(why, "upper end 20 ps held")) << why;
}

TEST(SearchBracket, TwoLostEndsFailNamingBothEnds)
{
    std::string why = bracket_failure({-30, false, -10, false}, "ps");
    EXPECT_TRUE(contains(why, "both ends of the bracket are lost")) << why;
    EXPECT_TRUE(contains(why, "lower end -30 ps lost")) << why;
    EXPECT_TRUE(contains(why, "upper end -10 ps lost")) << why;
}

TEST(SearchBracket, HeldBelowLostAboveFails)
{
    std::string why = bracket_failure({10, true, 20, false}, "ps");
    EXPECT_TRUE(contains(why, "the lower end holds and the upper end is lost")) << why;
}

// ----------------------------------------------------------------------------
// Searches
// ----------------------------------------------------------------------------

TEST(SearchRun, LostFirstProbeDoesNotFailTheSearch)
{
    Boundary     boundary{37.3, {}};
    SearchResult result = bracket_search(settings_from(0, 50), std::ref(boundary));
    ASSERT_TRUE(result.found) << result.failure;
    EXPECT_LT(boundary.probes.front(), 37.3);    // the start itself was lost
    EXPECT_GE(result.value, 37.3);
    EXPECT_LE(result.value - 37.3, 1.0);
    EXPECT_LE(*result.held - *result.lost, 1.0);
    EXPECT_EQ(result.value, *result.held);
}

TEST(SearchRun, HeldFirstProbeStepsDown)
{
    Boundary     boundary{-12.2, {}};
    SearchResult result = bracket_search(settings_from(0, 10), std::ref(boundary));
    ASSERT_TRUE(result.found) << result.failure;
    EXPECT_EQ(boundary.probes[1], -10);
    EXPECT_EQ(boundary.probes[2], -30);    // the step doubles
    EXPECT_GE(result.value, -12.2);
    EXPECT_LE(result.value + 12.2, 1.0);
}

TEST(SearchRun, GrowsFromANeighbour200psAway)
{
    Boundary     boundary{300, {}};
    SearchResult result = bracket_search(settings_from(100, 10), std::ref(boundary));
    ASSERT_TRUE(result.found) << result.failure;
    std::vector<double> growth(boundary.probes.begin(), boundary.probes.begin() + 6);
    EXPECT_EQ(growth, (std::vector<double>{100, 110, 130, 170, 250, 410}));
    EXPECT_GE(result.value, 300);
    EXPECT_LE(result.value - 300, 1.0);
    EXPECT_LE(result.probes, 16);
    EXPECT_EQ(result.probes, static_cast<int>(boundary.probes.size()));
}

TEST(SearchRun, ASeventeenthProbeFailsNamingBothEnds)
{
    // 3 ps steps pass 1,000 ps at the tenth probe (1,533 ps), and bisecting
    // their last 768 ps to 1 ps takes ten more
    Boundary       boundary{1000, {}};
    SearchSettings settings = settings_from(0, 3);
    SearchResult   result   = bracket_search(settings, std::ref(boundary));
    EXPECT_FALSE(result.found);
    EXPECT_EQ(result.probes, 16);
    EXPECT_EQ(boundary.probes.size(), 16u);
    EXPECT_TRUE(contains(result.failure, "needs more than 16 probes")) << result.failure;
    EXPECT_TRUE(contains(result.failure, "held end " + flowell::format_value(*result.held))) << result.failure;
    EXPECT_TRUE(contains(result.failure, "lost end " + flowell::format_value(*result.lost))) << result.failure;

    // it fails with one probe less than it needs and converges with all 20
    Boundary fewer{1000, {}};
    settings.probes = 19;
    EXPECT_FALSE(bracket_search(settings, std::ref(fewer)).found);
    settings.probes = 20;
    Boundary enough{1000, {}};
    EXPECT_TRUE(bracket_search(settings, std::ref(enough)).found);
    EXPECT_EQ(enough.probes.size(), 20u);
}

TEST(SearchRun, GrowthClampedAtTheBoundConvergesThere)
{
    // a width: the range runs from the resolution, and the boundary lies
    // between the bound and the first step down
    SearchSettings settings = settings_from(16.7, 50);
    settings.lowest         = 1;
    Boundary     boundary{3.4, {}};
    SearchResult result = bracket_search(settings, std::ref(boundary));
    ASSERT_TRUE(result.found) << result.failure;
    EXPECT_EQ(boundary.probes[1], 1);    // clamped, not 16.7 - 50
    EXPECT_GE(result.value, 3.4);
    EXPECT_LE(result.value - 3.4, 1.0);
}

TEST(SearchRun, GrowthClampedAtTheBoundFailsThere)
{
    SearchSettings settings = settings_from(4000, 300);
    Boundary       boundary{6000, {}};    // nothing in range holds
    SearchResult   result = bracket_search(settings, std::ref(boundary));
    EXPECT_FALSE(result.found);
    EXPECT_EQ(boundary.probes.back(), 5000);    // the bound itself was probed
    EXPECT_TRUE(contains(result.failure, "reached its upper bound")) << result.failure;
    EXPECT_TRUE(contains(result.failure, "both ends of the bracket are lost")) << result.failure;
    EXPECT_TRUE(contains(result.failure, "lower end 4900 ps lost")) << result.failure;
    EXPECT_TRUE(contains(result.failure, "upper end 5000 ps lost")) << result.failure;
    EXPECT_TRUE(contains(result.failure, "held end none, lost end 5000 ps")) << result.failure;
}

TEST(SearchRun, TwoHeldEndsAtTheLowerBoundFail)
{
    SearchSettings settings = settings_from(-4990, 50);
    Boundary       boundary{-7000, {}};    // everything in range holds
    SearchResult   result = bracket_search(settings, std::ref(boundary));
    EXPECT_FALSE(result.found);
    EXPECT_EQ(boundary.probes, (std::vector<double>{-4990, -5000}));
    EXPECT_TRUE(contains(result.failure, "both ends of the bracket hold")) << result.failure;
    EXPECT_TRUE(contains(result.failure, "lower end -5000 ps held, upper end -4990 ps held")) << result.failure;
}

TEST(SearchRun, StartAtABoundThatHoldsFails)
{
    SearchSettings settings = settings_from(1, 50);
    settings.lowest         = 1;
    Boundary     boundary{0, {}};
    SearchResult result = bracket_search(settings, std::ref(boundary));
    EXPECT_FALSE(result.found);
    EXPECT_EQ(result.probes, 1);
    EXPECT_TRUE(contains(result.failure, "reached its lower bound 1 ps with no lost end")) << result.failure;
}

TEST(SearchRun, StartOutsideTheRangeIsClamped)
{
    Boundary boundary{4990, {}};
    bracket_search(settings_from(9000, 50), std::ref(boundary));
    EXPECT_EQ(boundary.probes.front(), 5000);
}

TEST(SearchRun, ProbeFaultsPassThrough)
{
    EXPECT_THROW(bracket_search(settings_from(0, 50), [](double) -> bool { throw std::runtime_error("fault"); }),
                 std::runtime_error);
}

TEST(SearchRun, SettingsWithoutAStepAreAnError)
{
    EXPECT_THROW(bracket_search(settings_from(0, 0), [](double) { return true; }), flowell::Error);
}

// ----------------------------------------------------------------------------
// Grid order and starts
// ----------------------------------------------------------------------------

TEST(SearchGrid, SerpentineOrderOfThreeByThree)
{
    using Points = std::vector<std::pair<size_t, size_t>>;
    EXPECT_EQ(serpentine(3, 3), (Points{{0, 0}, {0, 1}, {0, 2}, {1, 2}, {1, 1}, {1, 0}, {2, 0}, {2, 1}, {2, 2}}));
    EXPECT_EQ(serpentine(3, 1), (Points{{0, 0}, {1, 0}, {2, 0}}));
}

TEST(SearchGrid, FirstPointStartsAtTheTableStart)
{
    std::vector<std::vector<std::optional<double>>> done(3, std::vector<std::optional<double>>(3));
    auto start = grid_start(done, 0, 0, {16.7, 833, 2500}, {16.7, 833, 2500}, 0, 50, 10);
    EXPECT_EQ(start.start, 0);
    EXPECT_EQ(start.first_step, 50);
}

TEST(SearchGrid, OneNeighbourGivesItsResultAndAQuarterOfTheRampChange)
{
    std::vector<std::vector<std::optional<double>>> done(3, std::vector<std::optional<double>>(3));
    done[0][0] = 6.25;
    auto start = grid_start(done, 0, 1, {16.7, 833.3, 2500}, {16.7, 833.3, 2500}, 0, 50, 10);
    EXPECT_DOUBLE_EQ(start.start, 6.25);
    EXPECT_DOUBLE_EQ(start.first_step, 0.25 * (833.3 - 16.7));

    // a change of ramp smaller than four steps gives the step
    auto near = grid_start(done, 0, 1, {16.7, 833.3, 2500}, {16.7, 30, 2500}, 0, 50, 10);
    EXPECT_DOUBLE_EQ(near.first_step, 10);
}

TEST(SearchGrid, UnequalNeighboursInBothOrders)
{
    std::vector<double> rows = {16.7, 833.3, 2500}, columns = {16.7, 833.3, 2500};
    std::vector<std::vector<std::optional<double>>> done(3, std::vector<std::optional<double>>(3));

    // (1, 1) after (0, 1) and (1, 2)
    done[0][1] = 110;
    done[1][2] = -2;
    auto first = grid_start(done, 1, 1, rows, columns, 0, 50, 10);
    std::swap(done[0][1], done[1][2]);
    auto second = grid_start(done, 1, 1, rows, columns, 0, 50, 10);
    EXPECT_DOUBLE_EQ(first.start, 54);
    EXPECT_DOUBLE_EQ(second.start, 54);

    // the larger change of ramp sets the step, whichever neighbour has it
    EXPECT_DOUBLE_EQ(first.first_step, 0.25 * (2500 - 833.3));
    EXPECT_DOUBLE_EQ(second.first_step, 0.25 * (2500 - 833.3));
    auto rows_first = grid_start(done, 1, 1, columns, {16.7, 833.3, 900}, 0, 50, 10);
    EXPECT_DOUBLE_EQ(rows_first.first_step, 0.25 * (833.3 - 16.7));
}
