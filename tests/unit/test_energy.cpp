// ----------------------------------------------------------------------------
// test_energy.cpp    Internal energy of one edge
// ----------------------------------------------------------------------------
#include <gtest/gtest.h>

#include <string>

#include "measure/measure.hpp"
#include "spice/records.hpp"

using flowell::measure::EdgeLeakage;
using flowell::measure::internal_energy;
using flowell::measure::PointFailure;
using flowell::measure::SupplyVoltages;
using flowell::spice::Record;

namespace {

const double rail      = 1.8;
const double load      = 20e-15;
const double final_pct = 0.5;

// 0.6 V of reverse bias: VPB at 2.4 V and VNB at -0.6 V
const SupplyVoltages biased = {1.8, 1.8, 0.0, 2.4, -0.6};

// ----------------------------------------------------------------------------
// Records
// ----------------------------------------------------------------------------

// KAPWR gives 40 fC, of which 36 fC charge the load; VPB gives 0.1 fC and
// VNB takes 0.05 fC. Source currents are positive into the + node.
Record rising_output()
{
    Record record;
    record.block  = "tt_027C_1v80_rbb0v60";
    record.id     = "p3_rise";
    record.status = "ok";
    record.values = {{"window", 2.0e-9},    {"t_mid", 0.5e-9},       {"v_start", 0.0},
                     {"v_end", 1.8},        {"q_vpwr", 0.0},         {"q_kapwr", -40e-15},
                     {"q_vgnd", 35.95e-15}, {"q_vpb", -0.1e-15},     {"q_vnb", 0.05e-15},
                     {"end_off", 1e-5},     {"tail_off", 0.0},       {"t_settled", 2.0e-9},
                     {"e_tail", 0.0},       {"v_final", 1.8}};
    return record;
}

// KAPWR gives 4 fC to internal nodes while the load discharges into VGND
Record falling_output()
{
    Record record = rising_output();
    record.id     = "p3_fall";
    record.values = {{"window", 2.0e-9},    {"t_mid", 0.5e-9},       {"v_start", 1.8},
                     {"v_end", 0.0},        {"q_vpwr", 0.0},         {"q_kapwr", -4e-15},
                     {"q_vgnd", 39.95e-15}, {"q_vpb", -0.1e-15},     {"q_vnb", 0.05e-15},
                     {"end_off", 1e-5},     {"tail_off", 0.0},       {"t_settled", 2.0e-9},
                     {"e_tail", 0.0},       {"v_final", 0.0}};
    return record;
}

// A falling output whose stack node ends the window 0.4 V from its static
// level: the tail runs to 1 ms and gives 0.5 fJ over the static power
Record falling_with_tail()
{
    Record record = falling_output();
    record.values["end_off"]   = 0.4;
    record.values["tail_off"]  = 3e-6;
    record.values["t_settled"] = 1e-3;
    record.values["e_tail"]    = 0.5e-15;
    return record;
}

// The same on a rising output, which ends its window 5 mV short of the rail
Record rising_with_tail()
{
    Record record = rising_output();
    record.values["v_end"]     = 1.795;
    record.values["end_off"]   = 0.4;
    record.values["tail_off"]  = 3e-6;
    record.values["t_settled"] = 1e-3;
    record.values["e_tail"]    = 0.5e-15;
    return record;
}

// 1.8 V x 40 fC + 2.4 V x 0.1 fC - 0.6 V x 0.05 fC = 72.21 fJ from the sources
const double rising_supplied  = 72.0e-15 + 0.24e-15 + 0.03e-15;
const double falling_supplied = 7.2e-15 + 0.24e-15 + 0.03e-15;

double energy(const Record& record, bool rising, const EdgeLeakage& leakage = {0, 0})
{
    return internal_energy(record, rising, biased, load, rail, leakage, final_pct);
}

}  // namespace

// ----------------------------------------------------------------------------
// Definition
// ----------------------------------------------------------------------------

TEST(MeasureEnergy, RisingOutputLessTheLoadCharge)
{
    // 20 fF x 1.8 V x 1.8 V = 64.8 fJ delivered to the load
    EXPECT_NEAR(energy(rising_output(), true), rising_supplied - 64.8e-15, 1e-21);
}

TEST(MeasureEnergy, FallingOutputKeepsAllItsSupplyEnergy)
{
    EXPECT_NEAR(energy(falling_output(), false), falling_supplied, 1e-21);
}

TEST(MeasureEnergy, LoadChargeIsThatOfTheOutputsOwnSwing)
{
    // an output that starts 5 mV above ground gives the load 1.795 V of charge
    Record record = rising_output();
    record.values["v_start"] = 0.005;
    EXPECT_NEAR(energy(record, true), rising_supplied - load * rail * 1.795, 1e-21);
}

TEST(MeasureEnergy, EachSourceCounts)
{
    double base = energy(falling_output(), false);
    const std::pair<const char*, double> sources[] = {
        {"q_vpwr", 1.8}, {"q_kapwr", 1.8}, {"q_vgnd", 0.0}, {"q_vpb", 2.4}, {"q_vnb", -0.6}};
    for (const auto& [key, volts] : sources) {
        Record record = falling_output();
        record.values[key] -= 1e-15;
        EXPECT_NEAR(energy(record, false) - base, volts * 1e-15, 1e-22) << key;
    }
}

TEST(MeasureEnergy, LeakageIsSplitAtTheOutputCrossing)
{
    // 1 uW before the 0.5 ns crossing and 3 uW for the 1.5 ns after it
    double base = energy(rising_output(), true);
    EXPECT_NEAR(base - energy(rising_output(), true, {1e-6, 3e-6}), 0.5e-15 + 4.5e-15, 1e-21);
    EXPECT_NEAR(base - energy(rising_output(), true, {3e-6, 1e-6}), 1.5e-15 + 1.5e-15, 1e-21);
}

TEST(MeasureEnergy, SwappedEdgeFails)
{
    EXPECT_THROW(energy(rising_output(), false), PointFailure);
    EXPECT_THROW(energy(falling_output(), true), PointFailure);
}

// ----------------------------------------------------------------------------
// Limits
// ----------------------------------------------------------------------------

TEST(MeasureEnergy, RisingEndJustInsideTheFinalRailPasses)
{
    Record record = rising_output();
    record.values["v_end"] = 1.8 * 0.99501;
    EXPECT_NO_THROW(energy(record, true));
}

TEST(MeasureEnergy, RisingEndJustShortOfTheFinalRailFails)
{
    Record record = rising_output();
    record.values["v_end"] = 1.8 * 0.99499;
    EXPECT_THROW(energy(record, true), PointFailure);
}

TEST(MeasureEnergy, FallingEndJustInsideTheFinalRailPasses)
{
    Record record = falling_output();
    record.values["v_end"] = 1.8 * 0.00499;
    EXPECT_NO_THROW(energy(record, false));
}

TEST(MeasureEnergy, FallingEndJustShortOfTheFinalRailFails)
{
    Record record = falling_output();
    record.values["v_end"] = 1.8 * 0.00501;
    EXPECT_THROW(energy(record, false), PointFailure);
}

TEST(MeasureEnergy, OvershootPastTheRailWithinTheLimitPasses)
{
    Record record = falling_output();
    record.values["v_end"] = -1.8 * 0.00499;
    EXPECT_NO_THROW(energy(record, false));
}

TEST(MeasureEnergy, RisingStartJustInsideItsRailPasses)
{
    Record record = rising_output();
    record.values["v_start"] = 0.1799;
    EXPECT_NO_THROW(energy(record, true));
}

TEST(MeasureEnergy, RisingStartJustOutsideItsRailFails)
{
    Record record = rising_output();
    record.values["v_start"] = 0.1801;
    EXPECT_THROW(energy(record, true), PointFailure);
}

TEST(MeasureEnergy, FallingStartJustOutsideItsRailFails)
{
    Record record = falling_output();
    record.values["v_start"] = 1.6199;
    EXPECT_THROW(energy(record, false), PointFailure);
}

TEST(MeasureEnergy, CrossingJustAfterTheWindowFails)
{
    Record record = rising_output();
    record.values["t_mid"] = 2.0001e-9;
    EXPECT_THROW(energy(record, true), PointFailure);
}

TEST(MeasureEnergy, CrossingBeforeTheStartFails)
{
    Record record = rising_output();
    record.values["t_mid"] = -1e-15;
    EXPECT_THROW(energy(record, true), PointFailure);
}

// ----------------------------------------------------------------------------
// Missing and garbled inputs
// ----------------------------------------------------------------------------

TEST(MeasureEnergy, MissingChargeFails)
{
    for (const char* key : {"q_vpwr", "q_kapwr", "q_vgnd", "q_vpb", "q_vnb", "v_start", "v_end", "t_mid", "window"}) {
        Record record = rising_output();
        record.values.erase(key);
        EXPECT_THROW(energy(record, true), flowell::Error) << key;
    }
}

TEST(MeasureEnergy, NegativeLeakageFails)
{
    EXPECT_THROW(energy(rising_output(), true, {-1e-12, 0}), PointFailure);
    EXPECT_THROW(energy(rising_output(), true, {0, -1e-12}), PointFailure);
}

TEST(MeasureEnergy, NegativeLoadFails)
{
    EXPECT_THROW(internal_energy(rising_output(), true, biased, -1e-15, rail, {0, 0}, final_pct), PointFailure);
}

// ----------------------------------------------------------------------------
// Tail of a node still moving at the window's end
// ----------------------------------------------------------------------------

TEST(MeasureEnergy, TailAddsItsExcessOverTheStaticPower)
{
    EXPECT_NEAR(energy(falling_with_tail(), false), falling_supplied + 0.5e-15, 1e-21);
}

TEST(MeasureEnergy, TailOfANegativeEdgeMakesItLessNegative)
{
    // 1.8 V x 4 fC returned to KAPWR: -7.2 fJ in the window
    Record record = falling_with_tail();
    record.values["q_kapwr"] = 4e-15;
    record.values["q_vpb"]   = 0.0;
    record.values["q_vnb"]   = 0.0;
    EXPECT_NEAR(energy(record, false), -7.2e-15 + 0.5e-15, 1e-21);
}

TEST(MeasureEnergy, LoadChargeRunsToTheEndOfTheTail)
{
    // the load takes the charge of the whole swing, 1.8 V, not the 1.795 V of the window
    EXPECT_NEAR(energy(rising_with_tail(), true), rising_supplied + 0.5e-15 - load * rail * 1.8, 1e-21);
}

TEST(MeasureEnergy, NodeJustInsideItsStaticLevelNeedsNoTail)
{
    // 0.5% of 1.8 V is 9 mV
    Record record = falling_output();
    record.values["end_off"] = 0.00899;
    EXPECT_NO_THROW(energy(record, false));
}

TEST(MeasureEnergy, NodeJustOutsideItsStaticLevelWithoutATailFails)
{
    Record record = falling_output();
    record.values["end_off"] = 0.00901;
    EXPECT_THROW(energy(record, false), PointFailure);
}

TEST(MeasureEnergy, TailEndingOnTheWindowFails)
{
    Record record = falling_with_tail();
    record.values["t_settled"] = 2.0e-9;
    EXPECT_THROW(energy(record, false), PointFailure);
}

TEST(MeasureEnergy, TailJustInsideTheWindowsEndLevelsPasses)
{
    Record record = falling_with_tail();
    record.values["tail_off"] = 0.00899;
    EXPECT_NO_THROW(energy(record, false));
}

TEST(MeasureEnergy, TailJustOffTheWindowsEndLevelsFails)
{
    Record record = falling_with_tail();
    record.values["tail_off"] = 0.00901;
    EXPECT_THROW(energy(record, false), PointFailure);
}

TEST(MeasureEnergy, TailEndJustInsideTheFinalRailPasses)
{
    Record record = falling_with_tail();
    record.values["v_final"] = 0.00899;
    EXPECT_NO_THROW(energy(record, false));
    record = rising_with_tail();
    record.values["v_final"] = 1.8 - 0.00899;
    EXPECT_NO_THROW(energy(record, true));
}

TEST(MeasureEnergy, TailEndJustShortOfTheFinalRailFails)
{
    Record record = falling_with_tail();
    record.values["v_final"] = 0.00901;
    EXPECT_THROW(energy(record, false), PointFailure);
    record = rising_with_tail();
    record.values["v_final"] = 1.8 - 0.00901;
    EXPECT_THROW(energy(record, true), PointFailure);
}

TEST(MeasureEnergy, TailWithoutAMovingNodeFails)
{
    // every node settled in the window, yet a tail is given
    for (const auto& [key, value] : {std::pair{"e_tail", 1e-18}, {"t_settled", 1e-3}, {"tail_off", 1e-6}}) {
        Record record = falling_output();
        record.values[key] = value;
        EXPECT_THROW(energy(record, false), PointFailure) << key;
    }
}

TEST(MeasureEnergy, NegativeDistanceFromTheStaticLevelsFails)
{
    for (const char* key : {"end_off", "tail_off"}) {
        Record record = falling_with_tail();
        record.values[key] = -1e-6;
        EXPECT_THROW(energy(record, false), PointFailure) << key;
    }
}

TEST(MeasureEnergy, MissingTailValueFails)
{
    for (const char* key : {"end_off", "tail_off", "t_settled", "e_tail", "v_final"}) {
        Record record = falling_with_tail();
        record.values.erase(key);
        EXPECT_THROW(energy(record, false), flowell::Error) << key;
    }
}
