// ----------------------------------------------------------------------------
// test_check_receiver_latch.cpp    Receiver check of the latch's input pins
// ----------------------------------------------------------------------------
#include <gtest/gtest.h>

#include <cmath>
#include <filesystem>
#include <map>
#include <memory>
#include <string>
#include <vector>

#include "check/receiver.hpp"
#include "common/error.hpp"
#include "common/files.hpp"
#include "common/text.hpp"
#include "config/config.hpp"
#include "flow/arcs.hpp"
#include "flow/plan.hpp"
#include "liberty/kit.hpp"
#include "measure/measure.hpp"
#include "check_text.hpp"
#include "one_corner_config.hpp"
#include "scratch.hpp"
#include "spice/cache.hpp"
#include "spice/records.hpp"
#include "spice/session.hpp"
#include "spice/template.hpp"

namespace fs = std::filesystem;

using flowell::Error;
using flowell::test::contains;
using flowell::check::ReceiverCorner;
using flowell::check::ReceiverRow;

namespace {

const std::string cell_name   = "sky130_fd_sc_hd__lpflow_inputisolatch_1";
const std::string corner_name = "tt_027C_1v80";

double number(const flowell::spice::Fields& fields, const std::string& key)
{
    return flowell::parse_number(fields.at(key)).value();
}

// A record of the output at the offset
flowell::spice::Record held_record(double v_start)
{
    flowell::spice::Record record;
    record.block  = corner_name;
    record.id     = "rise";
    record.status = "ok";
    record.values = {{"v_start", v_start}};
    return record;
}

std::string held_error(const flowell::spice::Record& record, double level)
{
    return flowell::test::error_of([&] { flowell::check::check_held(record, level, 1.8, 0.1); });
}

}  // namespace

// ----------------------------------------------------------------------------
// The written output at the offset
// ----------------------------------------------------------------------------

TEST(LatchReceiverHeld, OutputJustPastTenPercentOfItsWrittenRailFails)
{
    // 10% of 1.8 V is 0.18 V, on both rails and both sides
    for (double level : {0.0, 1.8})
        for (double offset : {0.179, -0.179, 0.181, -0.181}) {
            std::string error = held_error(held_record(level + offset), level);
            EXPECT_EQ(error == "no error", std::abs(offset) < 0.18) << level << " " << offset << ": " << error;
        }
    std::string error = held_error(held_record(0.9), 0.0);
    EXPECT_TRUE(contains(error, "point tt_027C_1v80/rise: the output written to 0 V is 0.9 V at the offset")) << error;
}

TEST(LatchReceiverHeld, MissingOrGarbledOutputFails)
{
    flowell::spice::Record record = held_record(0.0);
    record.values.clear();
    EXPECT_TRUE(contains(held_error(record, 0.0), "has no value v_start")) << held_error(record, 0.0);
    EXPECT_NE(held_error(held_record(std::nan("")), 0.0), "no error");
}

// ----------------------------------------------------------------------------
// Session decks of config/flowell.toml
// ----------------------------------------------------------------------------

namespace {

class LatchReceiverSession : public ::testing::Test {
protected:
    static void SetUpTestSuite()
    {
        config  = std::make_unique<flowell::Config>(flowell::read_config("config/flowell.toml"));
        kit     = std::make_unique<flowell::liberty::KitHeader>(flowell::liberty::KitHeader::read(config->kit_header));
        context = std::make_unique<flowell::flow::CellContext>(
            flowell::flow::make_context(*config, *kit, cell_name, "decks"));
        arcs = flowell::flow::cell_arcs(context->cell);
    }

    static void TearDownTestSuite()
    {
        arcs.clear();
        context.reset();
        kit.reset();
        config.reset();
    }

    static const flowell::flow::Arc& data_arc() { return arcs.at(0); }
    static const flowell::flow::Arc& enable_arc() { return arcs.at(1); }

    // Every corner at the fourth load of the kit's index, the rise through 15
    // kohm from 0.01 ns and the fall through 5 kohm from 0.02 ns
    static std::vector<ReceiverCorner> corners()
    {
        std::vector<ReceiverCorner> result;
        for (const auto& configured : config->corners) {
            ReceiverCorner corner;
            corner.corner      = configured;
            corner.units       = kit->units();
            corner.thresholds  = kit->thresholds();
            corner.load        = 0.00900162;
            corner.drives_rise = {{15000.0, 0.01, "15k_first"}};
            corner.drives_fall = {{5000.0, 0.02, "5k_first"}};
            result.push_back(corner);
        }
        return result;
    }

    static std::unique_ptr<flowell::Config>             config;
    static std::unique_ptr<flowell::liberty::KitHeader> kit;
    static std::unique_ptr<flowell::flow::CellContext>  context;
    static std::vector<flowell::flow::Arc>              arcs;
};

std::unique_ptr<flowell::Config>             LatchReceiverSession::config;
std::unique_ptr<flowell::liberty::KitHeader> LatchReceiverSession::kit;
std::unique_ptr<flowell::flow::CellContext>  LatchReceiverSession::context;
std::vector<flowell::flow::Arc>              LatchReceiverSession::arcs;

}  // namespace

TEST_F(LatchReceiverSession, EnableRisesAfterAWriteAndFallsFromTheOpenLatch)
{
    auto plan = flowell::check::receiver_session(*context, enable_arc(), corners());
    EXPECT_EQ(plan.name, cell_name + "__receiver__SLEEP_B");
    EXPECT_EQ(plan.fields.at("related_node"), "sleep_b");
    EXPECT_EQ(plan.fields.at("inputs"), "vd d 0 pwl(0 0 1e-9 0 2e-9 0 3e-9 0)\n");
    ASSERT_EQ(plan.blocks.size(), config->corners.size());
    for (size_t k = 0; k < plan.blocks.size(); ++k) {
        const auto& corner = config->corners[k];
        const auto& block  = plan.blocks[k];
        EXPECT_EQ(block.fields.at("side_alters"), "");
        ASSERT_EQ(block.points.size(), 2u);
        EXPECT_EQ(block.points[0].id, "rise_15k_first");
        EXPECT_EQ(block.points[1].id, "fall_5k_first");
        EXPECT_EQ(block.points[0].fields.at("drive_ohms"), "15000");
        EXPECT_EQ(block.points[1].fields.at("drive_ohms"), "5000");

        // the rise: Q written low with D low, D then high, SLEEP_B's edge after the offset
        const auto& rise  = block.points[0].fields;
        auto        write = flowell::flow::latch_write(*context, corner, false, true);
        double      ramp_end = 0;
        EXPECT_EQ(rise.at("pwl"), flowell::flow::written_pwl(*context, corner, write, 0.01, true, ramp_end));
        EXPECT_EQ(rise.at("pwl").rfind(write.enable_prefix + " ", 0), 0u);
        EXPECT_NEAR(number(rise, "offset"), write.offset, 1e-18);
        EXPECT_EQ(rise.at("write_alters"), "alter @vd[pwl] = [ " + write.data_pwl + " ]");
        EXPECT_NEAR(number(rise, "window"), ramp_end + config->method.settle_ns * 1e-9, 1e-18);
        EXPECT_NEAR(number(rise, "step"), number(rise, "window") / 8000, 1e-21);

        // the fall: the open latch with D high, from time 0
        const auto& fall = block.points[1].fields;
        double      fall_end = 0;
        EXPECT_EQ(fall.at("pwl"), flowell::flow::pwl_text(*context, corner, "SLEEP_B", 0.02, false, fall_end));
        EXPECT_EQ(fall.at("offset"), "0");
        EXPECT_EQ(fall.at("write_alters"), "alter @vd[pwl] = [ 0 1.8 1 1.8 ]");
        EXPECT_NEAR(number(fall, "window"), fall_end + config->method.settle_ns * 1e-9, 1e-18);
    }
}

TEST_F(LatchReceiverSession, DataPinIsDrivenWithTheLatchOpen)
{
    auto plan = flowell::check::receiver_session(*context, data_arc(), corners());
    EXPECT_EQ(plan.fields.at("inputs"), "vsleep_b sleep_b 0 dc 0\n");
    for (const auto& block : plan.blocks) {
        EXPECT_EQ(block.fields.at("side_alters"), "alter vsleep_b dc=1.8\n");
        for (const auto& point : block.points) {
            EXPECT_EQ(point.fields.at("offset"), "0");
            EXPECT_EQ(point.fields.at("write_alters"), "* no latch write");
        }
    }
}

TEST_F(LatchReceiverSession, DeckMeasuresFromTheOffsetAndRecordsTheOutputThere)
{
    auto plan = flowell::check::receiver_session(*context, enable_arc(), corners());
    auto text = flowell::spice::render_session(plan);
    EXPECT_TRUE(contains(text.preamble, "rdrive drive sleep_b 1k\n")) << text.preamble;
    EXPECT_TRUE(contains(text.preamble, "vd d 0 pwl(")) << text.preamble;
    for (size_t k = 0; k < text.blocks.size(); ++k) {
        const std::string& block  = text.blocks[k];
        const std::string  offset = plan.blocks[k].points[0].fields.at("offset");
        EXPECT_FALSE(contains(block, "{{")) << block;
        EXPECT_TRUE(contains(block, "meas tran t_source trig at=" + offset + " targ v(drive) val=0.9 rise=1 td=" + offset))
            << block;
        EXPECT_TRUE(contains(block, "meas tran v_start find v(q) at=" + offset)) << block;
        EXPECT_TRUE(contains(block, "meas tran t_tail trig at=0 targ v(sleep_b) val=0.18 fall=1 td=0")) << block;
        EXPECT_TRUE(contains(block, "\nalter rdrive 15000\nalter @vdrive[pwl]")) << block;
        EXPECT_TRUE(contains(block, "\nalter rdrive 5000\nalter @vdrive[pwl]")) << block;
    }
}

TEST_F(LatchReceiverSession, ModelRunPlaysTheEdgeAloneWithoutTheWrite)
{
    std::map<std::string, std::map<std::string, flowell::check::ReceiverCaps>> caps;
    std::map<std::string, std::map<std::string, double>>                       windows;
    for (const auto& corner : config->corners) {
        caps[corner.name]["rise_15k_first"]    = {0.001, 0.0011};
        windows[corner.name]["rise_15k_first"] = 4e-10;
    }
    auto plan = flowell::check::receiver_model_session(*context, enable_arc(), corners(), caps, windows);
    ASSERT_EQ(plan.blocks.size(), config->corners.size());
    for (size_t k = 0; k < plan.blocks.size(); ++k) {
        ASSERT_EQ(plan.blocks[k].points.size(), 1u);
        double ramp_end = 0;
        EXPECT_EQ(plan.blocks[k].points[0].fields.at("pwl"),
                  flowell::flow::pwl_text(*context, config->corners[k], "SLEEP_B", 0.01, true, ramp_end));
        EXPECT_DOUBLE_EQ(number(plan.blocks[k].points[0].fields, "window"), 4e-10);
    }
}

// ----------------------------------------------------------------------------
// Through ngspice at tt_027C_1v80
// ----------------------------------------------------------------------------

// The tables of each pin are measured as flowell characterise measures them,
// from the input session of that pin at the kit's first two slews and the
// fourth load of its index, and then checked through 5 kohm from the first
// slew. The pin's own 20%-to-80% time lies between those slews. Every table
// misses, by the figures of this test's last run: D by 2.87% and 6.00% (delay
// and 50%-to-90% time) rising and 3.71% and 4.01% falling, SLEEP_B by 2.22%
// and 3.89% rising after the write and 3.79% and 1.01% falling.
TEST(LatchReceiverNgspice, MeasuredTablesOfBothPinsMissAtTheirOwnCorner)
{
    flowell::test::ScratchFolder scratch;
    fs::path config_path = scratch.path() / "flowell.toml";
    flowell::write_file_atomic(config_path, flowell::test::one_corner_config(cell_name, corner_name, "27", "0.0"));
    flowell::Config             config  = flowell::read_config(config_path.string());
    flowell::liberty::KitHeader kit     = flowell::liberty::KitHeader::read(config.kit_header);
    auto                        context = flowell::flow::make_context(config, kit, cell_name, "decks");
    auto                        arcs    = flowell::flow::cell_arcs(context.cell);
    flowell::spice::Cache        cache(scratch.path() / "cache");
    flowell::spice::IncludeDigest digest;

    const std::vector<double> slews = {0.01, 0.0230506};
    const double              load  = 0.00900162;
    std::map<std::string, std::map<bool, std::pair<double, double>>> expected = {
        {"D", {{true, {2.87, 6.00}}, {false, {3.71, 4.01}}}},
        {"SLEEP_B", {{true, {2.22, 3.89}}, {false, {3.79, 1.01}}}}};
    for (const auto& arc : arcs) {
        auto                session = flowell::flow::input_session(context, arc, slews, load);
        flowell::spice::SessionStats stats;
        auto blocks = flowell::spice::run_session(session, cache, digest, scratch.path() / "run", stats);
        const auto& block = blocks.at(corner_name);
        ASSERT_TRUE(block.ok()) << block.failure;

        ReceiverCorner stated;
        stated.corner      = config.corners.front();
        stated.units       = kit.units();
        stated.thresholds  = kit.thresholds();
        stated.load        = load;
        stated.drives_rise = {{5000.0, slews.front(), "5k_first"}};
        stated.drives_fall = stated.drives_rise;
        for (size_t k = 0; k < slews.size(); ++k)
            for (bool rising : {true, false}) {
                auto  measured = flowell::measure::receiver_capacitance(
                    block.points.at(flowell::flow::input_point_id(k, rising)), rising, 1.8);
                auto& first  = rising ? stated.tables.first_rise : stated.tables.first_fall;
                auto& second = rising ? stated.tables.second_rise : stated.tables.second_fall;
                first.index.push_back(slews[k]);
                first.values.push_back(measured.first / kit.units().capacitance);
                second.index.push_back(slews[k]);
                second.values.push_back(measured.second / kit.units().capacitance);
            }

        auto rows = flowell::check::receiver_rows(context, arc, {stated}, scratch.path() / "receiver");
        ASSERT_EQ(rows.size(), 2u);
        for (const ReceiverRow& row : rows) {
            std::string edge = row.pin + (row.rising ? " rise" : " fall");
            EXPECT_TRUE(row.failure.empty()) << edge << ": " << row.failure;
            EXPECT_GT(row.pin_slew, slews.front()) << edge;
            EXPECT_LT(row.pin_slew, slews.back()) << edge;
            EXPECT_FALSE(row.pass) << edge;
            EXPECT_NEAR(row.delay_error_pct, expected.at(row.pin).at(row.rising).first, 0.05) << edge;
            EXPECT_NEAR(row.tail_error_pct, expected.at(row.pin).at(row.rising).second, 0.05) << edge;
        }
    }

    // the write before SLEEP_B's rise held Q low at the offset
    auto log = flowell::spice::parse_log(
        flowell::read_file(scratch.path() / "receiver" / (cell_name + "__receiver__SLEEP_B.log")));
    for (const auto& record : log.records)
        EXPECT_NEAR(record.value("v_start"), record.id == "rise_5k_first" ? 0.0 : 1.8, 0.01) << record.id;
}
