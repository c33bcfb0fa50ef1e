// ----------------------------------------------------------------------------
// test_check_ccs.cpp    CCS readback and playback of written vectors
// ----------------------------------------------------------------------------
#include <gtest/gtest.h>

#include <cmath>
#include <filesystem>
#include <regex>
#include <sstream>
#include <string>
#include <vector>

#include "check/ccs.hpp"
#include "check/playback.hpp"
#include "common/error.hpp"
#include "common/files.hpp"
#include "common/text.hpp"
#include "liberty/parser.hpp"
#include "one_corner_config.hpp"
#include "scratch.hpp"
#include "spice/records.hpp"
#include "spice/session.hpp"

namespace fs = std::filesystem;

using flowell::Error;
using flowell::check::CurrentVector;
using flowell::check::PlayedVector;
using flowell::check::VectorPlace;
using flowell::check::VectorResult;
using flowell::liberty::Group;

namespace {

const std::string cell_name   = "sky130_fd_sc_hd__lpflow_clkbufkapwr_1";
const std::string corner_name = "tt_027C_1v80";
const std::string fixture     = "tests/cases/check/ccs_clkbufkapwr_1.lib";

// First vector of each edge, and the rise vector of the fourth load, by a
// text only each holds
const std::string first_rise  = "0.0335386, 0.0355171";
const std::string first_fall  = "0.0439276, 0.0446608";
const std::string fourth_rise = "0.0382397, 0.0451138";

bool contains(const std::string& text, const std::string& part)
{
    return text.find(part) != std::string::npos;
}

std::string fixture_text()
{
    return flowell::read_file(fixture);
}

// The text with its one occurrence of from replaced
std::string replaced(const std::string& text, const std::string& from, const std::string& to)
{
    size_t at = text.find(from);
    EXPECT_NE(at, std::string::npos) << from;
    EXPECT_EQ(text.find(from, at + 1), std::string::npos) << from;
    if (at == std::string::npos)
        return text;
    return text.substr(0, at) + to + text.substr(at + from.size());
}

// The first occurrence of from replaced inside the group that holds marker,
// from the last header before the marker to the group's closing brace
std::string replaced_in(const std::string& text, const std::string& header, const std::string& marker,
                        const std::string& from, const std::string& to)
{
    size_t at = text.find(marker);
    EXPECT_NE(at, std::string::npos) << marker;
    EXPECT_EQ(text.find(marker, at + 1), std::string::npos) << marker;
    size_t start = text.rfind(header, at);
    size_t end   = text.find('}', at);
    size_t found = text.find(from, start);
    EXPECT_TRUE(start != std::string::npos && found != std::string::npos && found < end) << from;
    if (start == std::string::npos || found == std::string::npos || found >= end)
        return text;
    return text.substr(0, found) + to + text.substr(found + from.size());
}

// The whole group that holds marker removed
std::string removed_group(const std::string& text, const std::string& header, const std::string& marker)
{
    size_t at    = text.find(marker);
    size_t start = text.rfind(header, at);
    size_t end   = text.find('}', at);
    EXPECT_NE(at, std::string::npos) << marker;
    start = text.rfind('\n', start);
    return text.substr(0, start) + text.substr(end + 1);
}

flowell::check::EdgeCurrents edge_of(const std::string& text, bool rising)
{
    Group library = flowell::liberty::parse(text, "ccs_case.lib");
    return flowell::check::read_edge_currents(library, library.group("cell", cell_name), "A", "X", rising,
                                              corner_name);
}

std::string edge_error(const std::string& text, bool rising = true)
{
    try {
        edge_of(text, rising);
    } catch (const Error& error) {
        return error.what();
    }
    return "no error";
}

flowell::check::ReceiverTables receiver_of(const std::string& text)
{
    Group library = flowell::liberty::parse(text, "ccs_case.lib");
    return flowell::check::read_receiver_tables(library, library.group("cell", cell_name), "A", corner_name);
}

std::string receiver_error(const std::string& text)
{
    try {
        receiver_of(text);
    } catch (const Error& error) {
        return error.what();
    }
    return "no error";
}

// An error of the vector readback names the cell, the arc and the corner
void expect_named(const std::string& error, const std::string& part)
{
    EXPECT_TRUE(contains(error, "cell " + cell_name + " arc A>X corner " + corner_name)) << error;
    EXPECT_TRUE(contains(error, part)) << error;
}

}  // namespace

// ----------------------------------------------------------------------------
// Vectors read back
// ----------------------------------------------------------------------------

TEST(CheckCcsRead, EveryGridPointHasItsVector)
{
    for (bool rising : {true, false}) {
        auto edge = edge_of(fixture_text(), rising);
        EXPECT_EQ(edge.arc, "A>X");
        ASSERT_EQ(edge.vectors.size(), 4u);
        ASSERT_EQ(edge.delay.index_2.size(), 4u);
        for (size_t k = 0; k < 4; ++k) {
            const CurrentVector& vector = edge.vectors[k];
            EXPECT_EQ(vector.row, 0u);
            EXPECT_EQ(vector.column, k);
            EXPECT_DOUBLE_EQ(vector.slew, 0.01);
            EXPECT_DOUBLE_EQ(vector.load, edge.delay.index_2[k]);
            EXPECT_DOUBLE_EQ(vector.reference_time, 0.0083333);
            EXPECT_EQ(vector.times.size(), vector.currents.size());
            for (double current : vector.currents)
                EXPECT_EQ(current > 0, rising);
        }
    }
    auto rise = edge_of(fixture_text(), true);
    EXPECT_DOUBLE_EQ(rise.vectors[0].times.front(), 0.0335386);
    EXPECT_DOUBLE_EQ(rise.vectors[0].currents.front(), 0.0408051);
    EXPECT_DOUBLE_EQ(rise.delay.values(0, 3), 0.108421);
}

TEST(CheckCcsRead, MissingGroupOfEitherEdgeFails)
{
    std::string text = replaced(fixture_text(), "output_current_rise ()", "output_current_rose ()");
    expect_named(edge_error(text, true), "has no output_current_rise");
    EXPECT_EQ(edge_error(text, false), "no error");

    text = replaced(fixture_text(), "output_current_fall ()", "output_current_fell ()");
    expect_named(edge_error(text, false), "has no output_current_fall");
    EXPECT_EQ(edge_error(text, true), "no error");
}

TEST(CheckCcsRead, MissingTimingGroupFails)
{
    std::string text = replaced(fixture_text(), "related_pin : \"A\";\n                timing_sense",
                                "related_pin : \"B\";\n                timing_sense");
    EXPECT_TRUE(contains(edge_error(text), "arc A>X has no timing group")) << edge_error(text);
}

TEST(CheckCcsRead, TemplateMustExistWithItsThreeVariablesInOrder)
{
    std::string text = replaced(fixture_text(), "output_current_template (\"flowell_current\")",
                                "output_current_template (\"other_current\")");
    expect_named(edge_error(text), "names output_current_template flowell_current");

    text = replaced(fixture_text(), "output_current_template (\"flowell_current\")",
                    "lu_table_template (\"flowell_current\")");
    expect_named(edge_error(text), "names output_current_template flowell_current");

    text = replaced(fixture_text(),
                    "variable_1 : input_net_transition;\n        variable_2 : total_output_net_capacitance;\n        "
                    "variable_3 : time;",
                    "variable_1 : total_output_net_capacitance;\n        variable_2 : input_net_transition;\n        "
                    "variable_3 : time;");
    EXPECT_TRUE(contains(edge_error(text), "must have variable_1 input_net_transition")) << edge_error(text);

    text = replaced(fixture_text(), "        variable_3 : time;\n", "");
    EXPECT_TRUE(contains(edge_error(text), "must have variable_3 time")) << edge_error(text);
}

TEST(CheckCcsRead, MissingOrGarbledReferenceTimeFails)
{
    std::string text = replaced_in(fixture_text(), "vector (", first_rise, "reference_time : 0.0083333;\n", "");
    expect_named(edge_error(text), "(slew 0.01 load 0.0005) has no reference_time");

    text = replaced_in(fixture_text(), "vector (", first_rise, "reference_time : 0.0083333;",
                       "reference_time : 8.3ps;");
    expect_named(edge_error(text), "reference_time '8.3ps' is not a number");

    text = replaced_in(fixture_text(), "vector (", first_fall, "reference_time : 0.0083333;",
                       "reference_time : 0.0083333;\n reference_time : 0.0083333;");
    expect_named(edge_error(text, false), "has reference_time twice");
}

TEST(CheckCcsRead, MissingIndexOrValuesFails)
{
    for (const char* attribute : {"index_1", "index_2", "index_3", "values"}) {
        std::string text = fixture_text();
        size_t at    = text.find(fourth_rise);
        size_t start = text.rfind("vector (", at);
        size_t from  = text.find(std::string(attribute) + " (", start);
        size_t end   = text.find(";\n", from);
        text.erase(from, end + 1 - from);
        std::string error = edge_error(text);
        expect_named(error, std::string("has no ") + attribute);
        EXPECT_TRUE(contains(error, "vector on line")) << error;
    }
}

TEST(CheckCcsRead, GarbledIndexOrValuesFails)
{
    std::string text = replaced(fixture_text(), first_rise, "0.0335386, early");
    expect_named(edge_error(text), "'early' is not a number");

    text = replaced_in(fixture_text(), "vector (", first_rise, "values (\"0.0408051,", "values (\"0.04o8051,");
    expect_named(edge_error(text), "'0.04o8051' is not a number");

    text = replaced_in(fixture_text(), "vector (", first_rise, "index_1 (\"0.01\")", "index_1 (\"\")");
    expect_named(edge_error(text), "index_1 is empty");

    text = replaced_in(fixture_text(), "vector (", first_rise, "index_2 (\"0.0005\")", "index_2 (\"0.0005\", \"0.001\")");
    expect_named(edge_error(text), "index_2 on line");
}

TEST(CheckCcsRead, IndexOfTwoSlewsOrTwoLoadsFails)
{
    std::string text = replaced_in(fixture_text(), "vector (", first_rise, "index_1 (\"0.01\")", "index_1 (\"0.01, 0.02\")");
    expect_named(edge_error(text), "has 2 slews and 1 loads, not one of each");

    text = replaced_in(fixture_text(), "vector (", first_fall, "index_2 (\"0.0005\")", "index_2 (\"0.0005, 0.001\")");
    expect_named(edge_error(text, false), "has 1 slews and 2 loads, not one of each");
}

TEST(CheckCcsRead, TimesThatDoNotIncreaseFail)
{
    std::string text = replaced(fixture_text(), first_rise, "0.0355171, 0.0335386");
    expect_named(edge_error(text), "(slew 0.01 load 0.0005): its index_3 times do not increase");

    text = replaced(fixture_text(), first_rise, "0.0335386, 0.0335386");
    expect_named(edge_error(text), "times do not increase");

    text = replaced(fixture_text(), first_rise, "-0.0335386, 0.0355171");
    expect_named(edge_error(text), "starts before 0");
}

TEST(CheckCcsRead, ValuesUnlikeTheTimesFail)
{
    std::string text = replaced_in(fixture_text(), "vector (", first_rise, "values (\"0.0408051, ", "values (\"");
    expect_named(edge_error(text), "(slew 0.01 load 0.0005) has 17 values for 18 times");

    text = replaced_in(fixture_text(), "vector (", first_rise, "values (\"0.0408051, ", "values (\"0.0408051, 0.05, ");
    expect_named(edge_error(text), "has 19 values for 18 times");
}

TEST(CheckCcsRead, VectorOffTheGridFails)
{
    std::string text = replaced_in(fixture_text(), "vector (", fourth_rise, "index_2 (\"0.00809106\")",
                                   "index_2 (\"0.008\")");
    expect_named(edge_error(text), "(slew 0.01 load 0.008) is not a point of the cell_rise table");

    text = replaced_in(fixture_text(), "vector (", first_fall, "index_1 (\"0.01\")", "index_1 (\"0.02\")");
    expect_named(edge_error(text, false), "(slew 0.02 load 0.0005) is not a point of the cell_fall table");
}

TEST(CheckCcsRead, PointWithoutAVectorFails)
{
    std::string text = removed_group(fixture_text(), "vector (", fourth_rise);
    expect_named(edge_error(text), "output_current_rise has no vector at slew 0.01 load 0.00809106");
    EXPECT_EQ(edge_error(text, false), "no error");
}

TEST(CheckCcsRead, TwoVectorsOfOnePointFail)
{
    std::string text = replaced_in(fixture_text(), "vector (", fourth_rise, "index_2 (\"0.00809106\")",
                                   "index_2 (\"0.0005\")");
    expect_named(edge_error(text), "(slew 0.01 load 0.0005) repeats the vector of its point");
}

TEST(CheckCcsRead, OtherGroupInsideTheEdgeFails)
{
    std::string text = replaced_in(fixture_text(), "vector (", first_rise, "vector (\"flowell_current\")",
                                   "table (\"flowell_current\")");
    expect_named(edge_error(text), "is not a vector");
}

// ----------------------------------------------------------------------------
// Receiver tables read back
// ----------------------------------------------------------------------------

TEST(CheckCcsReceiver, FourTablesAreRead)
{
    auto tables = receiver_of(fixture_text());
    EXPECT_EQ(tables.first_rise.index.size(), 9u);
    EXPECT_DOUBLE_EQ(tables.first_rise.values.front(), 0.00134697);
    EXPECT_DOUBLE_EQ(tables.first_fall.values.front(), 0.00124368);
    EXPECT_DOUBLE_EQ(tables.second_rise.values.front(), 0.00145105);
    EXPECT_DOUBLE_EQ(tables.second_fall.values.back(), 0.00195448);
    EXPECT_EQ(&tables.first(true), &tables.first_rise);
    EXPECT_EQ(&tables.second(false), &tables.second_fall);
}

TEST(CheckCcsReceiver, MissingGroupFails)
{
    std::string text = replaced(fixture_text(), "receiver_capacitance () {", "receiver_capacity () {");
    std::string error = receiver_error(text);
    EXPECT_TRUE(contains(error, "cell " + cell_name + " pin A corner " + corner_name + " has no receiver_capacitance"))
        << error;
}

TEST(CheckCcsReceiver, MissingTableOfEachKindFails)
{
    for (const char* type : {"receiver_capacitance1_rise", "receiver_capacitance1_fall", "receiver_capacitance2_rise",
                             "receiver_capacitance2_fall"}) {
        std::string text  = replaced(fixture_text(), std::string(type) + " (", "other_table (");
        std::string error = receiver_error(text);
        EXPECT_TRUE(contains(error, std::string("pin A corner ") + corner_name + " has no " + type)) << error;
    }
}

TEST(CheckCcsReceiver, TemplateMustExistWithOneSlewVariable)
{
    std::string text = replaced(fixture_text(), "lu_table_template (\"flowell_receiver\")",
                                "lu_table_template (\"other_receiver\")");
    EXPECT_TRUE(contains(receiver_error(text), "names lu_table_template flowell_receiver")) << receiver_error(text);

    text = replaced(fixture_text(), "lu_table_template (\"flowell_receiver\") {\n        variable_1 : input_net_transition;",
                    "lu_table_template (\"flowell_receiver\") {\n        variable_1 : total_output_net_capacitance;");
    EXPECT_TRUE(contains(receiver_error(text), "must have variable_1 input_net_transition")) << receiver_error(text);

    text = replaced(fixture_text(), "lu_table_template (\"flowell_receiver\") {\n        variable_1 : input_net_transition;",
                    "lu_table_template (\"flowell_receiver\") {\n        variable_1 : input_net_transition;\n"
                    "        variable_2 : total_output_net_capacitance;");
    EXPECT_TRUE(contains(receiver_error(text), "has a variable_2, beyond its 1")) << receiver_error(text);
}

TEST(CheckCcsReceiver, MissingOrGarbledAttributeFails)
{
    const std::string c2_rise = "0.00145105, 0.001563";
    std::string text = replaced_in(fixture_text(), "receiver_capacitance2_rise", c2_rise,
                                   "index_1 (\"0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, "
                                   "1.07537, 1.5\");",
                                   "");
    EXPECT_TRUE(contains(receiver_error(text), "receiver_capacitance2_rise on line")) << receiver_error(text);
    EXPECT_TRUE(contains(receiver_error(text), "has no index_1")) << receiver_error(text);

    text = replaced(fixture_text(), c2_rise, "0.00145105, two");
    EXPECT_TRUE(contains(receiver_error(text), "'two' is not a number")) << receiver_error(text);

    text = replaced(fixture_text(), c2_rise, "0.001563");
    EXPECT_TRUE(contains(receiver_error(text), "has 8 values for 9 slews")) << receiver_error(text);

    text = replaced(fixture_text(), c2_rise, "0.00145105, -0.001563");
    EXPECT_TRUE(contains(receiver_error(text), "is not a positive capacitance")) << receiver_error(text);

    text = replaced_in(fixture_text(), "receiver_capacitance1_fall", "0.00124368, 0.00127451", "0.0230506, 0.0531329",
                       "0.0531329, 0.0230506");
    EXPECT_TRUE(contains(receiver_error(text), "receiver_capacitance1_fall")) << receiver_error(text);
    EXPECT_TRUE(contains(receiver_error(text), "its index_1 does not increase")) << receiver_error(text);

    text = replaced_in(fixture_text(), "receiver_capacitance1_fall", "0.00124368, 0.00127451", "index_1 (",
                       "index_2 (\"0.01\");\n index_1 (");
    EXPECT_TRUE(contains(receiver_error(text), "has an index_2")) << receiver_error(text);
}

// ----------------------------------------------------------------------------
// Interpolation of a receiver table
// ----------------------------------------------------------------------------

namespace {

// Every entry differs, and so does every slope
flowell::liberty::ReceiverTable uneven_table()
{
    return {{0.01, 0.05, 0.2, 1.5}, {0.0011, 0.0014, 0.0019, 0.0012}};
}

double interpolated(double slew)
{
    return flowell::check::interpolate_receiver(uneven_table(), slew, "case");
}

}  // namespace

TEST(CheckCcsInterpolate, EntriesComeBackExactly)
{
    auto table = uneven_table();
    for (size_t k = 0; k < table.index.size(); ++k)
        EXPECT_DOUBLE_EQ(interpolated(table.index[k]), table.values[k]);
}

TEST(CheckCcsInterpolate, OffTheGridIsLinearBetweenItsNeighbours)
{
    EXPECT_NEAR(interpolated(0.02), 0.0011 + 0.25 * 0.0003, 1e-15);
    EXPECT_NEAR(interpolated(0.125), 0.0014 + 0.5 * 0.0005, 1e-15);
}

TEST(CheckCcsInterpolate, LastIntervalUsesItsOwnSlope)
{
    EXPECT_NEAR(interpolated(0.85), 0.0019 - 0.5 * 0.0007, 1e-15);
    EXPECT_NEAR(interpolated(1.4), 0.0019 + (1.2 / 1.3) * (0.0012 - 0.0019), 1e-15);
}

TEST(CheckCcsInterpolate, SlewOutsideTheIndexFails)
{
    for (double slew : {0.0099, 1.5001, -1.0, std::nan("")}) {
        try {
            interpolated(slew);
            ADD_FAILURE() << slew << " gave no error";
        } catch (const Error& error) {
            EXPECT_TRUE(contains(error.what(), "case: slew")) << error.what();
            EXPECT_TRUE(contains(error.what(), "lies outside the index 0.01 to 1.5")) << error.what();
        }
    }
}

// ----------------------------------------------------------------------------
// One vector judged
// ----------------------------------------------------------------------------

namespace {

VectorPlace rise_place()
{
    return {corner_name, "A>X", true, 0.01, 0.005};
}

// A vector that crossed at reference_time + delay with the given charge
VectorResult judged(double written_delay, double played_delay, double target, double played_charge)
{
    PlayedVector played;
    played.crossed = true;
    played.t_mid   = 10e-12 + played_delay;
    played.charge  = played_charge;
    return flowell::check::judge_vector(rise_place(), played, written_delay, 10e-12, target);
}

}  // namespace

TEST(CheckPlaybackJudge, DelayJustPastFivePercentFailsAndJustInsidePasses)
{
    double delay = 100e-12;    // 5% is 5 ps, above the 2 ps floor
    for (double error : {5.01e-12, -5.01e-12, 4.99e-12, -4.99e-12}) {
        VectorResult result = judged(delay, delay + error, 1e-14, 1e-14);
        EXPECT_NEAR(result.delay_bound, 5e-12, 1e-24);
        EXPECT_EQ(result.pass(), std::abs(error) < 5e-12) << error;
        EXPECT_EQ(result.delay_pass(), std::abs(error) < 5e-12) << error;
        EXPECT_TRUE(result.charge_pass());
    }
}

TEST(CheckPlaybackJudge, TwoPicosecondFloorJustPastFailsAndJustInsidePasses)
{
    double delay = 20e-12;    // 5% is 1 ps, so the 2 ps floor holds
    for (double error : {2.01e-12, -2.01e-12, 1.99e-12, -1.99e-12}) {
        VectorResult result = judged(delay, delay + error, 1e-14, 1e-14);
        EXPECT_NEAR(result.delay_bound, 2e-12, 1e-24);
        EXPECT_EQ(result.pass(), std::abs(error) < 2e-12) << error;
    }
}

TEST(CheckPlaybackJudge, ChargeJustPastTwoPercentFailsAndJustInsidePasses)
{
    double target = 9e-15;
    for (double share : {0.0201, -0.0201, 0.0199, -0.0199}) {
        VectorResult result = judged(50e-12, 50e-12, target, target * (1 + share));
        EXPECT_NEAR(result.charge_error_pct, 100 * std::abs(share), 1e-9);
        EXPECT_EQ(result.charge_pass(), std::abs(share) < 0.02) << share;
        EXPECT_EQ(result.pass(), std::abs(share) < 0.02) << share;
    }

    // a falling output's target and charge are negative
    VectorResult falling = judged(50e-12, 50e-12, -target, -target * 1.0199);
    EXPECT_TRUE(falling.pass());
    falling = judged(50e-12, 50e-12, -target, -target * 1.0201);
    EXPECT_FALSE(falling.pass());
}

TEST(CheckPlaybackJudge, SwappedEdgeFails)
{
    // the other edge's vector: its charge has the wrong sign and the output
    // never passes its threshold in this edge's direction
    PlayedVector played;
    played.crossed = false;
    played.charge  = -9e-15;
    VectorResult result = flowell::check::judge_vector(rise_place(), played, 50e-12, 10e-12, 9e-15);
    EXPECT_FALSE(result.crossed);
    EXPECT_FALSE(result.delay_pass());
    EXPECT_FALSE(result.pass());
    EXPECT_NEAR(result.charge_error_pct, 200.0, 1e-9);
}

TEST(CheckPlaybackJudge, DoubledValuesFail)
{
    EXPECT_FALSE(judged(50e-12, 100e-12, 9e-15, 9e-15).pass());    // delay doubled
    EXPECT_FALSE(judged(50e-12, 50e-12, 9e-15, 18e-15).pass());    // current doubled
    EXPECT_FALSE(judged(50e-12, 25e-12, 9e-15, 9e-15).pass());     // written delay doubled
    EXPECT_TRUE(judged(50e-12, 50e-12, 9e-15, 9e-15).pass());
}

TEST(CheckPlaybackJudge, NonFiniteOrZeroInputsThrow)
{
    EXPECT_THROW(judged(std::nan(""), 50e-12, 9e-15, 9e-15), Error);
    EXPECT_THROW(judged(50e-12, 50e-12, 0.0, 9e-15), Error);
    EXPECT_THROW(judged(50e-12, 50e-12, 9e-15, std::nan("")), Error);
    EXPECT_THROW(judged(50e-12, std::nan(""), 9e-15, 9e-15), Error);
}

// ----------------------------------------------------------------------------
// Summaries and printing
// ----------------------------------------------------------------------------

namespace {

VectorResult at_point(double load, double written_delay, double played_delay, double charge_error)
{
    VectorPlace place = rise_place();
    place.load        = load;
    PlayedVector played;
    played.crossed = true;
    played.t_mid   = played_delay;
    played.charge  = 1e-14 * (1 + charge_error);
    return flowell::check::judge_vector(place, played, written_delay, 0.0, 1e-14);
}

}  // namespace

TEST(CheckPlaybackSummary, WorstDelayIsTheLargestShareOfItsBoundInEitherOrder)
{
    // the first error is larger in picoseconds, the second against its bound
    VectorResult large = at_point(0.001, 1000e-12, 1010e-12, 0.001);    // 10 ps of 50 ps
    VectorResult small = at_point(0.002, 20e-12, 21.5e-12, 0.001);      // 1.5 ps of 2 ps
    for (bool swapped : {false, true}) {
        std::vector<VectorResult> results = swapped ? std::vector<VectorResult>{small, large}
                                                    : std::vector<VectorResult>{large, small};
        auto summaries = flowell::check::summarise(results);
        ASSERT_EQ(summaries.size(), 1u);
        EXPECT_EQ(summaries[0].vectors, 2u);
        EXPECT_EQ(summaries[0].failed, 0u);
        ASSERT_GE(summaries[0].worst_delay, 0);
        EXPECT_DOUBLE_EQ(results[static_cast<size_t>(summaries[0].worst_delay)].place.load, 0.002) << swapped;
    }
}

TEST(CheckPlaybackSummary, WorstChargeIsTheLargestErrorInEitherOrder)
{
    VectorResult low  = at_point(0.001, 50e-12, 50e-12, -0.012);
    VectorResult high = at_point(0.002, 50e-12, 50e-12, 0.015);
    for (bool swapped : {false, true}) {
        std::vector<VectorResult> results = swapped ? std::vector<VectorResult>{high, low}
                                                    : std::vector<VectorResult>{low, high};
        auto summaries = flowell::check::summarise(results);
        ASSERT_EQ(summaries.size(), 1u);
        EXPECT_DOUBLE_EQ(results[static_cast<size_t>(summaries[0].worst_charge)].place.load, 0.002) << swapped;
    }
}

TEST(CheckPlaybackSummary, EdgesAndCornersAreSummarisedApart)
{
    VectorResult rise = at_point(0.001, 50e-12, 50e-12, 0.0);
    VectorResult fall = rise;
    fall.place.rising = false;
    VectorResult other = rise;
    other.place.corner = "tt_125C_1v80";
    auto summaries = flowell::check::summarise({rise, fall, other, rise});
    ASSERT_EQ(summaries.size(), 3u);
    EXPECT_EQ(summaries[0].vectors, 2u);
    EXPECT_FALSE(summaries[1].rising);
    EXPECT_EQ(summaries[2].corner, "tt_125C_1v80");
}

TEST(CheckPlaybackSummary, VectorThatNeverCrossedCountsAsFailedButNotAsWorstDelay)
{
    VectorResult crossed = at_point(0.001, 50e-12, 50.5e-12, 0.0);
    VectorResult lost    = at_point(0.002, 50e-12, 500e-12, 0.0);
    lost.crossed         = false;
    auto summaries = flowell::check::summarise({lost, crossed});
    ASSERT_EQ(summaries.size(), 1u);
    EXPECT_EQ(summaries[0].failed, 1u);
    EXPECT_EQ(summaries[0].worst_delay, 1);
}

namespace {

flowell::check::ReceiverRow passing_receiver()
{
    flowell::check::ReceiverRow row;
    row.cell            = cell_name;
    row.corner          = corner_name;
    row.pin             = "A";
    row.drive           = {15000.0, 0.0230506, "15k_first"};
    row.pass            = true;
    row.transistor      = {10e-12, 12e-12, 15e-12, 18e-12, 25e-12};
    row.model           = row.transistor;
    row.delay_error_pct = 0;
    row.tail_error_pct  = 0;
    return row;
}

std::string printed(const flowell::check::PlaybackReport& report, bool& pass)
{
    std::ostringstream out;
    pass = flowell::check::print_report(report, out);
    return out.str();
}

}  // namespace

TEST(CheckPlaybackPrint, PassingReportEndsWithPass)
{
    flowell::check::PlaybackReport report;
    report.cell      = cell_name;
    report.vectors   = {at_point(0.001, 50e-12, 50.5e-12, 0.004), at_point(0.002, 60e-12, 60e-12, -0.011)};
    report.receivers = {passing_receiver()};
    bool        pass = false;
    std::string text = printed(report, pass);
    EXPECT_TRUE(pass) << text;
    EXPECT_TRUE(contains(text, "playback " + cell_name + " " + corner_name + " A>X rise: 2 vectors, worst delay "
                                   "error +0.5 ps (1.000% of 50 ps, bound 2.5 ps) at slew 0.01 load 0.001, worst "
                                   "charge error 1.100% (bound 2%) at slew 0.01 load 0.002, pass"))
        << text;
    EXPECT_TRUE(contains(text, "receiver " + cell_name + " " + corner_name
                                   + " A rise through 15 kohm from 0.0230506 ns: "))
        << text;
    EXPECT_TRUE(contains(text, "playback " + cell_name + ": 2 vectors, 0 missed; 1 receiver rows, 0 failed; PASS\n"))
        << text;
}

TEST(CheckPlaybackPrint, MissLineNamesCellCornerArcEdgeAndPoint)
{
    flowell::check::PlaybackReport report;
    report.cell      = cell_name;
    report.vectors   = {at_point(0.001, 50e-12, 50e-12, 0.0), at_point(0.002, 50e-12, 53e-12, 0.03)};
    report.receivers = {passing_receiver()};
    bool        pass = true;
    std::string text = printed(report, pass);
    EXPECT_FALSE(pass);
    EXPECT_TRUE(contains(text, "playback " + cell_name + " " + corner_name
                                   + " A>X rise slew 0.01 load 0.002: MISS delay and charge: played delay 53 ps "
                                     "against cell_rise 50 ps, error +3 ps (bound 2.5 ps); charge error 3.000%"))
        << text;
    EXPECT_TRUE(contains(text, "1 of 2 missed, FAIL")) << text;
    EXPECT_TRUE(contains(text, "2 vectors, 1 missed; 1 receiver rows, 0 failed; FAIL")) << text;
    EXPECT_FALSE(contains(text, "load 0.001: MISS")) << text;
}

TEST(CheckPlaybackPrint, VectorThatNeverCrossesSaysSo)
{
    VectorResult lost = at_point(0.001, 50e-12, 50e-12, -2.0);
    lost.crossed      = false;
    lost.place.rising = false;
    EXPECT_EQ(flowell::check::miss_line(cell_name, lost),
              "playback " + cell_name + " " + corner_name
                  + " A>X fall slew 0.01 load 0.001: MISS, the played output never crosses 50% falling; charge error "
                    "200.000% (bound 2%)");
}

TEST(CheckPlaybackPrint, ReportWithoutVectorsOrReceiverRowsFails)
{
    flowell::check::PlaybackReport report;
    report.cell      = cell_name;
    report.receivers = {passing_receiver()};
    bool pass = true;
    EXPECT_TRUE(contains(printed(report, pass), "0 vectors, 0 missed; 1 receiver rows, 0 failed; FAIL"));
    EXPECT_FALSE(pass);

    report.receivers.clear();
    report.vectors = {at_point(0.001, 50e-12, 50e-12, 0.0)};
    EXPECT_TRUE(contains(printed(report, pass), "1 vectors, 0 missed; 0 receiver rows, 0 failed; FAIL"));
    EXPECT_FALSE(pass);
}

TEST(CheckPlaybackPrint, FailedReceiverRowFailsTheVerdict)
{
    flowell::check::PlaybackReport report;
    report.cell    = cell_name;
    report.vectors = {at_point(0.001, 50e-12, 50e-12, 0.0)};
    auto row       = passing_receiver();
    row.pass       = false;
    row.failure    = "cell X pin A corner Y receiver_capacitance1_rise: slew 2 lies outside the index 0.01 to 1.5";
    report.receivers = {row};
    bool        pass = true;
    std::string text = printed(report, pass);
    EXPECT_FALSE(pass);
    EXPECT_TRUE(contains(text, "A rise through 15 kohm from 0.0230506 ns: FAIL, cell X pin A corner Y "
                               "receiver_capacitance1_rise: slew 2 lies outside"))
        << text;
}

// ----------------------------------------------------------------------------
// The played current
// ----------------------------------------------------------------------------

namespace {

std::vector<double> numbers_of(const std::string& text)
{
    std::vector<double> numbers;
    for (const auto& word : flowell::split_whitespace(text))
        numbers.push_back(flowell::parse_number(word).value());
    return numbers;
}

CurrentVector vector_of(std::vector<double> times, std::vector<double> currents)
{
    CurrentVector vector;
    vector.times    = std::move(times);
    vector.currents = std::move(currents);
    return vector;
}

}  // namespace

TEST(CheckPlaybackPwl, ZeroBeforeTheFirstTimeAndAfterTheLast)
{
    double window  = 0;
    auto   numbers = numbers_of(flowell::check::current_pwl(vector_of({1, 2, 4}, {1, 2, 1}), 1e-9, 1e-3, window));
    std::vector<double> expected = {0, 0, 0.999e-9, 0, 1e-9, 1e-3, 2e-9, 2e-3, 4e-9, 1e-3, 4.001e-9, 0};
    ASSERT_EQ(numbers.size(), expected.size());
    for (size_t k = 0; k < expected.size(); ++k)
        EXPECT_NEAR(numbers[k], expected[k], 1e-18) << k;
    for (size_t k = 2; k < numbers.size(); k += 2)
        EXPECT_GT(numbers[k], numbers[k - 2]) << k;
    EXPECT_NEAR(window, 4.15e-9, 1e-18);
}

TEST(CheckPlaybackPwl, VectorStartingAtZeroOrWithinTheStepStillIncreases)
{
    double window  = 0;
    auto   numbers = numbers_of(flowell::check::current_pwl(vector_of({0, 1}, {1, 1}), 1e-9, 1e-3, window));
    std::vector<double> expected = {0, 1e-3, 1e-9, 1e-3, 1.001e-9, 0};
    ASSERT_EQ(numbers.size(), expected.size());
    for (size_t k = 0; k < expected.size(); ++k)
        EXPECT_NEAR(numbers[k], expected[k], 1e-18) << k;

    numbers = numbers_of(flowell::check::current_pwl(vector_of({0.0005, 1}, {1, 1}), 1e-9, 1e-3, window));
    expected = {0, 0, 0.0005e-9, 1e-3, 1e-9, 1e-3, 1.0009995e-9, 0};
    ASSERT_EQ(numbers.size(), expected.size());
    for (size_t k = 0; k < expected.size(); ++k)
        EXPECT_NEAR(numbers[k], expected[k], 1e-18) << k;
}

TEST(CheckPlaybackPwl, UnorderedOrShortVectorThrows)
{
    double window = 0;
    EXPECT_THROW(flowell::check::current_pwl(vector_of({1, 1}, {1, 1}), 1e-9, 1e-3, window), Error);
    EXPECT_THROW(flowell::check::current_pwl(vector_of({2, 1}, {1, 1}), 1e-9, 1e-3, window), Error);
    EXPECT_THROW(flowell::check::current_pwl(vector_of({1}, {1}), 1e-9, 1e-3, window), Error);
    EXPECT_THROW(flowell::check::current_pwl(vector_of({1, 2}, {1}), 1e-9, 1e-3, window), Error);
    EXPECT_THROW(flowell::check::current_pwl(vector_of({-1, 2}, {1, 1}), 1e-9, 1e-3, window), Error);
}

TEST(CheckPlaybackRecord, CrossedMustBeZeroOrOne)
{
    flowell::spice::Record record;
    record.block  = corner_name;
    record.id     = "A_X_rise_0_0";
    record.status = "ok";
    record.values = {{"crossed", 1}, {"t_mid", 3e-11}, {"q", 9e-16}};
    PlayedVector played = flowell::check::played_vector(record);
    EXPECT_TRUE(played.crossed);
    EXPECT_DOUBLE_EQ(played.t_mid, 3e-11);
    EXPECT_DOUBLE_EQ(played.charge, 9e-16);

    record.values["crossed"] = 0.5;
    EXPECT_THROW(flowell::check::played_vector(record), Error);

    record.values = {{"crossed", 1}, {"q", 9e-16}};
    EXPECT_THROW(flowell::check::played_vector(record), Error);
    record.values = {{"crossed", 0}, {"q", 9e-16}};
    EXPECT_FALSE(flowell::check::played_vector(record).crossed);
    record.values = {{"crossed", 0}};
    EXPECT_THROW(flowell::check::played_vector(record), Error);
}

// ----------------------------------------------------------------------------
// Through ngspice: a constant current into its load
// ----------------------------------------------------------------------------

namespace {

// 20 uA from 0.1 ns to 0.6 ns into 5 fF: C·ΔV at 1.8 V is 9 fC, so the
// output passes 50% after 9 fC / (2 × 20 uA) = 225 ps
const double constant_load  = 0.005e-12;
const double constant_amps  = 20e-6;
const double constant_start = 0.1e-9;
const double constant_stop  = 0.6e-9;
const double constant_swing = 1.8;

flowell::check::PlaybackPoint constant_point(const std::string& id, bool rising, double sign)
{
    flowell::check::PlaybackPoint point;
    point.id           = id;
    point.vector       = vector_of({0.1, 0.6}, {sign * 0.02, sign * 0.02});
    point.load_farads  = constant_load;
    point.start_volts  = rising ? 0.0 : constant_swing;
    point.level_volts  = 0.5 * constant_swing;
    point.rising       = rising;
    point.time_unit    = 1e-9;
    point.current_unit = 1e-3;
    return point;
}

}  // namespace

TEST(CheckPlaybackNgspice, ConstantCurrentCrossesHalfTheSwingAtHalfTheChargeTime)
{
    flowell::test::ScratchFolder scratch;
    flowell::check::PlaybackBlock block;
    block.corner = corner_name;
    block.points = {constant_point("rise", true, 1), constant_point("fall", false, -1),
                    constant_point("wrong_sign", true, -1)};
    auto        plan = flowell::check::playback_session(cell_name, "decks", {block});
    std::string log_name;
    auto        log     = flowell::spice::run_uncached(plan, scratch.path(), log_name);
    auto        checked = flowell::spice::check_block(corner_name, {"rise", "fall", "wrong_sign"}, log.records);
    ASSERT_TRUE(checked.ok()) << checked.failure;

    double by_hand = constant_load * constant_swing / (2 * constant_amps);
    EXPECT_NEAR(by_hand, 225e-12, 1e-18);
    for (const char* id : {"rise", "fall"}) {
        PlayedVector played = flowell::check::played_vector(checked.points.at(id));
        ASSERT_TRUE(played.crossed) << id;
        // the current steps up over 0.5 ps before its first time, which moves
        // the crossing earlier by a quarter of a picosecond
        EXPECT_NEAR(played.t_mid - constant_start, by_hand, 0.3e-12) << id;
        double charge = (std::string(id) == "rise" ? 1 : -1) * constant_amps * (constant_stop - constant_start);
        EXPECT_NEAR(played.charge / charge, 1.0, 2e-3) << id;
    }

    PlayedVector wrong = flowell::check::played_vector(checked.points.at("wrong_sign"));
    EXPECT_FALSE(wrong.crossed);
    EXPECT_LT(wrong.charge, 0);
}

TEST(CheckPlaybackNgspice, NonIncreasingPwlTimesFailTheSession)
{
    flowell::test::ScratchFolder scratch;
    flowell::check::PlaybackBlock block;
    block.corner = corner_name;
    block.points = {constant_point("rise", true, 1)};
    auto plan = flowell::check::playback_session(cell_name, "decks", {block});
    // two points at one time: ngspice only warns and runs on
    plan.blocks[0].points[0].fields["pwl"] = "0 0 1e-10 2e-05 1e-10 3e-05 6e-10 0";
    std::string log_name;
    try {
        flowell::spice::run_uncached(plan, scratch.path(), log_name);
        ADD_FAILURE() << "the session passed";
    } catch (const Error& error) {
        EXPECT_TRUE(contains(error.what(), "non-increasing PWL time points")) << error.what();
        EXPECT_TRUE(contains(error.what(), "__playback.log")) << error.what();
    }
}

// ----------------------------------------------------------------------------
// Libraries the check can't read
// ----------------------------------------------------------------------------

namespace {

class PlaybackFolder {
public:
    PlaybackFolder()
    {
        options.config_path    = (scratch_.path() / "flowell.toml").string();
        options.decks_folder   = "decks";
        options.library_folder = (scratch_.path() / "lib").string();
        options.run_folder     = (scratch_.path() / "run").string();
        options.pending_path   = (scratch_.path() / "pending").string();
        flowell::write_file_atomic(options.config_path,
                                   flowell::test::one_corner_config(cell_name, corner_name, "27", "0.0"));
        flowell::write_file_atomic(options.pending_path, "# Open items of the test\nccs:in_use   not built\n");
    }

    fs::path library_path() const
    {
        return fs::path(options.library_folder) / corner_name / ("sky130_fd_sc_hd_flowell__" + corner_name + ".lib");
    }

    void write_library(const std::string& text) const { flowell::write_file_atomic(library_path(), text); }

    std::string check_error() const
    {
        try {
            flowell::check::playback_check(options, cell_name);
        } catch (const Error& error) {
            return error.what();
        }
        return "no error";
    }

    flowell::check::CheckOptions options;

private:
    flowell::test::ScratchFolder scratch_;
};

}  // namespace

TEST(CheckPlaybackLibrary, MissingLibraryFails)
{
    PlaybackFolder folder;
    std::string    error = folder.check_error();
    EXPECT_TRUE(contains(error, "no library " + folder.library_path().string() + " for corner " + corner_name))
        << error;
}

TEST(CheckPlaybackLibrary, MissingCellFailsNamingTheFile)
{
    PlaybackFolder folder;
    folder.write_library(replaced(fixture_text(), "cell (\"" + cell_name + "\")",
                                  "cell (\"sky130_fd_sc_hd__lpflow_clkbufkapwr_2\")"));
    std::string error = folder.check_error();
    EXPECT_TRUE(contains(error, folder.library_path().string() + ": library")) << error;
    EXPECT_TRUE(contains(error, "has no cell " + cell_name)) << error;
}

TEST(CheckPlaybackLibrary, MissingVectorOrReceiverGroupFailsBeforeAnySimulation)
{
    PlaybackFolder folder;
    folder.write_library(removed_group(fixture_text(), "vector (", first_fall));
    std::string error = folder.check_error();
    EXPECT_TRUE(contains(error, folder.library_path().string())) << error;
    EXPECT_TRUE(contains(error, "output_current_fall has no vector at slew 0.01 load 0.0005")) << error;

    folder.write_library(replaced(fixture_text(), "receiver_capacitance () {", "receiver_capacity () {"));
    error = folder.check_error();
    EXPECT_TRUE(contains(error, "pin A has no receiver_capacitance and " + folder.options.pending_path
                                    + " has no row ccs:receiver_capacitance:" + cell_name + "/A/" + corner_name))
        << error;
    EXPECT_FALSE(fs::exists(folder.options.run_folder)) << "a session ran";
}

TEST(CheckPlaybackLibrary, ReceiverGroupListedAsLeftOutFails)
{
    PlaybackFolder folder;
    folder.write_library(fixture_text());
    flowell::write_file_atomic(folder.options.pending_path,
                               "ccs:receiver_capacitance:" + cell_name + "/A/*   misses its check\n");
    std::string error = folder.check_error();
    EXPECT_TRUE(contains(error, "pin A has receiver_capacitance, but " + folder.options.pending_path
                                    + " lists it as left out in row ccs:receiver_capacitance:" + cell_name + "/A/*"))
        << error;
    EXPECT_FALSE(fs::exists(folder.options.run_folder)) << "a session ran";
}

TEST(CheckPlaybackLibrary, UnreadablePendingListFails)
{
    PlaybackFolder folder;
    folder.write_library(fixture_text());
    fs::remove(folder.options.pending_path);
    EXPECT_TRUE(contains(folder.check_error(), "can't read the pending list")) << folder.check_error();
}

TEST(CheckPendingRow, RowsMatchByPatternAndCommentsAreSkipped)
{
    flowell::test::ScratchFolder scratch;
    std::string path = (scratch.path() / "pending").string();
    flowell::write_file_atomic(path, "# ccs:receiver_capacitance:cell/A/*  a comment\n"
                                     "\n"
                                     "ccs:receiver_capacitance:cell/B/tt_027C_1v80   one corner\n"
                                     "ccs:receiver_capacitance:other/*   every pin\n");
    using flowell::check::pending_row;
    EXPECT_EQ(pending_row(path, "ccs:receiver_capacitance:cell/A/tt_027C_1v80"), "");
    EXPECT_EQ(pending_row(path, "ccs:receiver_capacitance:cell/B/tt_027C_1v80"),
              "ccs:receiver_capacitance:cell/B/tt_027C_1v80");
    EXPECT_EQ(pending_row(path, "ccs:receiver_capacitance:cell/B/tt_125C_1v80"), "");
    EXPECT_EQ(pending_row(path, "ccs:receiver_capacitance:other/A/tt_125C_1v80"), "ccs:receiver_capacitance:other/*");
    EXPECT_THROW(pending_row((scratch.path() / "none").string(), "ccs:x"), Error);
}

TEST(CheckPlaybackLibrary, GarbledUnitOrVoltageMapFails)
{
    PlaybackFolder folder;
    folder.write_library(replaced(fixture_text(), "current_unit : \"1mA\";", "current_unit : \"1 milliamp\";"));
    EXPECT_TRUE(contains(folder.check_error(), "unit '1 milliamp' is not understood")) << folder.check_error();

    folder.write_library(replaced(fixture_text(), "voltage_map (\"KAPWR\", 1.8);", "voltage_map (\"KAPWR\", high);"));
    EXPECT_TRUE(contains(folder.check_error(), "voltage_map KAPWR 'high' is not a number")) << folder.check_error();

    folder.write_library(replaced(fixture_text(), "output_threshold_pct_rise : 50.000000000;", ""));
    EXPECT_TRUE(contains(folder.check_error(), "output_threshold_pct_rise")) << folder.check_error();
}

// ----------------------------------------------------------------------------
// Through ngspice: the written library in ps or with its edges swapped
// ----------------------------------------------------------------------------

namespace {

// Every reference_time and index_3 of the text multiplied by 1000
std::string in_picoseconds(const std::string& text)
{
    static const std::regex reference(R"re(reference_time : ([0-9.eE+-]+);)re");
    static const std::regex times(R"re(index_3 \("([^"]*)"\))re");
    auto scaled = [](const std::string& list) {
        std::string out;
        for (const auto& part : flowell::split(list, ',')) {
            double value = flowell::parse_number(flowell::trim(part)).value();
            out += (out.empty() ? "" : ", ") + flowell::format_value(1000 * value);
        }
        return out;
    };

    std::string result;
    std::string rest = text;
    std::smatch match;
    while (std::regex_search(rest, match, reference)) {
        result += match.prefix().str() + "reference_time : " + scaled(match[1].str()) + ";";
        rest = match.suffix().str();
    }
    rest   = result + rest;
    result.clear();
    while (std::regex_search(rest, match, times)) {
        result += match.prefix().str() + "index_3 (\"" + scaled(match[1].str()) + "\")";
        rest = match.suffix().str();
    }
    return result + rest;
}

std::string printed_check(const PlaybackFolder& folder)
{
    std::ostringstream out;
    EXPECT_FALSE(flowell::check::print_report(flowell::check::playback_check(folder.options, cell_name), out));
    return out.str();
}

}  // namespace

TEST(CheckPlaybackNgspice, TimeAxisInPicosecondsMissesEveryVector)
{
    PlaybackFolder folder;
    std::string    text = in_picoseconds(fixture_text());
    ASSERT_TRUE(contains(text, "reference_time : 8.3333;"));
    ASSERT_TRUE(contains(text, "index_3 (\"33.5386, 35.5171,"));
    folder.write_library(text);
    std::string report = printed_check(folder);
    EXPECT_TRUE(contains(report, "playback " + cell_name + " " + corner_name
                                     + " A>X rise slew 0.01 load 0.0005: MISS delay and charge"))
        << report;
    EXPECT_TRUE(contains(report, "playback " + cell_name + ": 8 vectors, 8 missed;")) << report;
}

TEST(CheckPlaybackNgspice, SwappedEdgesNeverCrossTheirThreshold)
{
    PlaybackFolder folder;
    std::string    text = fixture_text();
    text = replaced(text, "output_current_rise () {", "output_current_swap () {");
    text = replaced(text, "output_current_fall () {", "output_current_rise () {");
    text = replaced(text, "output_current_swap () {", "output_current_fall () {");
    folder.write_library(text);
    std::string report = printed_check(folder);
    EXPECT_TRUE(contains(report, "playback " + cell_name + " " + corner_name
                                     + " A>X rise slew 0.01 load 0.0005: MISS, the played output never crosses "
                                       "50% rising"))
        << report;
    EXPECT_TRUE(contains(report, "A>X fall slew 0.01 load 0.00809106: MISS, the played output never crosses 50% "
                                 "falling"))
        << report;
    EXPECT_TRUE(contains(report, "playback " + cell_name + ": 8 vectors, 8 missed;")) << report;
}
