// ----------------------------------------------------------------------------
// test_check_receiver.cpp    Receiver capacitance check of an input pin
// ----------------------------------------------------------------------------
#include <gtest/gtest.h>

#include <cmath>
#include <filesystem>
#include <functional>
#include <map>
#include <memory>
#include <sstream>
#include <string>
#include <system_error>
#include <vector>

#include <unistd.h>

#include "check/ccs.hpp"
#include "check/leakage.hpp"
#include "check/playback.hpp"
#include "check/receiver.hpp"
#include "common/error.hpp"
#include "common/files.hpp"
#include "common/text.hpp"
#include "config/config.hpp"
#include "flow/arcs.hpp"
#include "flow/plan.hpp"
#include "liberty/kit.hpp"
#include "liberty/parser.hpp"
#include "liberty/readback.hpp"
#include "check_text.hpp"
#include "one_corner_config.hpp"
#include "scratch.hpp"
#include "spice/records.hpp"
#include "spice/models.hpp"
#include "spice/session.hpp"

namespace fs = std::filesystem;

using flowell::Error;
using flowell::test::contains;
using flowell::check::PinCrossings;
using flowell::check::ReceiverCaps;
using flowell::check::ReceiverCorner;
using flowell::check::ReceiverDrive;
using flowell::check::ReceiverRow;

namespace {

const std::string cell_name   = "sky130_fd_sc_hd__lpflow_clkbufkapwr_1";
const std::string corner_name = "tt_027C_1v80";
const std::string fixture     = "tests/cases/check/ccs_clkbufkapwr_1.lib";

// The drive of the report's case, 5 kohm from the index's first slew
const ReceiverDrive five_first = {5000.0, 0.01, "5k_first"};

// A rising pin: the source at 10 ps, the pin at 20% 15 ps, 50% 20 ps, 80% 26 ps, 90% 30 ps
PinCrossings rising_pin()
{
    return {10e-12, 15e-12, 20e-12, 26e-12, 30e-12};
}

ReceiverRow place()
{
    ReceiverRow row;
    row.cell   = cell_name;
    row.corner = corner_name;
    row.pin    = "A";
    row.rising = true;
    return row;
}

flowell::spice::Record crossing_record(const PinCrossings& crossings)
{
    flowell::spice::Record record;
    record.block  = corner_name;
    record.id     = "rise";
    record.status = "ok";
    record.values = {{"t_source", crossings.source_mid}, {"t_low", crossings.pin_low}, {"t_mid", crossings.pin_mid},
                     {"t_high", crossings.pin_high},     {"t_tail", crossings.pin_tail}};
    return record;
}

}  // namespace

// ----------------------------------------------------------------------------
// Comparison
// ----------------------------------------------------------------------------

TEST(CheckReceiverCompare, DelayJustPastThreePercentFailsAndJustInsidePasses)
{
    PinCrossings transistor = rising_pin();    // delay 10 ps, 50%-to-90% 10 ps
    for (double share : {0.0301, -0.0301, 0.0299, -0.0299}) {
        PinCrossings model = transistor;
        model.pin_mid += share * transistor.delay();
        model.pin_tail = model.pin_mid + transistor.tail();
        ReceiverRow row = flowell::check::compare_receiver(place(), transistor, model);
        EXPECT_NEAR(row.delay_error_pct, 100 * std::abs(share), 1e-6);
        EXPECT_NEAR(row.tail_error_pct, 0.0, 1e-6);
        EXPECT_EQ(row.pass, std::abs(share) < 0.03) << share;
    }
}

TEST(CheckReceiverCompare, TailJustPastThreePercentFailsAndJustInsidePasses)
{
    PinCrossings transistor = rising_pin();
    for (double share : {0.0301, -0.0301, 0.0299, -0.0299}) {
        PinCrossings model = transistor;
        model.pin_tail += share * transistor.tail();
        ReceiverRow row = flowell::check::compare_receiver(place(), transistor, model);
        EXPECT_NEAR(row.delay_error_pct, 0.0, 1e-6);
        EXPECT_NEAR(row.tail_error_pct, 100 * std::abs(share), 1e-6);
        EXPECT_EQ(row.pass, std::abs(share) < 0.03) << share;
    }
}

TEST(CheckReceiverCompare, EitherTimeAloneFailsTheRow)
{
    PinCrossings transistor = rising_pin();
    PinCrossings late_tail  = transistor;
    late_tail.pin_tail += 2 * transistor.tail();    // C2 doubled sets a tail about twice as long
    EXPECT_FALSE(flowell::check::compare_receiver(place(), transistor, late_tail).pass);

    PinCrossings late_mid = transistor;
    late_mid.pin_mid += 0.5 * transistor.delay();
    late_mid.pin_tail += 0.5 * transistor.delay();
    ReceiverRow row = flowell::check::compare_receiver(place(), transistor, late_mid);
    EXPECT_FALSE(row.pass);
    EXPECT_NEAR(row.tail_error_pct, 0.0, 1e-6);
}

TEST(CheckReceiverCompare, TransistorTimeThatIsNotPositiveThrows)
{
    PinCrossings transistor = rising_pin();
    transistor.source_mid   = transistor.pin_mid;
    EXPECT_THROW(flowell::check::compare_receiver(place(), transistor, rising_pin()), Error);

    transistor          = rising_pin();
    transistor.pin_tail = transistor.pin_mid;
    EXPECT_THROW(flowell::check::compare_receiver(place(), transistor, rising_pin()), Error);

    PinCrossings model = rising_pin();
    model.pin_tail     = std::nan("");
    EXPECT_THROW(flowell::check::compare_receiver(place(), rising_pin(), model), Error);
}

// ----------------------------------------------------------------------------
// Drives and the corners left out
// ----------------------------------------------------------------------------

TEST(CheckReceiverDrives, EachResistanceFromTheFirstSlewAndFromBetweenTheMiddlePoints)
{
    // twelve points: midway between the sixth and the seventh
    std::vector<double> twelve = {0.01,     0.0230506, 0.0531329, 0.0878035, 0.122474, 0.202392,
                                  0.282311, 0.466527,  0.650743,  0.863056,  1.07537,  1.5};
    auto drives = flowell::check::receiver_drives(twelve, "test");
    ASSERT_EQ(drives.size(), 6u);
    const std::vector<std::string> names = {"2k_first",  "2k_middle",  "5k_first",
                                            "5k_middle", "15k_first", "15k_middle"};
    const std::vector<double>      ohms  = {2000, 2000, 5000, 5000, 15000, 15000};
    for (size_t k = 0; k < drives.size(); ++k) {
        EXPECT_EQ(drives[k].name, names[k]);
        EXPECT_EQ(drives[k].ohms, ohms[k]);
        EXPECT_DOUBLE_EQ(drives[k].slew, k % 2 == 0 ? 0.01 : 0.2423515) << names[k];
    }

    // nine points: midway between the fifth and the sixth; two: between both
    EXPECT_DOUBLE_EQ(flowell::check::receiver_drives({0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527,
                                                      0.650743, 1.07537, 1.5},
                                                     "test")[1].slew,
                     0.374419);
    EXPECT_DOUBLE_EQ(flowell::check::receiver_drives({0.01, 0.03}, "test")[5].slew, 0.02);
    EXPECT_DOUBLE_EQ(flowell::check::receiver_drives({0.01, 0.03}, "test")[4].slew, 0.01);
}

TEST(CheckReceiverDrives, ShortOrUnorderedIndexFailsNamingIt)
{
    auto error_of = [](const std::vector<double>& index) {
        return flowell::test::error_of([&] { flowell::check::receiver_drives(index, "cell X grid"); });
    };
    EXPECT_TRUE(contains(error_of({0.01}), "cell X grid: an index of 1 point has no slew between two points")) << error_of({0.01});
    EXPECT_TRUE(contains(error_of({}), "an index of 0 points has no slew between two points")) << error_of({});
    EXPECT_TRUE(contains(error_of({0.01, 0.01}), "positive, increasing")) << error_of({0.01, 0.01});
    EXPECT_TRUE(contains(error_of({0.05, 0.01}), "positive, increasing")) << error_of({0.05, 0.01});
    EXPECT_TRUE(contains(error_of({0.0, 0.01}), "positive, increasing")) << error_of({0.0, 0.01});
}

TEST(CheckReceiverDrives, DriveTextAndPointIdNameTheEdgeResistanceAndSlew)
{
    ReceiverDrive drive = {15000.0, 0.2423515, "15k_middle"};
    EXPECT_EQ(flowell::check::drive_text(true, drive), "rise through 15 kohm from 0.242351 ns");
    EXPECT_EQ(flowell::check::drive_text(false, five_first), "fall through 5 kohm from 0.01 ns");
    EXPECT_EQ(flowell::check::receiver_point_id(true, drive), "rise_15k_middle");
    EXPECT_EQ(flowell::check::receiver_point_id(false, five_first), "fall_5k_first");
}

TEST(CheckReceiverDrives, AnyFailingRowLeavesOnlyItsCornerOut)
{
    // at the first corner only the rise through 15 kohm from the middle
    // slew misses; at the second every row passes; at the third a fall
    // can't be read and a rise misses on its delay
    auto row = [](const std::string& corner, bool rising, const ReceiverDrive& drive, double delay, double tail) {
        ReceiverRow result     = place();
        result.corner          = corner;
        result.rising          = rising;
        result.drive           = drive;
        result.delay_error_pct = delay;
        result.tail_error_pct  = tail;
        result.pass = delay <= flowell::check::receiver_bound_pct && tail <= flowell::check::receiver_bound_pct;
        return result;
    };
    auto drives = flowell::check::receiver_drives({0.01, 0.0230506, 0.0531329}, "test");
    std::vector<ReceiverRow> rows;
    for (const std::string corner : {"first", "second", "third"})
        for (bool rising : {true, false})
            for (const auto& drive : drives)
                rows.push_back(row(corner, rising, drive, 1.0, 2.0));
    rows[5].tail_error_pct = 5.0;
    rows[5].pass           = false;
    ReceiverRow unread     = rows[2 * 12 + 6];
    unread.failure         = "slew outside the index";
    unread.pass            = false;
    rows[2 * 12 + 6]       = unread;
    rows[2 * 12 + 2]       = row("third", true, drives[2], 3.01, 0.5);

    auto misses = flowell::check::receiver_misses(rows);
    ASSERT_EQ(misses.size(), 2u);
    EXPECT_EQ(misses.count("second"), 0u);
    EXPECT_EQ(misses.at("first"), "rise through 15 kohm from 0.0380918 ns: delay 1.00%, 50%-to-90% time 5.00%");
    EXPECT_EQ(misses.at("third"), "rise through 5 kohm from 0.01 ns: delay 3.01%, 50%-to-90% time 0.50%; "
                                  "fall through 2 kohm from 0.01 ns: slew outside the index");
}

// ----------------------------------------------------------------------------
// Crossings, slew and capacitances
// ----------------------------------------------------------------------------

TEST(CheckReceiverCrossings, RisingAndFallingOrdersAreRead)
{
    PinCrossings read = flowell::check::pin_crossings(crossing_record(rising_pin()), true);
    EXPECT_DOUBLE_EQ(read.delay(), 10e-12);
    EXPECT_DOUBLE_EQ(read.tail(), 10e-12);

    // a falling pin passes its upper slew threshold first
    PinCrossings falling = {10e-12, 26e-12, 20e-12, 15e-12, 30e-12};
    EXPECT_NO_THROW(flowell::check::pin_crossings(crossing_record(falling), false));
    EXPECT_THROW(flowell::check::pin_crossings(crossing_record(falling), true), Error);
    EXPECT_THROW(flowell::check::pin_crossings(crossing_record(rising_pin()), false), Error);
}

TEST(CheckReceiverCrossings, OutOfOrderOrMissingCrossingFails)
{
    PinCrossings tail_first = rising_pin();
    tail_first.pin_tail     = 25e-12;
    try {
        flowell::check::pin_crossings(crossing_record(tail_first), true);
        ADD_FAILURE() << "no error";
    } catch (const Error& error) {
        EXPECT_TRUE(contains(error.what(), "point " + corner_name + "/rise: the pin's crossings are out of order"))
            << error.what();
    }

    PinCrossings no_source = rising_pin();
    no_source.source_mid   = -1e-12;
    EXPECT_THROW(flowell::check::pin_crossings(crossing_record(no_source), true), Error);

    for (const char* key : {"t_source", "t_low", "t_mid", "t_high", "t_tail"}) {
        auto record = crossing_record(rising_pin());
        record.values.erase(key);
        EXPECT_THROW(flowell::check::pin_crossings(record, true), Error) << key;
    }
}

TEST(CheckReceiverCrossings, PinSlewIsTheTwentyToEightyTimeOverTheDerate)
{
    EXPECT_NEAR(flowell::check::pin_slew(rising_pin(), 1.0, 1e-9), 0.011, 1e-12);
    EXPECT_NEAR(flowell::check::pin_slew(rising_pin(), 0.5, 1e-9), 0.022, 1e-12);
    PinCrossings falling = {10e-12, 26e-12, 20e-12, 15e-12, 30e-12};
    EXPECT_NEAR(flowell::check::pin_slew(falling, 1.0, 1e-12), 11.0, 1e-9);
    EXPECT_THROW(flowell::check::pin_slew(falling, 0.0, 1e-9), Error);
}

TEST(CheckReceiverCaps, EachEdgeReadsItsOwnTables)
{
    flowell::check::ReceiverTables tables;
    tables.first_rise  = {{0.01, 0.1}, {1.0, 2.0}};
    tables.first_fall  = {{0.01, 0.1}, {3.0, 4.0}};
    tables.second_rise = {{0.01, 0.1}, {5.0, 6.0}};
    tables.second_fall = {{0.01, 0.1}, {7.0, 8.0}};
    ReceiverCaps rise = flowell::check::receiver_caps(tables, true, 0.055, "case");
    ReceiverCaps fall = flowell::check::receiver_caps(tables, false, 0.055, "case");
    EXPECT_DOUBLE_EQ(rise.first, 1.5);
    EXPECT_DOUBLE_EQ(rise.second, 5.5);
    EXPECT_DOUBLE_EQ(fall.first, 3.5);
    EXPECT_DOUBLE_EQ(fall.second, 7.5);
}

TEST(CheckReceiverCaps, SlewOutsideEitherTableFailsNamingIt)
{
    flowell::check::ReceiverTables tables;
    tables.first_rise  = {{0.01, 0.1}, {1.0, 2.0}};
    tables.first_fall  = tables.first_rise;
    tables.second_rise = {{0.02, 0.1}, {5.0, 6.0}};
    tables.second_fall = tables.second_rise;
    try {
        flowell::check::receiver_caps(tables, true, 0.015, "cell C pin A corner K");
        ADD_FAILURE() << "no error";
    } catch (const Error& error) {
        EXPECT_TRUE(contains(error.what(), "cell C pin A corner K receiver_capacitance2_rise: slew 0.015 lies "
                                           "outside the index 0.02 to 0.1"))
            << error.what();
    }
    EXPECT_THROW(flowell::check::receiver_caps(tables, false, 0.2, "case"), Error);
}

// ----------------------------------------------------------------------------
// Session decks
// ----------------------------------------------------------------------------

namespace {

class CheckReceiverSession : public ::testing::Test {
protected:
    static void SetUpTestSuite()
    {
        config  = std::make_unique<flowell::Config>(flowell::read_config("config/flowell.toml"));
        kit     = std::make_unique<flowell::liberty::KitHeader>(flowell::liberty::KitHeader::read(config->kit_header));
        context = std::make_unique<flowell::flow::CellContext>(flowell::flow::make_context(*config, *kit, cell_name, "decks"));
        arc = std::make_unique<flowell::flow::Arc>(flowell::flow::combinational_arcs(context->cell).front());
    }

    static void TearDownTestSuite()
    {
        arc.reset();
        context.reset();
        kit.reset();
        config.reset();
    }

    // Every configured corner with its own load; the rise at the six drives
    // of an index from 0.01 to 0.09, the fall through 15 kohm alone
    static std::vector<ReceiverCorner> corners()
    {
        std::vector<ReceiverCorner> result;
        for (size_t k = 0; k < config->corners.size(); ++k) {
            ReceiverCorner corner;
            corner.corner      = config->corners[k];
            corner.units       = kit->units();
            corner.thresholds  = kit->thresholds();
            corner.load        = 0.001 * static_cast<double>(k + 1);
            corner.drives_rise = flowell::check::receiver_drives({0.01, 0.05, 0.09}, "test");
            corner.drives_fall = {{15000.0, 0.02, "15k_first"}};
            result.push_back(corner);
        }
        return result;
    }

    static std::unique_ptr<flowell::Config>             config;
    static std::unique_ptr<flowell::liberty::KitHeader> kit;
    static std::unique_ptr<flowell::flow::CellContext>  context;
    static std::unique_ptr<flowell::flow::Arc>          arc;
};

std::unique_ptr<flowell::Config>             CheckReceiverSession::config;
std::unique_ptr<flowell::liberty::KitHeader> CheckReceiverSession::kit;
std::unique_ptr<flowell::flow::CellContext>  CheckReceiverSession::context;
std::unique_ptr<flowell::flow::Arc>          CheckReceiverSession::arc;

double number(const flowell::spice::Fields& fields, const std::string& key)
{
    return flowell::parse_number(fields.at(key)).value();
}

}  // namespace

TEST_F(CheckReceiverSession, TransistorRunHasABlockACornerAndEveryDriveOfBothInputEdges)
{
    auto plan = flowell::check::receiver_session(*context, *arc, corners());
    EXPECT_EQ(plan.fields.count("drive_ohms"), 0u);
    EXPECT_EQ(plan.fields.at("related_node"), "a");
    ASSERT_EQ(plan.blocks.size(), config->corners.size());
    for (size_t k = 0; k < plan.blocks.size(); ++k) {
        const auto& block = plan.blocks[k];
        EXPECT_EQ(block.name, config->corners[k].name);
        EXPECT_NEAR(number(block.fields, "load"), 1e-15 * static_cast<double>(k + 1), 1e-24);
        ASSERT_EQ(block.points.size(), 7u);
        const std::vector<std::string> ids   = {"rise_2k_first", "rise_2k_middle",  "rise_5k_first", "rise_5k_middle",
                                                "rise_15k_first", "rise_15k_middle", "fall_15k_first"};
        const std::vector<double>      ohms  = {2000, 2000, 5000, 5000, 15000, 15000, 15000};
        const std::vector<double>      slews = {0.01, 0.07, 0.01, 0.07, 0.01, 0.07, 0.02};
        for (size_t p = 0; p < ids.size(); ++p) {
            const auto& fields = block.points[p].fields;
            EXPECT_EQ(block.points[p].id, ids[p]);
            EXPECT_EQ(fields.at("id"), ids[p]);
            EXPECT_DOUBLE_EQ(number(fields, "drive_ohms"), ohms[p]) << ids[p];
            double ramp_end = 0;
            EXPECT_EQ(fields.at("pwl"),
                      flowell::flow::pwl_text(*context, config->corners[k], "A", slews[p], p < 6, ramp_end))
                << ids[p];
        }
        const auto& rise = block.points[0].fields;
        const auto& fall = block.points[6].fields;
        EXPECT_DOUBLE_EQ(number(rise, "mid_level"), 0.9);
        EXPECT_DOUBLE_EQ(number(rise, "low_level"), 0.36);
        EXPECT_DOUBLE_EQ(number(rise, "high_level"), 1.44);
        EXPECT_NEAR(number(rise, "tail_level"), 1.62, 1e-12);
        EXPECT_NEAR(number(fall, "tail_level"), 0.18, 1e-12);
        EXPECT_NEAR(number(rise, "reach_level"), 1.791, 1e-12);
        EXPECT_NEAR(number(fall, "reach_level"), 0.009, 1e-12);
        EXPECT_EQ(rise.at("edge"), "rise");
        EXPECT_EQ(fall.at("edge"), "fall");

        // each edge is the kit's ramp at its own slew, 0 to 100% in slew / 0.6
        double rise_end = 0, fall_end = 0;
        EXPECT_EQ(rise.at("pwl"), flowell::flow::pwl_text(*context, config->corners[k], "A", 0.01, true, rise_end));
        EXPECT_EQ(fall.at("pwl"), flowell::flow::pwl_text(*context, config->corners[k], "A", 0.02, false, fall_end));
        EXPECT_NEAR(rise_end - config->method.start_ns * 1e-9, 0.01e-9 / 0.6, 1e-15);
        EXPECT_NEAR(number(rise, "window"), rise_end + config->method.settle_ns * 1e-9, 1e-18);
    }
}

TEST_F(CheckReceiverSession, EdgeWithoutADriveFails)
{
    auto one = corners();
    one.front().drives_fall.clear();
    try {
        flowell::check::receiver_session(*context, *arc, one);
        FAIL() << "a falling edge without a drive was planned";
    } catch (const Error& error) {
        EXPECT_TRUE(contains(error.what(), "corner " + one.front().corner.name + " has no drive of its fall edge"))
            << error.what();
    }
}

TEST_F(CheckReceiverSession, DecksRenderEveryField)
{
    auto transistor = flowell::spice::render_session(flowell::check::receiver_session(*context, *arc, corners()));
    EXPECT_EQ(transistor.preamble.rfind("flowell receiver check " + cell_name + " A\n", 0), 0u);
    EXPECT_TRUE(contains(transistor.preamble, "rdrive drive a 1k\n")) << transistor.preamble;
    EXPECT_TRUE(contains(transistor.preamble, ".include \"" + flowell::spice::section_file(config->kit_models, "tt")))
        << transistor.preamble;
    for (const auto& block : transistor.blocks) {
        EXPECT_FALSE(contains(block, "{{")) << block;
        EXPECT_TRUE(contains(block, "meas tran t_tail trig at=0 targ v(a) val=1.62 rise=1 td=0")) << block;
        EXPECT_TRUE(contains(block, "meas tran t_source trig at=0 targ v(drive) val=0.9 fall=1 td=0")) << block;
        EXPECT_TRUE(contains(block, "\nalter rdrive 2000\nalter @vdrive[pwl]")) << block;
        EXPECT_TRUE(contains(block, "\nalter rdrive 15000\nalter @vdrive[pwl]")) << block;
    }

    // the model run of the points that caps names, each through its own resistance
    std::map<std::string, std::map<std::string, ReceiverCaps>> caps;
    std::map<std::string, std::map<std::string, double>>       windows;
    for (const auto& corner : config->corners) {
        caps[corner.name]["rise_5k_middle"]    = {0.0013, 0.0019};
        caps[corner.name]["fall_15k_first"]    = {0.0014, 0.0018};
        windows[corner.name]["rise_5k_middle"] = 4e-10;
        windows[corner.name]["fall_15k_first"] = 5e-10;
    }
    auto plan = flowell::check::receiver_model_session(*context, *arc, corners(), caps, windows);
    ASSERT_EQ(plan.blocks.size(), config->corners.size());
    ASSERT_EQ(plan.blocks[0].points.size(), 2u);
    const auto& fields = plan.blocks[0].points[0].fields;
    EXPECT_EQ(plan.blocks[0].points[0].id, "rise_5k_middle");
    EXPECT_NEAR(number(fields, "c_first"), 1.3e-15, 1e-24);
    EXPECT_NEAR(number(fields, "c_second"), 1.9e-15, 1e-24);
    EXPECT_EQ(fields.at("sense"), "1");
    EXPECT_DOUBLE_EQ(number(fields, "window"), 4e-10);
    EXPECT_DOUBLE_EQ(number(fields, "drive_ohms"), 5000);
    double ramp_end = 0;
    EXPECT_EQ(fields.at("pwl"), flowell::flow::pwl_text(*context, config->corners[0], "A", 0.07, true, ramp_end));
    const auto& fall = plan.blocks[0].points[1].fields;
    EXPECT_EQ(plan.blocks[0].points[1].id, "fall_15k_first");
    EXPECT_NEAR(number(fall, "c_first"), 1.4e-15, 1e-24);
    EXPECT_EQ(fall.at("sense"), "-1");
    EXPECT_DOUBLE_EQ(number(fall, "window"), 5e-10);
    EXPECT_DOUBLE_EQ(number(fall, "drive_ohms"), 15000);

    auto model = flowell::spice::render_session(plan);
    EXPECT_FALSE(contains(model.preamble, ".lib")) << model.preamble;
    EXPECT_TRUE(contains(model.preamble, "rdrive drive pin 1k\n")) << model.preamble;
    for (const auto& block : model.blocks) {
        EXPECT_FALSE(contains(block, "{{")) << block;
        EXPECT_TRUE(contains(block, "reset\nalter rdrive 5000\n")) << block;
        EXPECT_TRUE(contains(block, "reset\nalter rdrive 15000\n")) << block;
    }
}

// ----------------------------------------------------------------------------
// Through ngspice: the model with one capacitance against the RC response
// ----------------------------------------------------------------------------

namespace {

// A ramp of swing v over ramp seconds into R and C, from rest; seconds after
// the ramp starts at which the capacitor reaches share of v
double rc_crossing(double ramp, double tau, double share)
{
    auto level = [&](double t) {
        if (t <= ramp)
            return (t - tau * (1 - std::exp(-t / tau))) / ramp;
        return 1 - tau / ramp * (std::exp(ramp / tau) - 1) * std::exp(-t / tau);
    };
    double low = 0, high = ramp + 50 * tau;
    for (int k = 0; k < 200; ++k) {
        double mid = 0.5 * (low + high);
        (level(mid) < share ? low : high) = mid;
    }
    return 0.5 * (low + high);
}

}  // namespace

TEST_F(CheckReceiverSession, EqualCapacitancesGiveTheRcResponseOfTheRamp)
{
    flowell::test::ScratchFolder scratch;
    auto                         all = corners();
    std::vector<ReceiverCorner>  one = {all.front()};
    one[0].drives_rise = {five_first};

    // 2 fF through 5 kohm rising and 15 kohm falling: tau = 10 ps and 30 ps;
    // a ramp runs 0 to 100% in slew / 0.6
    std::map<std::string, std::map<std::string, ReceiverCaps>> caps;
    std::map<std::string, std::map<std::string, double>>       windows;
    caps[one[0].corner.name]["rise_5k_first"]     = {0.002, 0.002};
    caps[one[0].corner.name]["fall_15k_first"]    = {0.002, 0.002};
    windows[one[0].corner.name]["rise_5k_first"]  = 4e-10;
    windows[one[0].corner.name]["fall_15k_first"] = 4e-10;
    auto        plan = flowell::check::receiver_model_session(*context, *arc, one, caps, windows);
    std::string log_name;
    auto        log   = flowell::spice::run_uncached(plan, scratch.path(), log_name);
    auto        block = flowell::spice::check_block(one[0].corner.name, {"rise_5k_first", "fall_15k_first"},
                                                    log.records);
    ASSERT_TRUE(block.ok()) << block.failure;

    for (bool rising : {true, false}) {
        const ReceiverDrive& drive = one[0].drives(rising).front();
        double tau  = drive.ohms * 2e-15;
        double ramp = drive.slew * 1e-9 / 0.6;
        double mid  = rc_crossing(ramp, tau, 0.5);
        double tail = rc_crossing(ramp, tau, 0.9);
        PinCrossings model = flowell::check::pin_crossings(
            block.points.at(flowell::check::receiver_point_id(rising, drive)), rising);
        EXPECT_NEAR(model.source_mid - config->method.start_ns * 1e-9, 0.5 * ramp, 0.01e-12) << rising;
        EXPECT_NEAR(model.delay(), mid - 0.5 * ramp, 0.005 * (mid - 0.5 * ramp)) << rising;
        EXPECT_NEAR(model.tail(), tail - mid, 0.005 * (tail - mid)) << rising;
    }
}

TEST_F(CheckReceiverSession, SecondCapacitanceSetsOnlyTheTail)
{
    flowell::test::ScratchFolder scratch;
    std::vector<ReceiverCorner>  one = {corners().front()};
    std::map<std::string, std::map<std::string, double>> windows;
    windows[one[0].corner.name]["rise_5k_first"] = 4e-10;

    auto run = [&](double first, double second) {
        std::map<std::string, std::map<std::string, ReceiverCaps>> caps;
        caps[one[0].corner.name]["rise_5k_first"] = {first, second};
        auto        plan = flowell::check::receiver_model_session(*context, *arc, one, caps, windows);
        std::string log_name;
        auto        log   = flowell::spice::run_uncached(plan, scratch.path(), log_name);
        auto        block = flowell::spice::check_block(one[0].corner.name, {"rise_5k_first"}, log.records);
        EXPECT_TRUE(block.ok()) << block.failure;
        return flowell::check::pin_crossings(block.points.at("rise_5k_first"), true);
    };
    PinCrossings even    = run(0.002, 0.002);
    PinCrossings doubled = run(0.002, 0.004);
    EXPECT_NEAR(doubled.delay(), even.delay(), 1e-15);
    EXPECT_GT(doubled.tail(), 1.8 * even.tail());
}

// ----------------------------------------------------------------------------
// Through ngspice: a written library at its own corner
// ----------------------------------------------------------------------------

namespace {

// The values of one receiver table, found by its type
std::string table_values(const std::string& text, const std::string& type)
{
    size_t at    = text.find(type + " (");
    size_t from  = text.find("values (\"", at) + 9;
    size_t until = text.find('"', from);
    return text.substr(from, until - from);
}

// Every entry of one receiver table set to value
std::string with_table(const std::string& text, const std::string& type, const std::string& values)
{
    size_t at    = text.find(type + " (");
    size_t from  = text.find("values (\"", at) + 9;
    size_t until = text.find('"', from);
    return text.substr(0, from) + values + text.substr(until);
}

std::string constant_values(double value)
{
    std::string text;
    for (int k = 0; k < 9; ++k)
        text += (k ? ", " : "") + flowell::format_value(value);
    return text;
}

std::string edge_name(bool rising)
{
    return rising ? "rise" : "fall";
}

// A project folder of the whole suite with the configuration of the fixture's
// corner; the scratch folder of a test can't serve, because the suite's set-up
// runs outside any test
class SuiteFolder {
public:
    explicit SuiteFolder(const std::string& suite)
        : path_(fs::temp_directory_path() / ("flowell_" + suite + "_" + std::to_string(::getpid())))
    {
        fs::remove_all(path_);
        fs::create_directories(path_);
    }

    ~SuiteFolder()
    {
        std::error_code ignored;
        fs::remove_all(path_, ignored);
    }

    SuiteFolder(const SuiteFolder&)            = delete;
    SuiteFolder& operator=(const SuiteFolder&) = delete;

    const fs::path& path() const { return path_; }

private:
    fs::path path_;
};

// One cell at one corner, its library and pending list
struct FolderPlace {
    std::string suite;
    std::string cell;
    std::string corner;
    std::string temp;
    std::string vrbb;
    std::string pending;
};

class LibraryFolder {
public:
    explicit LibraryFolder(const FolderPlace& place) : place_(place), scratch_(place.suite)
    {
        options.config_path    = (scratch_.path() / "flowell.toml").string();
        options.decks_folder   = "decks";
        options.library_folder = (scratch_.path() / "lib").string();
        options.run_folder     = (scratch_.path() / "run").string();
        options.pending_path   = (scratch_.path() / "pending").string();
        flowell::write_file_atomic(options.config_path,
                                   flowell::test::one_corner_config(place.cell, place.corner, place.temp, place.vrbb));
        flowell::write_file_atomic(options.pending_path, place.pending);
    }

    flowell::check::PlaybackReport check(const std::string& text) const
    {
        flowell::write_file_atomic(fs::path(options.library_folder) / place_.corner
                                       / ("sky130_fd_sc_hd_flowell__" + place_.corner + ".lib"),
                                   text);
        return flowell::check::playback_check(options, place_.cell);
    }

    const fs::path& path() const { return scratch_.path(); }

    flowell::check::CheckOptions options;

private:
    FolderPlace place_;
    SuiteFolder scratch_;
};

const ReceiverRow& row_of(const flowell::check::PlaybackReport& report, bool rising,
                          const std::string& drive = five_first.name)
{
    for (const auto& row : report.receivers)
        if (row.rising == rising && row.drive.name == drive)
            return row;
    throw Error("no receiver row of the " + edge_name(rising) + " edge through " + drive);
}

// Secant steps on one capacitance until the model's time is within 0.05% of target
double solve(const std::function<double(double)>& time_of, double target, double guess)
{
    double a = guess, b = 1.1 * guess;
    double fa = time_of(a) - target, fb = time_of(b) - target;
    for (int step = 0; step < 12 && std::abs(fb) > 5e-4 * target; ++step) {
        double next = b - fb * (b - a) / (fb - fa);
        a = b, fa = fb;
        b = next, fb = time_of(b) - target;
    }
    EXPECT_LE(std::abs(fb), 5e-4 * target);
    return b;
}

}  // namespace

// The written library is checked as it stands. The receiver check then runs on
// a copy whose tables hold, for each edge, the C1 and C2 that make the model
// meet the transistor run's delay and 50%-to-90% time through 5 kohm from the
// first slew, at the pin's own slew, found by secant steps on model runs
// alone. That drive's rows of the copy must pass, and the same copy with C2
// doubled or swapped between the edges must fail. ctest runs
// each test in a process of its own, so each part is made when a test first
// asks for it.
class CheckReceiverNgspice : public ::testing::Test {
protected:
    static void SetUpTestSuite()
    {
        FolderPlace place = {"CheckReceiverNgspice", cell_name, corner_name, "27", "0.0",
                             "# no receiver capacitance is left out here\n"};
        folder = std::make_unique<LibraryFolder>(place);
    }

    static void TearDownTestSuite()
    {
        matched.reset();
        written.reset();
        folder.reset();
    }

    static const flowell::check::PlaybackReport& written_report()
    {
        if (!written)
            written = std::make_unique<flowell::check::PlaybackReport>(folder->check(flowell::read_file(fixture)));
        return *written;
    }

    static const std::string& matched_text()
    {
        if (!matched)
            match();
        return *matched;
    }

    static void match()
    {
        const auto& report = written_report();

        flowell::Config             config = flowell::read_config(folder->options.config_path);
        flowell::liberty::KitHeader kit    = flowell::liberty::KitHeader::read(config.kit_header);
        auto                        context = flowell::flow::make_context(config, kit, cell_name, "decks");
        auto                        arc     = flowell::flow::combinational_arcs(context.cell).front();
        flowell::liberty::Group     library = flowell::liberty::parse(flowell::read_file(fixture), fixture);

        ReceiverCorner stated;
        stated.corner     = flowell::check::library_corner(library, config.corners.front());
        stated.units      = flowell::liberty::read_units(library, fixture);
        stated.thresholds  = flowell::liberty::read_thresholds(library, fixture);
        stated.drives_rise = {five_first};
        stated.drives_fall = {five_first};

        // one model run of one edge through 5 kohm from the first slew
        auto model_of = [&](bool rising, ReceiverCaps caps) {
            std::string id = flowell::check::receiver_point_id(rising, five_first);
            std::map<std::string, std::map<std::string, ReceiverCaps>> all;
            std::map<std::string, std::map<std::string, double>>       windows;
            all[corner_name][id]     = caps;
            windows[corner_name][id] = 1e-9;
            auto        plan = flowell::check::receiver_model_session(context, arc, {stated}, all, windows);
            std::string log_name;
            auto        log = flowell::spice::run_uncached(plan, folder->path() / "solve", log_name);
            auto        block = flowell::spice::check_block(corner_name, {id}, log.records);
            if (!block.ok())
                throw Error(block.failure);
            return flowell::check::pin_crossings(block.points.at(id), rising);
        };

        std::string text = flowell::read_file(fixture);
        for (bool rising : {true, false}) {
            const ReceiverRow& row  = row_of(report, rising);
            ReceiverCaps       caps = row.caps;
            caps.first  = solve([&](double c) { return model_of(rising, {c, caps.second}).delay(); },
                                row.transistor.delay(), caps.first);
            caps.second = solve([&](double c) { return model_of(rising, {caps.first, c}).tail(); },
                                row.transistor.tail(), caps.second);
            solved[rising] = caps;
            text = with_table(text, "receiver_capacitance1_" + edge_name(rising), constant_values(caps.first));
            text = with_table(text, "receiver_capacitance2_" + edge_name(rising), constant_values(caps.second));
        }
        matched = std::make_unique<std::string>(text);
    }

    static std::unique_ptr<LibraryFolder>                  folder;
    static std::unique_ptr<flowell::check::PlaybackReport> written;
    static std::unique_ptr<std::string>                    matched;
    static std::map<bool, ReceiverCaps>                    solved;
};

std::unique_ptr<LibraryFolder>                  CheckReceiverNgspice::folder;
std::unique_ptr<flowell::check::PlaybackReport> CheckReceiverNgspice::written;
std::unique_ptr<std::string>                    CheckReceiverNgspice::matched;
std::map<bool, ReceiverCaps>                    CheckReceiverNgspice::solved;

TEST_F(CheckReceiverNgspice, WrittenVectorsPassAndThePinSlewLiesInTheIndex)
{
    const auto& report = written_report();
    ASSERT_EQ(report.vectors.size(), 8u);
    for (const auto& vector : report.vectors)
        EXPECT_TRUE(vector.pass()) << vector.place.arc << " " << edge_name(vector.place.rising) << " load "
                                   << vector.place.load << ": delay error " << vector.delay_error() * 1e12
                                   << " ps, charge error " << vector.charge_error_pct << "%";

    // six drives of each edge, every pin slew inside the index; from the
    // index's first slew 5 kohm slows the pin a little, and from the middle
    // slew 2 kohm leaves it within 1% of the ramp's
    ASSERT_EQ(report.receivers.size(), 12u);
    for (const auto& row : report.receivers) {
        EXPECT_TRUE(row.failure.empty()) << row.failure;
        EXPECT_GT(row.pin_slew, 0.01) << edge_name(row.rising) << " " << row.drive.name;
        EXPECT_LT(row.pin_slew, 1.5) << edge_name(row.rising) << " " << row.drive.name;
    }
    for (bool rising : {true, false}) {
        EXPECT_LT(row_of(report, rising).pin_slew, 0.0230506) << edge_name(rising);
        EXPECT_GT(row_of(report, rising, "15k_first").pin_slew, row_of(report, rising).pin_slew) << edge_name(rising);
        EXPECT_NEAR(row_of(report, rising, "2k_middle").pin_slew, 0.374419, 0.0037) << edge_name(rising);
    }
}

// The receiver tables that flowell characterise measures for this pin miss the
// check at their own corner: C2 over the second half of the input's ramp
// leaves out the charge that flows while the output still moves, so the
// driven pin's 50%-to-90% time is 11.6% longer than the model's on the rising
// edge and 4.1% on the falling one. The miss stands in signoff/pending as
// ccs:receiver_capacitance, and the characteriser leaves these tables out.
TEST_F(CheckReceiverNgspice, MeasuredTablesMissAtTheirOwnCornerAsListed)
{
    const auto& report = written_report();
    for (bool rising : {true, false}) {
        const ReceiverRow& row = row_of(report, rising);
        EXPECT_TRUE(row.failure.empty()) << row.failure;
        EXPECT_LE(row.delay_error_pct, 3.1) << edge_name(rising);
        EXPECT_FALSE(row.pass) << edge_name(rising);
    }
    EXPECT_NEAR(row_of(report, true).tail_error_pct, 11.6, 0.5);
    EXPECT_NEAR(row_of(report, false).tail_error_pct, 4.1, 0.5);
}

TEST_F(CheckReceiverNgspice, MatchedCapacitancesPass)
{
    auto report = folder->check(matched_text());
    ASSERT_EQ(report.receivers.size(), 12u);
    for (bool rising : {true, false}) {
        const ReceiverRow& row = row_of(report, rising);
        EXPECT_TRUE(row.pass) << edge_name(row.rising) << ": delay " << row.delay_error_pct << "%, tail "
                              << row.tail_error_pct << "%";
        EXPECT_LT(row.delay_error_pct, 0.2);
        EXPECT_LT(row.tail_error_pct, 0.2);
    }
}

TEST_F(CheckReceiverNgspice, DoubledSecondCapacitanceFails)
{
    const std::string& base = matched_text();
    std::string        text = with_table(base, "receiver_capacitance2_rise", constant_values(2 * solved[true].second));
    auto        report = folder->check(text);
    const ReceiverRow& rise = row_of(report, true);
    EXPECT_FALSE(rise.pass);
    EXPECT_GT(rise.tail_error_pct, 50.0);
    EXPECT_LT(rise.delay_error_pct, 0.2);
    EXPECT_TRUE(row_of(report, false).pass);
}

TEST_F(CheckReceiverNgspice, SecondCapacitanceSwappedBetweenTheEdgesFails)
{
    // the swap moves each tail by about the ratio of the two values
    const std::string& base  = matched_text();
    double             ratio = solved[true].second / solved[false].second;
    ASSERT_GT(std::abs(ratio - 1), 0.06) << "the edges' C2 differ too little for a swap to show";

    std::string rise = table_values(base, "receiver_capacitance2_rise");
    std::string fall = table_values(base, "receiver_capacitance2_fall");
    std::string text = with_table(base, "receiver_capacitance2_rise", fall);
    text             = with_table(text, "receiver_capacitance2_fall", rise);
    auto report      = folder->check(text);
    for (bool rising : {true, false}) {
        const ReceiverRow& row = row_of(report, rising);
        EXPECT_FALSE(row.pass) << edge_name(rising) << ": tail " << row.tail_error_pct << "%";
        EXPECT_GT(row.tail_error_pct, 3.0) << edge_name(rising);
        EXPECT_LT(row.delay_error_pct, 0.2) << edge_name(rising);
    }
}

TEST_F(CheckReceiverNgspice, DoubledFirstCapacitanceFailsOnTheDelay)
{
    const std::string& base = matched_text();
    std::string        text = with_table(base, "receiver_capacitance1_rise", constant_values(2 * solved[true].first));
    auto        report = folder->check(text);
    EXPECT_FALSE(row_of(report, true).pass);
    EXPECT_GT(row_of(report, true).delay_error_pct, 50.0);
    EXPECT_TRUE(row_of(report, false).pass);
}

TEST_F(CheckReceiverNgspice, PinSlewOutsideTheIndexFailsTheRow)
{
    // an index that starts above the pin's slew: the ramp is the first slew of
    // receiver_capacitance1_fall, so the pin's own 20%-to-80% time lies below 0.03
    std::string text = flowell::read_file(fixture);
    size_t      at   = text.find("receiver_capacitance2_fall (");
    size_t      from = text.find("index_1 (\"", at) + 10;
    text = text.substr(0, from) + "0.03, 0.04" + text.substr(text.find(", 0.0531329", from));
    auto report = folder->check(text);
    const ReceiverRow& fall = row_of(report, false);
    EXPECT_FALSE(fall.pass);
    EXPECT_TRUE(contains(fall.failure, "receiver_capacitance2_fall: slew")) << fall.failure;
    EXPECT_TRUE(contains(fall.failure, "lies outside the index 0.03 to 1.5")) << fall.failure;
    EXPECT_TRUE(row_of(report, true).failure.empty()) << row_of(report, true).failure;
}

// ----------------------------------------------------------------------------
// Through ngspice: tables that pass through 5 kohm and miss through 15 kohm
// ----------------------------------------------------------------------------

namespace {

const std::string isobufsrc_name    = "sky130_fd_sc_hd__lpflow_isobufsrc_2";
const std::string rbb0v30_name      = "tt_027C_1v80_rbb0v30";
const std::string isobufsrc_fixture = "tests/cases/check/receiver_isobufsrc_2_rbb0v30.lib";

}  // namespace

// Pin A of lpflow_isobufsrc_2 at tt_027C_1v80_rbb0v30, with the tables that
// flowell characterise measured and wrote at ec23b90, where the check drove
// the pin through 5 kohm from the first slew alone. Those rows pass, but
// behind 15 kohm the Miller charge of the pin's first stage flows at other
// times than on the ideal ramp the tables were taken on, and the rising
// 50%-to-90% time misses. The characteriser now leaves these tables out, and
// signoff/pending lists the pin with its measured error.
TEST(CheckReceiverDrivesNgspice, TablesOfIsobufsrcPinAMissRisingThrough15Kohm)
{
    LibraryFolder folder(FolderPlace{"CheckReceiverDrivesNgspice", isobufsrc_name, rbb0v30_name, "27", "0.3",
                                     "ccs:receiver_capacitance:" + isobufsrc_name + "/SLEEP/" + rbb0v30_name
                                         + "    left out in this fixture\n"});
    auto report = folder.check(flowell::read_file(isobufsrc_fixture));
    ASSERT_EQ(report.receivers.size(), 12u);
    ASSERT_EQ(report.left_out.size(), 1u);
    for (const auto& row : report.receivers)
        EXPECT_TRUE(row.failure.empty()) << row.drive.name << ": " << row.failure;

    for (bool rising : {true, false}) {
        const ReceiverRow& row = row_of(report, rising);
        EXPECT_TRUE(row.pass) << edge_name(rising) << ": delay " << row.delay_error_pct << "%, tail "
                              << row.tail_error_pct << "%";
    }

    const ReceiverRow& miss = row_of(report, true, "15k_first");
    EXPECT_FALSE(miss.pass);
    EXPECT_NEAR(miss.transistor.tail() * 1e12, 24.28, 0.1);
    EXPECT_NEAR(miss.model.tail() * 1e12, 21.60, 0.1);
    EXPECT_GT(miss.tail_error_pct, 10.0);

    std::ostringstream printed;
    EXPECT_FALSE(flowell::check::print_report(report, printed));
    EXPECT_TRUE(contains(printed.str(), "receiver " + isobufsrc_name + " " + rbb0v30_name
                                            + " A rise through 15 kohm from 0.01 ns: pin slew "))
        << printed.str();
}

TEST_F(CheckReceiverNgspice, ReceiverIndexOfOnePointFailsNamingTheTable)
{
    // a falling C1 table of one slew has no slew between its points to drive from
    std::string text  = flowell::read_file(fixture);
    size_t      at    = text.find("receiver_capacitance1_fall (");
    size_t      index = text.find("index_1 (\"", at) + 10;
    size_t      until = text.find("\"", index);
    text              = text.substr(0, index) + "0.01" + text.substr(until);
    size_t values     = text.find("values (\"", at) + 9;
    until             = text.find("\"", values);
    text              = text.substr(0, values) + "0.0013" + text.substr(until);

    std::string error = flowell::test::error_of([&] { folder->check(text); });
    EXPECT_TRUE(contains(error, "cell " + cell_name + " pin A corner " + corner_name
                                    + " receiver_capacitance1_fall: an index of 1 point has no slew between"))
        << error;
    EXPECT_TRUE(contains(error, "sky130_fd_sc_hd_flowell__" + corner_name + ".lib: ")) << error;
}
