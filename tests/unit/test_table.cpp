// ----------------------------------------------------------------------------
// test_table.cpp    Bilinear table lookup and allowed error
// ----------------------------------------------------------------------------
#include <gtest/gtest.h>

#include "common/error.hpp"
#include "fit/table.hpp"

using flowell::fit::allowed_error;
using flowell::fit::interval;
using flowell::fit::Table;

namespace {

const double tolerance = 1e-12;

// rows and columns differ by unequal steps, so no value is f(x1) + g(x2)
Table uneven()
{
    Table table;
    table.index_1 = {0.01, 0.05, 0.25};
    table.index_2 = {0.001, 0.011, 0.051};
    table.values.resize(3, 3);
    table.values << 0.020, 0.035, 0.080,
                    0.030, 0.050, 0.110,
                    0.070, 0.100, 0.190;
    return table;
}

// v = 1 + 2 x1 + 3 x2 + 5 x1 x2 is exact under bilinear interpolation
Table plane()
{
    Table table;
    table.index_1 = {0.0, 1.0, 3.0};
    table.index_2 = {0.0, 2.0, 5.0};
    table.values.resize(3, 3);
    for (int i = 0; i < 3; ++i)
        for (int j = 0; j < 3; ++j) {
            double x1 = table.index_1[static_cast<size_t>(i)], x2 = table.index_2[static_cast<size_t>(j)];
            table.values(i, j) = 1 + 2 * x1 + 3 * x2 + 5 * x1 * x2;
        }
    return table;
}

}  // namespace

// ----------------------------------------------------------------------------
// Lookup between breakpoints
// ----------------------------------------------------------------------------

// u = 0.25, v = 0.5 in the first rectangle
TEST(Table, OffGridInTheFirstIntervals)
{
    EXPECT_NEAR(uneven().at(0.02, 0.006), 0.030625, tolerance);
}

// u = 0.75, v = 0.75: 0.0875 on column 1, 0.17 on column 2
TEST(Table, OffGridInTheLastIntervalOfBothAxes)
{
    EXPECT_NEAR(uneven().at(0.20, 0.041), 0.149375, tolerance);
}

// u = 0.75 in the first rows, v = 0.25 in the last columns
TEST(Table, OffGridFirstRowsLastColumns)
{
    EXPECT_NEAR(uneven().at(0.04, 0.021), 0.0603125, tolerance);
}

// u = 0.25 in the last rows, v = 0.25 in the first columns
TEST(Table, OffGridLastRowsFirstColumns)
{
    EXPECT_NEAR(uneven().at(0.10, 0.0035), 0.045625, tolerance);
}

TEST(Table, PlaneOffGridInTheLastInterval)
{
    EXPECT_NEAR(plane().at(2.0, 3.5), 1 + 4 + 10.5 + 35, tolerance);
}

TEST(Table, OnEveryGridPoint)
{
    Table table = uneven();
    for (int i = 0; i < 3; ++i)
        for (int j = 0; j < 3; ++j)
            EXPECT_NEAR(table.at(table.index_1[static_cast<size_t>(i)], table.index_2[static_cast<size_t>(j)]),
                        table.values(i, j), tolerance)
                << i << "," << j;
}

// ----------------------------------------------------------------------------
// Extrapolation
// ----------------------------------------------------------------------------

TEST(Table, BelowTheFirstSlew)
{
    EXPECT_NEAR(uneven().at(0.0, 0.001), 0.0175, tolerance);
}

TEST(Table, AboveTheLastSlew)
{
    EXPECT_NEAR(uneven().at(0.45, 0.051), 0.27, tolerance);
}

TEST(Table, BelowTheFirstLoad)
{
    EXPECT_NEAR(uneven().at(0.05, 0.0), 0.028, tolerance);
}

TEST(Table, AboveTheLastLoad)
{
    EXPECT_NEAR(uneven().at(0.25, 0.091), 0.28, tolerance);
}

// u = 2, v = 2 from the last rectangle
TEST(Table, BeyondBothLastEnds)
{
    EXPECT_NEAR(uneven().at(0.45, 0.091), 0.39, tolerance);
}

// u = -0.25, v = -0.1 from the first rectangle
TEST(Table, BeyondBothFirstEnds)
{
    EXPECT_NEAR(uneven().at(0.0, 0.0), 0.016125, tolerance);
}

// ----------------------------------------------------------------------------
// Intervals
// ----------------------------------------------------------------------------

TEST(Table, IntervalOnBreakpoints)
{
    std::vector<double> axis = {0.0, 1.0, 3.0, 6.0};
    EXPECT_EQ(interval(axis, 0.0), 0u);
    EXPECT_EQ(interval(axis, 1.0), 1u);
    EXPECT_EQ(interval(axis, 3.0), 2u);
    EXPECT_EQ(interval(axis, 6.0), 2u);
}

TEST(Table, IntervalBetweenBreakpoints)
{
    std::vector<double> axis = {0.0, 1.0, 3.0, 6.0};
    EXPECT_EQ(interval(axis, 0.5), 0u);
    EXPECT_EQ(interval(axis, 2.0), 1u);
    EXPECT_EQ(interval(axis, 4.5), 2u);
}

TEST(Table, IntervalBeyondBothEnds)
{
    std::vector<double> axis = {0.0, 1.0, 3.0, 6.0};
    EXPECT_EQ(interval(axis, -1.0), 0u);
    EXPECT_EQ(interval(axis, 10.0), 2u);

    std::vector<double> pair = {1.0, 2.0};
    EXPECT_EQ(interval(pair, 0.0), 0u);
    EXPECT_EQ(interval(pair, 1.5), 0u);
    EXPECT_EQ(interval(pair, 5.0), 0u);
}

TEST(Table, IntervalOfAShortAxisFails)
{
    EXPECT_THROW(interval({1.0}, 1.0), flowell::Error);
    EXPECT_THROW(interval({}, 0.0), flowell::Error);
}

// ----------------------------------------------------------------------------
// Malformed tables
// ----------------------------------------------------------------------------

TEST(Table, TooFewRowsFails)
{
    Table table = uneven();
    table.values.conservativeResize(2, 3);
    EXPECT_THROW(table.at(0.02, 0.006), flowell::Error);
}

TEST(Table, TooFewColumnsFails)
{
    Table table = uneven();
    table.values.conservativeResize(3, 2);
    EXPECT_THROW(table.at(0.02, 0.006), flowell::Error);
}

TEST(Table, TooManyRowsFails)
{
    Table table = uneven();
    table.values.conservativeResize(4, 3);
    table.values.row(3).setZero();
    EXPECT_THROW(table.at(0.02, 0.006), flowell::Error);
}

TEST(Table, SinglePointSlewAxisFails)
{
    Table table;
    table.index_1 = {0.01};
    table.index_2 = {0.001, 0.011};
    table.values.resize(1, 2);
    table.values << 0.02, 0.03;
    EXPECT_THROW(table.at(0.01, 0.005), flowell::Error);
}

TEST(Table, SinglePointLoadAxisFails)
{
    Table table;
    table.index_1 = {0.01, 0.05};
    table.index_2 = {0.001};
    table.values.resize(2, 1);
    table.values << 0.02, 0.03;
    EXPECT_THROW(table.at(0.02, 0.001), flowell::Error);
}

// ----------------------------------------------------------------------------
// Allowed error
// ----------------------------------------------------------------------------

TEST(Table, AllowedErrorShareWins)
{
    EXPECT_NEAR(allowed_error(1.0, 5.0, 0.002), 0.05, tolerance);
    EXPECT_NEAR(allowed_error(-1.0, 5.0, 0.002), 0.05, tolerance);
}

TEST(Table, AllowedErrorFloorWins)
{
    EXPECT_NEAR(allowed_error(0.02, 5.0, 0.002), 0.002, tolerance);
    EXPECT_NEAR(allowed_error(-0.02, 5.0, 0.002), 0.002, tolerance);
}

TEST(Table, AllowedErrorJustEitherSideOfTheCrossover)
{
    EXPECT_NEAR(allowed_error(0.041, 5.0, 0.002), 0.00205, tolerance);
    EXPECT_NEAR(allowed_error(0.039, 5.0, 0.002), 0.002, tolerance);
}
