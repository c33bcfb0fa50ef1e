// ----------------------------------------------------------------------------
// test_measure.cpp    Delay, slew, capacitance and leakage measurements
// ----------------------------------------------------------------------------
#include <gtest/gtest.h>

#include <string>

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
