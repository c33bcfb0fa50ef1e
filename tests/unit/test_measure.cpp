// ----------------------------------------------------------------------------
// test_measure.cpp    Delay, slew, capacitance and leakage measurements
// ----------------------------------------------------------------------------
#include <gtest/gtest.h>

#include <cmath>
#include <string>
#include <utility>
#include <vector>

#include "common/files.hpp"
#include "measure/measure.hpp"
#include "spice/records.hpp"

using flowell::liberty::Thresholds;
using flowell::measure::edge_timing;
using flowell::measure::leakage_power;
using flowell::measure::pin_capacitance;
using flowell::measure::PointFailure;
using flowell::spice::Record;

namespace {

const double swing = 1.8;

// ----------------------------------------------------------------------------
// Records
// ----------------------------------------------------------------------------

Thresholds kit_thresholds()
{
    Thresholds thresholds;
    thresholds.input_rise      = 50;
    thresholds.input_fall      = 50;
    thresholds.output_rise     = 50;
    thresholds.output_fall     = 50;
    thresholds.slew_lower_rise = 20;
    thresholds.slew_lower_fall = 20;
    thresholds.slew_upper_rise = 80;
    thresholds.slew_upper_fall = 80;
    thresholds.slew_derate     = 1.0;
    return thresholds;
}

Record point(const std::string& id)
{
    Record record;
    record.block  = "tt_027C_1v80";
    record.id     = id;
    record.status = "ok";
    return record;
}

// delay 100 ps, slew 150 ps
Record rising_output()
{
    Record record = point("A>X_rise_3_4");
    record.values = {{"window", 2.0e-9}, {"t_in", 0.50e-9}, {"t_low", 0.55e-9}, {"t_mid", 0.60e-9},
                     {"t_high", 0.70e-9}, {"v_end", 1.8}};
    return record;
}

// delay 120 ps, slew 250 ps
Record falling_output()
{
    Record record = point("A>X_fall_3_4");
    record.values = {{"window", 2.0e-9}, {"t_in", 0.50e-9}, {"t_high", 0.52e-9}, {"t_mid", 0.62e-9},
                     {"t_low", 0.77e-9}, {"v_end", 0.0}};
    return record;
}

// 10 fF on a rising input
Record rising_input()
{
    Record record = point("rise");
    record.values = {{"window", 2.0e-9}, {"q_in", -18.0e-15}, {"v_in_start", 0.0}, {"v_in_end", 1.8},
                     {"v_end", 1.8}};
    return record;
}

// 11 fF on a falling input
Record falling_input()
{
    Record record = point("fall");
    record.values = {{"window", 2.0e-9}, {"q_in", 19.8e-15}, {"v_in_start", 1.8}, {"v_in_end", 0.0},
                     {"v_end", 0.0}};
    return record;
}

// 3.6 + 1.8 + 0.001 + 1.05 + 0.12 pW
Record leakage_state()
{
    Record record = point("leak_0");
    record.values = {{"v_vpwr", 1.8},   {"i_vpwr", -2.0e-12},  {"v_kapwr", 1.8}, {"i_kapwr", -1.0e-12},
                     {"v_vgnd", 0.001}, {"i_vgnd", -1.0e-12},  {"v_vpb", 2.1},   {"i_vpb", -0.5e-12},
                     {"v_vnb", -0.3},   {"i_vnb", 0.4e-12},    {"v_out", 1.8}};
    return record;
}

}  // namespace

// ----------------------------------------------------------------------------
// Start of a written latch point
// ----------------------------------------------------------------------------

namespace {

// Q written low, at 0.1 V when the edge starts, nodes settled within 1 mV
Record written_low_start(double v_start = 0.1, double pre_off = 0.001)
{
    Record record = point("p3_rise");
    record.values = {{"v_start", v_start}, {"pre_off", pre_off}};
    return record;
}

}  // namespace

TEST(MeasureWrittenStart, OutputAtItsWrittenRailAndSettledPasses)
{
    EXPECT_NO_THROW(flowell::measure::written_start(written_low_start(), 0.0, 1.8, 10, 0.5));
    EXPECT_NO_THROW(flowell::measure::written_start(written_low_start(1.7), 1.8, 1.8, 10, 0.5));
}

TEST(MeasureWrittenStart, OutputJustPastTenPercentOfItsRailFails)
{
    EXPECT_NO_THROW(flowell::measure::written_start(written_low_start(0.179), 0.0, 1.8, 10, 0.5));
    EXPECT_THROW(flowell::measure::written_start(written_low_start(0.181), 0.0, 1.8, 10, 0.5),
                 flowell::measure::PointFailure);
    EXPECT_THROW(flowell::measure::written_start(written_low_start(1.619), 1.8, 1.8, 10, 0.5),
                 flowell::measure::PointFailure);
}

TEST(MeasureWrittenStart, OutputAtTheOtherRailFailsNamingBothLevels)
{
    try {
        flowell::measure::written_start(written_low_start(1.8), 0.0, 1.8, 10, 0.5);
        FAIL() << "an output at the wrong rail passed";
    } catch (const flowell::measure::PointFailure& failure) {
        std::string message = failure.what();
        EXPECT_NE(message.find("p3_rise"), std::string::npos) << message;
        EXPECT_NE(message.find("written to 0 V but starts the edge at 1.8 V"), std::string::npos) << message;
    }
}

TEST(MeasureWrittenStart, NodeMovingJustPastTheSettleBandFails)
{
    EXPECT_NO_THROW(flowell::measure::written_start(written_low_start(0.0, 0.0089), 0.0, 1.8, 10, 0.5));
    EXPECT_THROW(flowell::measure::written_start(written_low_start(0.0, 0.0091), 0.0, 1.8, 10, 0.5),
                 flowell::measure::PointFailure);
}

TEST(MeasureWrittenStart, MissingOrGarbledKeyFails)
{
    Record without = written_low_start();
    without.values.erase("pre_off");
    EXPECT_THROW(flowell::measure::written_start(without, 0.0, 1.8, 10, 0.5), flowell::Error);
    Record garbled = written_low_start(0.0, std::nan(""));
    EXPECT_THROW(flowell::measure::written_start(garbled, 0.0, 1.8, 10, 0.5), flowell::measure::PointFailure);
}

// ----------------------------------------------------------------------------
// Edge timing
// ----------------------------------------------------------------------------

TEST(MeasureEdge, RisingOutputDelayAndSlew)
{
    auto timing = edge_timing(rising_output(), true, kit_thresholds(), swing);
    EXPECT_NEAR(timing.delay, 100e-12, 1e-16);
    EXPECT_NEAR(timing.slew, 150e-12, 1e-16);
}

TEST(MeasureEdge, FallingOutputDelayAndSlew)
{
    auto timing = edge_timing(falling_output(), false, kit_thresholds(), swing);
    EXPECT_NEAR(timing.delay, 120e-12, 1e-16);
    EXPECT_NEAR(timing.slew, 250e-12, 1e-16);
}

TEST(MeasureEdge, SwappedEdgeFails)
{
    EXPECT_THROW(edge_timing(falling_output(), true, kit_thresholds(), swing), PointFailure);
    EXPECT_THROW(edge_timing(rising_output(), false, kit_thresholds(), swing), PointFailure);
}

// a falling record whose end voltage reads as risen still has its crossings in falling order
TEST(MeasureEdge, FallingCrossingsReadAsRisingFail)
{
    Record record = falling_output();
    record.values["v_end"] = 1.8;
    EXPECT_THROW(edge_timing(record, true, kit_thresholds(), swing), PointFailure);
}

TEST(MeasureEdge, SlewIsOverTheLibraryDerate)
{
    Thresholds thresholds  = kit_thresholds();
    thresholds.slew_derate = 0.5;
    auto timing = edge_timing(rising_output(), true, thresholds, swing);
    EXPECT_NEAR(timing.slew, 300e-12, 1e-16);
    EXPECT_NEAR(timing.delay, 100e-12, 1e-16);

    thresholds.slew_derate = 0.0;
    EXPECT_THROW(edge_timing(rising_output(), true, thresholds, swing), PointFailure);
}

TEST(MeasureEdge, TimeJustBeforeTheWindowFails)
{
    for (const char* key : {"t_in", "t_low", "t_mid", "t_high"}) {
        Record record      = rising_output();
        record.values[key] = -1e-15;
        EXPECT_THROW(edge_timing(record, true, kit_thresholds(), swing), PointFailure) << key;
    }
}

TEST(MeasureEdge, TimeJustAfterTheWindowFails)
{
    for (const char* key : {"t_in", "t_low", "t_mid", "t_high"}) {
        Record record      = rising_output();
        record.values[key] = 2.0e-9 + 1e-15;
        EXPECT_THROW(edge_timing(record, true, kit_thresholds(), swing), PointFailure) << key;
    }
}

TEST(MeasureEdge, TimesOnTheWindowEdgesPass)
{
    Record record           = rising_output();
    record.values["t_in"]   = 0.0;
    record.values["t_high"] = 2.0e-9;
    auto timing = edge_timing(record, true, kit_thresholds(), swing);
    EXPECT_NEAR(timing.delay, 0.60e-9, 1e-16);
    EXPECT_NEAR(timing.slew, 1.45e-9, 1e-16);
}

TEST(MeasureEdge, RisingEndJustShortOfUpperThresholdFails)
{
    Record record          = rising_output();
    record.values["v_end"] = 0.8 * swing - 1e-6;
    EXPECT_THROW(edge_timing(record, true, kit_thresholds(), swing), PointFailure);
}

TEST(MeasureEdge, RisingEndJustPastUpperThresholdPasses)
{
    Record record          = rising_output();
    record.values["v_end"] = 0.8 * swing + 1e-6;
    EXPECT_NO_THROW(edge_timing(record, true, kit_thresholds(), swing));
}

TEST(MeasureEdge, FallingEndJustAboveLowerThresholdFails)
{
    Record record          = falling_output();
    record.values["v_end"] = 0.2 * swing + 1e-6;
    EXPECT_THROW(edge_timing(record, false, kit_thresholds(), swing), PointFailure);
}

TEST(MeasureEdge, FallingEndJustBelowLowerThresholdPasses)
{
    Record record          = falling_output();
    record.values["v_end"] = 0.2 * swing - 1e-6;
    EXPECT_NO_THROW(edge_timing(record, false, kit_thresholds(), swing));
}

// rise and fall limits set apart so that a swapped field shows
TEST(MeasureEdge, EndLimitsUseTheirOwnEdgeThresholds)
{
    Thresholds thresholds      = kit_thresholds();
    thresholds.slew_lower_rise = 10;
    thresholds.slew_upper_rise = 90;
    thresholds.slew_lower_fall = 30;
    thresholds.slew_upper_fall = 70;

    Record rising          = rising_output();
    rising.values["v_end"] = 0.9 * swing - 1e-6;
    EXPECT_THROW(edge_timing(rising, true, thresholds, swing), PointFailure);
    rising.values["v_end"] = 0.9 * swing + 1e-6;
    EXPECT_NO_THROW(edge_timing(rising, true, thresholds, swing));

    Record falling          = falling_output();
    falling.values["v_end"] = 0.3 * swing + 1e-6;
    EXPECT_THROW(edge_timing(falling, false, thresholds, swing), PointFailure);
    falling.values["v_end"] = 0.3 * swing - 1e-6;
    EXPECT_NO_THROW(edge_timing(falling, false, thresholds, swing));
}

TEST(MeasureEdge, MidBeforeLowCrossingFails)
{
    Record record          = rising_output();
    record.values["t_mid"] = 0.54e-9;
    EXPECT_THROW(edge_timing(record, true, kit_thresholds(), swing), PointFailure);
}

TEST(MeasureEdge, MidOnLowCrossingFails)
{
    Record record          = rising_output();
    record.values["t_mid"] = record.values["t_low"];
    EXPECT_THROW(edge_timing(record, true, kit_thresholds(), swing), PointFailure);
}

TEST(MeasureEdge, HighBeforeMidCrossingFails)
{
    Record record           = rising_output();
    record.values["t_high"] = 0.59e-9;
    EXPECT_THROW(edge_timing(record, true, kit_thresholds(), swing), PointFailure);
}

TEST(MeasureEdge, FallingLowBeforeMidCrossingFails)
{
    Record record          = falling_output();
    record.values["t_low"] = 0.61e-9;
    EXPECT_THROW(edge_timing(record, false, kit_thresholds(), swing), PointFailure);
}

TEST(MeasureEdge, MissingKeyFails)
{
    for (const char* key : {"window", "t_in", "t_mid", "t_low", "t_high", "v_end"}) {
        Record record = rising_output();
        record.values.erase(key);
        EXPECT_THROW(edge_timing(record, true, kit_thresholds(), swing), flowell::Error) << key;
    }
}

TEST(MeasureEdge, GarbledValueFails)
{
    auto log = flowell::spice::parse_log(
        "flowell POINT block=tt_027C_1v80 id=A>X_rise_3_4 status=ok window=2e-09 t_in=5e-10 "
        "t_low=5.5e-10 t_mid=0.6n t_high=7e-10 v_end=1.8\nflowell DONE\n");
    ASSERT_EQ(log.records.size(), 1u);
    EXPECT_FALSE(log.records[0].garbled.empty());
    EXPECT_THROW(edge_timing(log.records[0], true, kit_thresholds(), swing), flowell::Error);
}

TEST(MeasureEdge, NonPositiveSwingFails)
{
    EXPECT_THROW(edge_timing(rising_output(), true, kit_thresholds(), 0.0), PointFailure);
}

TEST(MeasureEdge, FailureNamesThePoint)
{
    Record record          = rising_output();
    record.values["v_end"] = 0.5;
    try {
        edge_timing(record, true, kit_thresholds(), swing);
        FAIL() << "no failure";
    } catch (const PointFailure& failure) {
        EXPECT_NE(std::string(failure.what()).find("tt_027C_1v80/A>X_rise_3_4"), std::string::npos);
    }
}

// ----------------------------------------------------------------------------
// Pin capacitance
// ----------------------------------------------------------------------------

TEST(MeasureCapacitance, RisingInput)
{
    EXPECT_NEAR(pin_capacitance(rising_input(), true, swing), 10e-15, 1e-21);
}

TEST(MeasureCapacitance, FallingInput)
{
    EXPECT_NEAR(pin_capacitance(falling_input(), false, swing), 11e-15, 1e-21);
}

TEST(MeasureCapacitance, SwappedEdgeFails)
{
    EXPECT_THROW(pin_capacitance(rising_input(), false, swing), PointFailure);
    EXPECT_THROW(pin_capacitance(falling_input(), true, swing), PointFailure);
}

TEST(MeasureCapacitance, WrongChargeSignFails)
{
    Record rising         = rising_input();
    rising.values["q_in"] = 18.0e-15;
    EXPECT_THROW(pin_capacitance(rising, true, swing), PointFailure);

    Record falling         = falling_input();
    falling.values["q_in"] = -19.8e-15;
    EXPECT_THROW(pin_capacitance(falling, false, swing), PointFailure);
}

TEST(MeasureCapacitance, ZeroChargeFails)
{
    Record record         = rising_input();
    record.values["q_in"] = 0.0;
    EXPECT_THROW(pin_capacitance(record, true, swing), PointFailure);
}

TEST(MeasureCapacitance, RisingEdgeJustShortOfFullSwingFails)
{
    Record record             = rising_input();
    record.values["v_in_end"] = 0.99 * swing - 1e-3;
    EXPECT_THROW(pin_capacitance(record, true, swing), PointFailure);
}

TEST(MeasureCapacitance, RisingEdgeJustOverFullSwingPasses)
{
    Record record             = rising_input();
    record.values["v_in_end"] = 0.99 * swing + 1e-3;
    EXPECT_NEAR(pin_capacitance(record, true, swing), 18.0e-15 / (0.99 * swing + 1e-3), 1e-21);
}

TEST(MeasureCapacitance, FallingEdgeJustShortOfFullSwingFails)
{
    Record record             = falling_input();
    record.values["v_in_end"] = 0.01 * swing + 1e-3;
    EXPECT_THROW(pin_capacitance(record, false, swing), PointFailure);
}

TEST(MeasureCapacitance, FallingEdgeJustOverFullSwingPasses)
{
    Record record             = falling_input();
    record.values["v_in_end"] = 0.01 * swing - 1e-3;
    EXPECT_NEAR(pin_capacitance(record, false, swing), 19.8e-15 / (swing - 0.01 * swing + 1e-3), 1e-21);
}

TEST(MeasureCapacitance, MissingKeyFails)
{
    for (const char* key : {"q_in", "v_in_start", "v_in_end", "v_end"}) {
        Record record = rising_input();
        record.values.erase(key);
        EXPECT_THROW(pin_capacitance(record, true, swing), flowell::Error) << key;
    }
}

TEST(MeasureCapacitance, GarbledValueFails)
{
    auto log = flowell::spice::parse_log(
        "flowell POINT block=tt_027C_1v80 id=rise status=ok window=2e-09 q_in=nan v_in_start=0 "
        "v_in_end=1.8 v_end=1.8\nflowell DONE\n");
    ASSERT_EQ(log.records.size(), 1u);
    EXPECT_THROW(pin_capacitance(log.records[0], true, swing), flowell::Error);
}

TEST(MeasureCapacitance, NonPositiveSwingFails)
{
    EXPECT_THROW(pin_capacitance(rising_input(), true, 0.0), PointFailure);
}

// ----------------------------------------------------------------------------
// Leakage power
// ----------------------------------------------------------------------------

TEST(MeasureLeakage, PowerFromAllSupplies)
{
    EXPECT_NEAR(leakage_power(leakage_state(), true, swing), 6.571e-12, 1e-18);
}

TEST(MeasureLeakage, EachSupplyCounts)
{
    for (const char* supply : {"vpwr", "kapwr", "vgnd", "vpb", "vnb"}) {
        Record record = leakage_state();
        for (const char* other : {"vpwr", "kapwr", "vgnd", "vpb", "vnb"})
            record.values[std::string("i_") + other] = 0.0;
        record.values[std::string("v_") + supply] = 2.0;
        record.values[std::string("i_") + supply] = -3.0e-12;
        EXPECT_NEAR(leakage_power(record, true, swing), 6.0e-12, 1e-18) << supply;
    }
}

TEST(MeasureLeakage, HighOutputJustInsideItsRailPasses)
{
    Record record          = leakage_state();
    record.values["v_out"] = swing - 0.09 * swing;
    EXPECT_NO_THROW(leakage_power(record, true, swing));
}

TEST(MeasureLeakage, HighOutputJustOutsideItsRailFails)
{
    Record record          = leakage_state();
    record.values["v_out"] = swing - 0.11 * swing;
    EXPECT_THROW(leakage_power(record, true, swing), PointFailure);
}

TEST(MeasureLeakage, LowOutputJustInsideItsRailPasses)
{
    Record record          = leakage_state();
    record.values["v_out"] = 0.09 * swing;
    EXPECT_NO_THROW(leakage_power(record, false, swing));
}

TEST(MeasureLeakage, LowOutputJustOutsideItsRailFails)
{
    Record record          = leakage_state();
    record.values["v_out"] = 0.11 * swing;
    EXPECT_THROW(leakage_power(record, false, swing), PointFailure);
}

TEST(MeasureLeakage, OutputAtTheOtherRailFails)
{
    EXPECT_THROW(leakage_power(leakage_state(), false, swing), PointFailure);
}

TEST(MeasureLeakage, ZeroPowerFails)
{
    Record record = leakage_state();
    for (const char* supply : {"vpwr", "kapwr", "vgnd", "vpb", "vnb"})
        record.values[std::string("i_") + supply] = 0.0;
    EXPECT_THROW(leakage_power(record, true, swing), PointFailure);
}

TEST(MeasureLeakage, DeliveredPowerFails)
{
    Record record = leakage_state();
    for (const char* supply : {"vpwr", "kapwr", "vgnd", "vpb", "vnb"})
        record.values[std::string("i_") + supply] *= -1.0;
    EXPECT_THROW(leakage_power(record, true, swing), PointFailure);
}

TEST(MeasureLeakage, MissingKeyFails)
{
    for (const char* key : {"v_vpwr", "i_vpwr", "v_kapwr", "i_kapwr", "v_vgnd", "i_vgnd", "v_vpb", "i_vpb",
                            "v_vnb", "i_vnb", "v_out"}) {
        Record record = leakage_state();
        record.values.erase(key);
        EXPECT_THROW(leakage_power(record, true, swing), flowell::Error) << key;
    }
}

// ----------------------------------------------------------------------------
// Leakage of a settled run
// ----------------------------------------------------------------------------

namespace {

// A held state with Q high at the run's end: 1.8 x (1 + 2) pW
Record settled_state()
{
    Record record = point("state4");
    record.values = {{"v_vpwr", 1.8},    {"i_vpwr", -1.0e-12}, {"v_kapwr", 1.8},   {"i_kapwr", 0.0},
                     {"v_vgnd", 0.0},    {"i_vgnd", 3.0e-12},  {"v_vpb", 1.8},     {"i_vpb", -2.0e-12},
                     {"v_vnb", 0.0},     {"i_vnb", 0.0},       {"v_out", 1.8},     {"settle_pct", 0.5},
                     {"held_pct", 10.0}, {"nodes", 2.0},       {"moved_a_476_47#", 2.0e-6},
                     {"moved_q", 1.0e-7}, {"set_d", 1.8},      {"in_d", 1.8},      {"set_sleep_b", 0.0},
                     {"in_sleep_b", 0.0}, {"determined", 0.0}};
    return record;
}

// The state with SLEEP_B high, and its operating point at the same power
Record determined_state()
{
    Record record = settled_state();
    record.values["set_sleep_b"] = 1.8;
    record.values["in_sleep_b"]  = 1.8;
    record.values["determined"]  = 1.0;
    for (const char* supply : {"vpwr", "kapwr", "vgnd", "vpb", "vnb"})
        for (const char* quantity : {"i_", "v_"}) {
            std::string key = quantity + std::string(supply);
            record.values["op_" + key] = record.values.at(key);
        }
    record.values["op_v_out"]      = 1.8;
    record.values["op_in_d"]       = 1.8;
    record.values["op_in_sleep_b"] = 1.8;
    return record;
}

const double settled_watts = 5.4e-12;

// The operating point's power scaled by factor, through VPWR's current
Record determined_with_op(double factor)
{
    Record record = determined_state();
    double vpwr_watts = settled_watts * factor - 1.8 * 2.0e-12;
    record.values["op_i_vpwr"] = -vpwr_watts / 1.8;
    return record;
}

}  // namespace

TEST(MeasureSettledLeakage, PowerAtTheRunsEnd)
{
    auto settled = flowell::measure::settled_leakage(settled_state(), true, swing);
    EXPECT_NEAR(settled.watts, settled_watts, 1e-24);
    EXPECT_FALSE(settled.determined);
    EXPECT_DOUBLE_EQ(settled.moved, 2.0e-6);
    EXPECT_EQ(settled.moved_node, "a_476_47#");
    EXPECT_NEAR(leakage_power(settled_state(), true, swing), settled_watts, 1e-24);
}

TEST(MeasureSettledLeakage, LargestMovementIsTakenInEitherOrder)
{
    for (double first : {1.0e-6, 3.0e-6}) {
        Record record = settled_state();
        record.values["moved_a_476_47#"] = first;
        record.values["moved_q"]         = 4.0e-6 - first;
        auto settled = flowell::measure::settled_leakage(record, true, swing);
        EXPECT_DOUBLE_EQ(settled.moved, 3.0e-6);
        EXPECT_EQ(settled.moved_node, first > 2.0e-6 ? "a_476_47#" : "q");
    }
}

TEST(MeasureSettledLeakage, NodeJustInsideItsBandPasses)
{
    Record record = settled_state();
    record.values["moved_a_476_47#"] = 0.00499 * swing;
    EXPECT_NO_THROW(leakage_power(record, true, swing));
}

TEST(MeasureSettledLeakage, NodeJustPastItsBandFails)
{
    for (const char* node : {"moved_a_476_47#", "moved_q"}) {
        Record record = settled_state();
        record.values[node] = 0.00501 * swing;
        EXPECT_THROW(leakage_power(record, true, swing), PointFailure) << node;
    }
}

TEST(MeasureSettledLeakage, HeldOutputJustInsideItsLevelPasses)
{
    Record high = settled_state();
    high.values["v_out"] = swing - 0.0999 * swing;
    EXPECT_NO_THROW(leakage_power(high, true, swing));

    Record low = settled_state();
    low.values["v_out"] = 0.0999 * swing;
    EXPECT_NO_THROW(leakage_power(low, false, swing));
}

TEST(MeasureSettledLeakage, HeldOutputJustPastItsLevelFails)
{
    Record high = settled_state();
    high.values["v_out"] = swing - 0.1001 * swing;
    EXPECT_THROW(leakage_power(high, true, swing), PointFailure);

    Record low = settled_state();
    low.values["v_out"] = 0.1001 * swing;
    EXPECT_THROW(leakage_power(low, false, swing), PointFailure);
}

TEST(MeasureSettledLeakage, OutputAtTheWrongLevelFails)
{
    // Q lost its written level and followed D
    EXPECT_THROW(leakage_power(settled_state(), false, swing), PointFailure);
    Record low = settled_state();
    low.values["v_out"] = 0.0;
    EXPECT_THROW(leakage_power(low, true, swing), PointFailure);
}

TEST(MeasureSettledLeakage, InputAwayFromItsLevelFails)
{
    Record inside = settled_state();
    inside.values["in_sleep_b"] = 0.00499 * swing;
    EXPECT_NO_THROW(leakage_power(inside, true, swing));

    Record past = settled_state();
    past.values["in_sleep_b"] = 0.00501 * swing;
    EXPECT_THROW(leakage_power(past, true, swing), PointFailure);
}

TEST(MeasureSettledLeakage, DeliveredPowerFails)
{
    Record record = settled_state();
    for (const char* supply : {"vpwr", "kapwr", "vgnd", "vpb", "vnb"})
        record.values[std::string("i_") + supply] *= -1.0;
    EXPECT_THROW(leakage_power(record, true, swing), PointFailure);
}

TEST(MeasureSettledLeakage, DeterminedStateGivesItsOperatingPoint)
{
    auto settled = flowell::measure::settled_leakage(determined_with_op(1.002), true, swing);
    EXPECT_TRUE(settled.determined);
    EXPECT_NEAR(settled.watts, settled_watts, 1e-24);
    EXPECT_NEAR(settled.op_watts, 1.002 * settled_watts, 1e-24);
}

TEST(MeasureSettledLeakage, OperatingPointJustInsideOnePercentPasses)
{
    for (double factor : {1.0099, 1 / 1.0099})
        EXPECT_NO_THROW(leakage_power(determined_with_op(factor), true, swing)) << factor;
}

TEST(MeasureSettledLeakage, OperatingPointJustPastOnePercentFails)
{
    for (double factor : {1.0102, 1 / 1.0102})
        EXPECT_THROW(leakage_power(determined_with_op(factor), true, swing), PointFailure) << factor;
}

TEST(MeasureSettledLeakage, OperatingPointWithSleepLowFails)
{
    // the PWL source's value at t = 0, which is the write's
    Record record = determined_state();
    record.values["op_in_sleep_b"] = 0.0;
    EXPECT_THROW(leakage_power(record, true, swing), PointFailure);
}

TEST(MeasureSettledLeakage, OperatingPointWithDAtTheOtherLevelFails)
{
    Record record = determined_state();
    record.values["op_in_d"] = 0.0;
    EXPECT_THROW(leakage_power(record, true, swing), PointFailure);
}

TEST(MeasureSettledLeakage, OperatingPointOutputAtTheWrongLevelFails)
{
    Record record = determined_state();
    record.values["op_v_out"] = 0.1001 * swing;
    EXPECT_THROW(leakage_power(record, true, swing), PointFailure);
}

TEST(MeasureSettledLeakage, MissingKeyFails)
{
    for (const Record& whole : {settled_state(), determined_state()})
        for (const auto& [key, value] : whole.values) {
            Record record = whole;
            record.values.erase(key);
            EXPECT_THROW(leakage_power(record, true, swing), flowell::Error) << key;
        }
}

TEST(MeasureSettledLeakage, GarbledKeyFails)
{
    const double nan = std::nan("");
    std::vector<std::pair<std::string, double>> garbled = {
        {"nodes", 3.0},        {"nodes", nan},       {"moved_q", nan},    {"moved_q", -1.0e-7},
        {"settle_pct", 0.0},   {"settle_pct", nan},  {"held_pct", nan},   {"determined", 0.5},
        {"determined", nan},   {"in_d", nan},        {"v_out", nan},      {"op_v_out", 1.8},
        {"i_vpb", nan}};
    for (const auto& [key, value] : garbled) {
        Record record = settled_state();
        record.values[key] = value;
        EXPECT_THROW(leakage_power(record, true, swing), flowell::Error) << key << "=" << value;
    }

    // an input named on one side only
    Record renamed = settled_state();
    renamed.values.erase("in_d");
    renamed.values["in_dd"] = 1.8;
    EXPECT_THROW(leakage_power(renamed, true, swing), PointFailure);

    Record op_renamed = determined_state();
    op_renamed.values.erase("op_in_d");
    op_renamed.values["op_in_dd"] = 1.8;
    EXPECT_THROW(leakage_power(op_renamed, true, swing), PointFailure);

    Record op_nan = determined_state();
    op_nan.values["op_i_vpwr"] = nan;
    EXPECT_THROW(leakage_power(op_nan, true, swing), PointFailure);
}

// The six states of the latch's session at tt_027C_1v80, as ngspice echoed them
TEST(MeasureSettledLeakage, StoredLatchRecordsPass)
{
    auto log = flowell::spice::parse_log(flowell::read_file("tests/cases/leakage/latch_tt_027C_1v80.log"));
    ASSERT_TRUE(log.finished);
    ASSERT_EQ(log.records.size(), 6u);
    const bool high[] = {false, true, false, false, true, true};
    for (size_t k = 0; k < 6; ++k) {
        const Record& record = log.records[k];
        ASSERT_TRUE(record.garbled.empty()) << record.garbled;
        auto settled = flowell::measure::settled_leakage(record, high[k], swing);
        EXPECT_EQ(settled.determined, k == 2 || k == 5) << record.id;
        EXPECT_GT(settled.watts, 1e-12) << record.id;
        EXPECT_LT(settled.watts, 1e-10) << record.id;
        if (settled.determined) {
            EXPECT_LT(std::abs(settled.watts / settled.op_watts - 1), 1e-4) << record.id;
        }
        EXPECT_THROW(leakage_power(record, !high[k], swing), PointFailure) << record.id;
    }
}

// ----------------------------------------------------------------------------
// Receiver capacitance
// ----------------------------------------------------------------------------

namespace {

// 8 fF up to the threshold and 12 fF after it on a rising input, 9 fF and
// 14 fF on a falling one
Record receiver_input(bool rising)
{
    Record record = point(rising ? "s3_rise" : "s3_fall");
    double sense  = rising ? 1.0 : -1.0;
    record.values = {{"window", 2.0e-9},
                     {"t_in", 0.2e-9},
                     {"v_in_start", rising ? 0.0 : 1.8},
                     {"v_in_mid", 0.9},
                     {"v_in_end", rising ? 1.8 : 0.0},
                     {"q_first", -sense * (rising ? 8e-15 : 9e-15) * 0.9},
                     {"q_second", -sense * (rising ? 12e-15 : 14e-15) * 0.9}};
    return record;
}

}  // namespace

TEST(MeasureReceiver, EachPartIsItsChargeOverItsStep)
{
    auto rise = flowell::measure::receiver_capacitance(receiver_input(true), true, swing);
    EXPECT_NEAR(rise.first, 8e-15, 1e-21);
    EXPECT_NEAR(rise.second, 12e-15, 1e-21);
    auto fall = flowell::measure::receiver_capacitance(receiver_input(false), false, swing);
    EXPECT_NEAR(fall.first, 9e-15, 1e-21);
    EXPECT_NEAR(fall.second, 14e-15, 1e-21);
}

TEST(MeasureReceiver, SwappedEdgeFails)
{
    EXPECT_THROW(flowell::measure::receiver_capacitance(receiver_input(true), false, swing), PointFailure);
    EXPECT_THROW(flowell::measure::receiver_capacitance(receiver_input(false), true, swing), PointFailure);
}

TEST(MeasureReceiver, WrongChargeSignInEitherPartFails)
{
    for (const char* key : {"q_first", "q_second"}) {
        Record record      = receiver_input(true);
        record.values[key] = -record.values[key];
        EXPECT_THROW(flowell::measure::receiver_capacitance(record, true, swing), PointFailure) << key;
    }
}

TEST(MeasureReceiver, ThresholdOutsideTheWindowFails)
{
    Record late = receiver_input(true);
    late.values["t_in"] = 2.1e-9;
    EXPECT_THROW(flowell::measure::receiver_capacitance(late, true, swing), PointFailure);
    Record early = receiver_input(true);
    early.values["t_in"] = 0;
    EXPECT_THROW(flowell::measure::receiver_capacitance(early, true, swing), PointFailure);
}

TEST(MeasureReceiver, IncompleteEdgeFails)
{
    Record short_edge = receiver_input(true);
    short_edge.values["v_in_end"] = 1.7;
    EXPECT_THROW(flowell::measure::receiver_capacitance(short_edge, true, swing), PointFailure);
    Record off_middle = receiver_input(false);
    off_middle.values["v_in_mid"] = 1.7;
    EXPECT_THROW(flowell::measure::receiver_capacitance(off_middle, false, swing), PointFailure);
}

TEST(MeasureReceiver, MissingValueFails)
{
    Record record = receiver_input(true);
    record.values.erase("q_second");
    EXPECT_THROW(flowell::measure::receiver_capacitance(record, true, swing), flowell::Error);
}
