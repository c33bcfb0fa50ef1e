// ----------------------------------------------------------------------------
// test_latch_leakage.cpp    Latch leakage session and its settled states
// ----------------------------------------------------------------------------
#include <gtest/gtest.h>

#include <cmath>
#include <string>
#include <vector>

#include "common/files.hpp"
#include "common/text.hpp"
#include "config/config.hpp"
#include "flow/arcs.hpp"
#include "flow/plan.hpp"
#include "liberty/kit.hpp"
#include "measure/measure.hpp"
#include "one_corner_config.hpp"
#include "scratch.hpp"
#include "spice/cache.hpp"
#include "spice/session.hpp"

namespace fs = std::filesystem;

using flowell::flow::CellContext;

namespace {

const std::string latch  = "sky130_fd_sc_hd__lpflow_inputisolatch_1";
const std::string buffer = "sky130_fd_sc_hd__lpflow_clkbufkapwr_1";

bool contains(const std::string& text, const std::string& part)
{
    return text.find(part) != std::string::npos;
}

// The numbers of a PWL list "t0 v0 t1 v1 ..."
std::vector<double> numbers_of(const std::string& text)
{
    std::vector<double> numbers;
    for (const auto& word : flowell::split_whitespace(text))
        if (auto number = flowell::parse_number(word))
            numbers.push_back(*number);
    return numbers;
}

// The PWL list of an alter line "alter @vX[pwl] = [ ... ]"
std::vector<double> alter_points(const std::string& line)
{
    auto open  = line.find('[', line.find("] ="));
    auto close = line.rfind(']');
    return numbers_of(line.substr(open + 1, close - open - 1));
}

struct Loaded {
    flowell::Config             config;
    flowell::liberty::KitHeader kit;
};

Loaded load(const std::string& path)
{
    flowell::Config config = flowell::read_config(path);
    return {config, flowell::liberty::KitHeader::read(config.kit_header)};
}

}  // namespace

// ----------------------------------------------------------------------------
// Session plan
// ----------------------------------------------------------------------------

TEST(LatchLeakageSession, LatchTakesItsOwnDeckAndOtherCellsKeepTheirs)
{
    Loaded loaded = load("config/flowell.toml");
    CellContext latch_context  = flowell::flow::make_context(loaded.config, loaded.kit, latch, "decks");
    CellContext buffer_context = flowell::flow::make_context(loaded.config, loaded.kit, buffer, "decks");
    EXPECT_EQ(flowell::flow::leakage_session(latch_context).template_path, "decks/leakage_latch.sp");
    EXPECT_EQ(flowell::flow::leakage_session(buffer_context).template_path, "decks/leakage.sp");
}

// Each state writes Q with D at Q's level, closes the latch, sets D and opens
// the latch again where SLEEP_B is 1; only those two states run an operating point
TEST(LatchLeakageSession, EveryStateIsWrittenThenSetToItsInputs)
{
    Loaded      loaded  = load("config/flowell.toml");
    CellContext context = flowell::flow::make_context(loaded.config, loaded.kit, latch, "decks");
    auto plan   = flowell::flow::leakage_session(context);
    auto states = flowell::flow::leakage_states(context.cell);
    ASSERT_EQ(plan.blocks.size(), loaded.config.corners.size());

    for (size_t b = 0; b < plan.blocks.size(); ++b) {
        const auto& block = plan.blocks[b];
        double      rail  = loaded.config.corners[b].vpwr;
        ASSERT_EQ(block.points.size(), 6u);
        for (size_t k = 0; k < states.size(); ++k) {
            const auto& point = block.points[k];
            const auto& state = states[k];
            std::string where = block.name + " " + state.when;
            EXPECT_EQ(point.id, "state" + std::to_string(k));
            EXPECT_EQ(point.fields.at("when"), state.when);

            // SLEEP_B pulses high, falls, and rises again where the state holds it high
            auto enable = numbers_of(point.fields.at("enable_pwl"));
            ASSERT_GE(enable.size(), 8u) << where;
            EXPECT_DOUBLE_EQ(enable[1], 0.0) << where;
            EXPECT_DOUBLE_EQ(enable.back(), state.inputs.at("SLEEP_B") ? rail : 0.0) << where;
            size_t edges = 0;
            double level = enable[1];
            for (size_t i = 3; i < enable.size(); i += 2)
                if ((enable[i] == 0.0 || enable[i] == rail) && enable[i] != level) {
                    ++edges;
                    level = enable[i];
                }
            EXPECT_EQ(edges, state.inputs.at("SLEEP_B") ? 3u : 2u) << where;

            // D at Q's level through the write, at the state's level after it
            auto data = alter_points(point.fields.at("write_alters"));
            ASSERT_GE(data.size(), 2u) << where;
            EXPECT_DOUBLE_EQ(data[1], state.outputs.at("Q") ? rail : 0.0) << where;
            EXPECT_DOUBLE_EQ(data.back(), state.inputs.at("D") ? rail : 0.0) << where;

            // the breakpoints start after the state's last edge
            double tail_start = *flowell::parse_number(point.fields.at("tail_start"));
            for (size_t i = 0; i < enable.size(); i += 2)
                EXPECT_LE(enable[i], tail_start) << where;
            for (size_t i = 0; i < data.size(); i += 2)
                EXPECT_LE(data[i], tail_start) << where;

            bool determined = state.inputs.at("SLEEP_B");
            EXPECT_EQ(point.fields.at("determined"), determined ? "1" : "0") << where;
            EXPECT_EQ(contains(point.fields.at("op_lines"), "\nop\n"), determined) << where;
            EXPECT_EQ(contains(point.fields.at("op_values"), "op_in_sleep_b="), determined) << where;
        }
    }
}

TEST(LatchLeakageSession, OperatingPointHoldsEveryInputAtItsLevel)
{
    Loaded      loaded  = load("config/flowell.toml");
    CellContext context = flowell::flow::make_context(loaded.config, loaded.kit, latch, "decks");
    auto plan = flowell::flow::leakage_session(context);
    const auto& lines = plan.blocks.front().points[5].fields.at("op_lines");
    EXPECT_TRUE(contains(lines, "alter @vd[pwl] = [ 0 1.8 1 1.8 ]\nalter @vsleep_b[pwl] = [ 0 1.8 1 1.8 ]\nop\n"))
        << lines;
}

TEST(LatchLeakageSession, RunEndsAtTheTailEndWithEveryNodeMeasuredOverItsLastDecade)
{
    Loaded      loaded  = load("config/flowell.toml");
    CellContext context = flowell::flow::make_context(loaded.config, loaded.kit, latch, "decks");
    auto plan = flowell::flow::leakage_session(context);
    auto text = flowell::spice::render_session(plan);
    for (size_t b = 0; b < text.blocks.size(); ++b) {
        const std::string& block = text.blocks[b];
        EXPECT_TRUE(contains(block, "option gmin=1e-18\n"));
        for (const auto& point : plan.blocks[b].points) {
            double start = flowell::parse_number(point.fields.at("tail_start")).value();
            double end   = flowell::parse_number(point.fields.at("run_end")).value();
            EXPECT_NEAR(end - start, 1.0, 1e-12) << point.id;
            EXPECT_TRUE(contains(block, "tran 0.001 " + point.fields.at("run_end") + " 0 0.001\n")) << point.id;
            std::string span = " from=" + flowell::format_time(start + 0.1) + " to=" + flowell::format_time(end);
            for (const auto& inner : context.inner_nodes)
                EXPECT_TRUE(contains(point.fields.at("settle_lines"),
                                     "min v(xdut." + flowell::to_lower(inner) + ")" + span + " > /dev/null"))
                    << point.id << " " << inner;
            EXPECT_TRUE(contains(point.fields.at("settle_lines"), "max v(q)" + span + " > /dev/null")) << point.id;
        }
        EXPECT_TRUE(contains(block, " nodes=9 "));
    }
}

// ----------------------------------------------------------------------------
// Through ngspice
// ----------------------------------------------------------------------------

// Every state at 125 C, where the two held states opposite D are furthest
// from the states of the same inputs with Q = D
TEST(LatchLeakageNgspice, SettledStatesHoldAndAgreeWithTheirOperatingPoints)
{
    flowell::test::ScratchFolder scratch;
    const fs::path&              folder = scratch.path();
    flowell::write_file_atomic(folder / "flowell.toml",
                               flowell::test::one_corner_config(latch, "tt_125C_1v80", "125", "0.0"));
    Loaded      loaded  = load((folder / "flowell.toml").string());
    CellContext context = flowell::flow::make_context(loaded.config, loaded.kit, latch, "decks");

    flowell::spice::Cache         cache(folder / "cache");
    flowell::spice::IncludeDigest digest;
    flowell::spice::SessionStats  stats;
    auto results = flowell::spice::run_session(flowell::flow::leakage_session(context), cache, digest,
                                               folder / "run", stats);
    const auto& block = results.at("tt_125C_1v80");
    ASSERT_TRUE(block.ok()) << block.failure;

    auto states = flowell::flow::leakage_states(context.cell);
    std::vector<double> watts;
    for (size_t k = 0; k < states.size(); ++k) {
        const auto& record  = block.points.at("state" + std::to_string(k));
        bool        high    = states[k].outputs.at("Q");
        auto        settled = flowell::measure::settled_leakage(record, high, 1.8);
        EXPECT_LT(settled.moved, 0.005 * 1.8) << states[k].when;
        EXPECT_EQ(settled.determined, !states[k].written) << states[k].when;
        if (settled.determined) {
            EXPECT_LT(std::abs(settled.watts / settled.op_watts - 1), 1e-4) << states[k].when;
        }
        EXPECT_THROW(flowell::measure::leakage_power(record, !high, 1.8), flowell::measure::PointFailure)
            << states[k].when;
        watts.push_back(settled.watts);
    }

    // both held levels of D&!SLEEP_B, and of !D&!SLEEP_B, differ by more than
    // the check's bound
    ASSERT_EQ(states[3].when, "D&!SLEEP_B&!Q");
    ASSERT_EQ(states[4].when, "D&!SLEEP_B&Q");
    EXPECT_GT(watts[3] / watts[4], 1.1);
    ASSERT_EQ(states[0].when, "!D&!SLEEP_B&!Q");
    ASSERT_EQ(states[1].when, "!D&!SLEEP_B&Q");
    EXPECT_GT(watts[0] / watts[1], 1.1);
}
