// ----------------------------------------------------------------------------
// test_check_constraint.cpp    Constraints read back and probed
// ----------------------------------------------------------------------------
#include <gtest/gtest.h>

#include <memory>
#include <string>
#include <vector>

#include "check/constraint.hpp"
#include "common/error.hpp"
#include "common/files.hpp"
#include "config/config.hpp"
#include "flow/constraint.hpp"
#include "liberty/kit.hpp"
#include "liberty/parser.hpp"
#include "liberty/readback.hpp"
#include "spice/cache.hpp"
#include "one_corner_config.hpp"
#include "scratch.hpp"

namespace fs = std::filesystem;

using flowell::check::WrittenConstraint;
using flowell::check::read_constraints;

namespace {

const std::string latch  = "sky130_fd_sc_hd__lpflow_inputisolatch_1";
const std::string corner = "tt_027C_1v80";

bool contains(const std::string& text, const std::string& part)
{
    return text.find(part) != std::string::npos;
}

std::string failure_of(const std::function<void()>& run)
{
    try {
        run();
    } catch (const std::exception& error) {
        return error.what();
    }
    return "no error";
}

// The latch at one corner, its configuration in a scratch folder
struct LatchContext {
    flowell::test::ScratchFolder                 scratch;
    std::unique_ptr<flowell::Config>             config;
    std::unique_ptr<flowell::liberty::KitHeader> kit;
    std::unique_ptr<flowell::flow::CellContext>  context;

    LatchContext()
    {
        std::string path = (scratch.path() / "flowell.toml").string();
        flowell::write_file_atomic(path, flowell::test::one_corner_config(latch, corner, "27", "0.0"));
        config  = std::make_unique<flowell::Config>(flowell::read_config(path));
        kit     = std::make_unique<flowell::liberty::KitHeader>(flowell::liberty::KitHeader::read(config->kit_header));
        context = std::make_unique<flowell::flow::CellContext>(flowell::flow::make_context(*config, *kit, latch, "decks"));
    }
};

std::string case_text()
{
    return flowell::read_file("tests/cases/constraint/latch.lib");
}

// The case library with one piece of text replaced; the piece must be there
std::string replaced(const std::string& from, const std::string& to)
{
    std::string text     = case_text();
    size_t      position = text.find(from);
    if (position == std::string::npos)
        throw std::logic_error("the case library holds no '" + from + "'");
    return text.replace(position, from.size(), to);
}

std::vector<WrittenConstraint> read_text(const LatchContext& latch_context, const std::string& text)
{
    auto library = flowell::liberty::parse(text, "latch.lib");
    return read_constraints(flowell::liberty::library_cell(library, latch), *latch_context.context);
}

}  // namespace

// ----------------------------------------------------------------------------
// Library side
// ----------------------------------------------------------------------------

TEST(CheckConstraintLibrary, ReadsEveryTable)
{
    LatchContext latch_context;
    auto         tables = read_text(latch_context, case_text());
    ASSERT_EQ(tables.size(), 5u);
    EXPECT_EQ(tables[0].name(), "D setup_falling rise_constraint");
    EXPECT_EQ(tables[1].name(), "D setup_falling fall_constraint");
    EXPECT_EQ(tables[2].name(), "D hold_falling rise_constraint");
    EXPECT_EQ(tables[3].name(), "D hold_falling fall_constraint");
    EXPECT_EQ(tables[4].name(), "SLEEP_B min_pulse_width rise_constraint");
    EXPECT_DOUBLE_EQ(tables[0].values(1, 1), -0.062077);
    EXPECT_DOUBLE_EQ(tables[3].values(2, 0), 0.047681);
    EXPECT_EQ(tables[4].values.cols(), 1);
    EXPECT_DOUBLE_EQ(tables[4].values(1, 0), 0.159737);
    EXPECT_EQ(tables[0].related_pin, "SLEEP_B");
}

TEST(CheckConstraintLibrary, MissingGroupFails)
{
    LatchContext latch_context;
    std::string  text = replaced("timing_type : \"hold_falling\";", "timing_type : \"hold_rising\";");
    std::string  why  = failure_of([&] { read_text(latch_context, text); });
    EXPECT_TRUE(contains(why, "pin D has no hold_falling group related to SLEEP_B")) << why;
}

TEST(CheckConstraintLibrary, MissingPulseWidthFails)
{
    LatchContext latch_context;
    std::string  text = replaced("timing_type : \"min_pulse_width\";", "timing_type : \"minimum_period\";");
    std::string  why  = failure_of([&] { read_text(latch_context, text); });
    EXPECT_TRUE(contains(why, "pin SLEEP_B has no min_pulse_width group")) << why;
}

TEST(CheckConstraintLibrary, MissingTableFails)
{
    LatchContext latch_context;
    std::string  text = replaced("fall_constraint (\"flowell_constraint\") {\n                    index_1 (\"0.01, 0.5, 1.5\");\n"
                                 "                    index_2 (\"0.01, 0.5, 1.5\");\n                    values (\"0.3",
                                 "rise_constraint (\"flowell_constraint\") {\n                    index_1 (\"0.01, 0.5, 1.5\");\n"
                                 "                    index_2 (\"0.01, 0.5, 1.5\");\n                    values (\"0.3");
    std::string  why  = failure_of([&] { read_text(latch_context, text); });
    EXPECT_TRUE(contains(why, "has 2 rise_constraint tables")) << why;
}

TEST(CheckConstraintLibrary, TwoGroupsOfOneKindFail)
{
    LatchContext latch_context;
    std::string  text = replaced("timing_type : \"hold_falling\";", "timing_type : \"setup_falling\";");
    std::string  why  = failure_of([&] { read_text(latch_context, text); });
    EXPECT_TRUE(contains(why, "has two setup_falling groups")) << why;
}

TEST(CheckConstraintLibrary, GarbledValueFails)
{
    LatchContext latch_context;
    std::string  text = replaced("-0.062077", "-0.06x2077");
    std::string  why  = failure_of([&] { read_text(latch_context, text); });
    EXPECT_TRUE(contains(why, "'-0.06x2077' is not a number")) << why;
}

TEST(CheckConstraintLibrary, GarbledPulseValueFails)
{
    LatchContext latch_context;
    std::string  text = replaced("0.159737", "O.159737");
    EXPECT_THROW(read_text(latch_context, text), flowell::Error);
}

TEST(CheckConstraintLibrary, TableUnlikeItsIndexFails)
{
    LatchContext latch_context;
    std::string  text = replaced("\"-0.15153, -0.062077, -0.000505\"", "\"-0.15153, -0.062077\"");
    std::string  why  = failure_of([&] { read_text(latch_context, text); });
    EXPECT_TRUE(contains(why, "row 2 has 2 values for 3 loads")) << why;
}

TEST(CheckConstraintLibrary, PulseWidthUnlikeItsIndexFails)
{
    LatchContext latch_context;
    std::string  text = replaced("\"0.168229, 0.159737, 0.128114\"", "\"0.168229, 0.159737\"");
    std::string  why  = failure_of([&] { read_text(latch_context, text); });
    EXPECT_TRUE(contains(why, "has 2 values for 3 slews")) << why;
}

TEST(CheckConstraintLibrary, IndexUnlikeTheKitsFails)
{
    LatchContext latch_context;
    std::string  text = replaced("index_1 (\"0.01, 0.5, 1.5\");\n                    index_2 (\"0.01, 0.5, 1.5\");\n"
                                 "                    values (\"0.00625",
                                 "index_1 (\"0.01, 0.5, 1.0\");\n                    index_2 (\"0.01, 0.5, 1.5\");\n"
                                 "                    values (\"0.00625");
    std::string  why  = failure_of([&] { read_text(latch_context, text); });
    EXPECT_TRUE(contains(why, "unlike the kit's constraint index")) << why;
}

TEST(CheckConstraintLibrary, MissingLibraryFails)
{
    LatchContext                  latch_context;
    flowell::check::CheckOptions options;
    options.config_path    = (latch_context.scratch.path() / "flowell.toml").string();
    options.library_folder = (latch_context.scratch.path() / "lib").string();
    options.run_folder     = (latch_context.scratch.path() / "run").string();
    std::string why = failure_of([&] { flowell::check::constraint_check(options, latch); });
    EXPECT_TRUE(contains(why, "no library")) << why;
}

TEST(CheckConstraintLibrary, TableOfAnUnconfiguredCornerFails)
{
    LatchContext latch_context;
    auto         tables = read_text(latch_context, case_text());
    std::string  why    = failure_of([&] {
        flowell::check::constraint_rows(*latch_context.context, {{"tt_100C_1v80", tables.front()}},
                                        latch_context.scratch.path() / "run");
    });
    EXPECT_TRUE(contains(why, "no corner tt_100C_1v80")) << why;
}

TEST(CheckConstraintLibrary, NoTableFails)
{
    LatchContext latch_context;
    EXPECT_THROW(flowell::check::constraint_rows(*latch_context.context, {}, latch_context.scratch.path() / "run"),
                 flowell::Error);
}

// ----------------------------------------------------------------------------
// Simulation side
// ----------------------------------------------------------------------------

// One search of setup rise at the middle point, from the cache the second
// time; then the check at the value found, which passes, and at 10 ps less,
// which fails
TEST(CheckConstraintLatch, SetupTenPicosecondsTooSmallFails)
{
    LatchContext latch_context;
    const auto&  context = *latch_context.context;
    fs::path     work    = latch_context.scratch.path();

    auto plan = flowell::flow::constraint_plan(context, flowell::flow::ConstraintKind::setup, true, {0.5}, {0.5},
                                               {corner});
    flowell::spice::Cache         cache(work / "cache", [](const std::string&) {});
    flowell::spice::IncludeDigest digest;
    flowell::spice::SessionStats  stats;
    auto outcome = flowell::flow::run_constraint_session(plan, cache, digest, work / "run", stats);
    const auto& block = outcome.blocks.at(corner);
    ASSERT_EQ(block.failure, "");
    ASSERT_EQ(block.points.size(), 1u);
    const auto& search = block.points.front().search;
    ASSERT_TRUE(search.found) << search.failure;
    EXPECT_LE(*search.held - *search.lost, 1.0);
    EXPECT_EQ(outcome.probes, search.probes + 1);    // and one reference run
    EXPECT_EQ(stats.blocks_simulated, 1);

    // the probe log shows lost probes, which failed nothing
    std::string probes = flowell::read_file(work / "run" / (plan.name + ".probes"));
    EXPECT_TRUE(contains(probes, " lost\n")) << probes;

    // the cached block gives the same result without ngspice
    flowell::spice::SessionStats again;
    auto cached = flowell::flow::run_constraint_session(plan, cache, digest, work / "run2", again);
    EXPECT_EQ(again.blocks_cached, 1);
    EXPECT_EQ(cached.probes, 0);
    EXPECT_EQ(cached.blocks.at(corner).points.front().search.value, search.value);
    EXPECT_FALSE(fs::exists(work / "run2" / (plan.name + ".transcript")));

    // the written value, and one 10 ps too small, in one check session
    WrittenConstraint written;
    written.pin         = "D";
    written.related_pin = "SLEEP_B";
    written.timing_type = "setup_falling";
    written.rising      = true;
    written.index_1     = {0.01, 0.5, 1.5};
    written.index_2     = {0.01, 0.5, 1.5};
    written.values      = Eigen::MatrixXd::Constant(3, 3, 1.0);
    WrittenConstraint too_small = written;
    written.values(1, 1)   = search.value * 1e-3;
    too_small.values(1, 1) = (search.value - 10) * 1e-3;
    auto rows = flowell::check::constraint_rows(context, {{corner, written}, {corner, too_small}}, work / "check");
    ASSERT_EQ(rows.size(), 4u);
    EXPECT_TRUE(rows[0].pass) << rows[0].item << " " << rows[0].note;    // +5 ps holds
    EXPECT_TRUE(rows[1].pass) << rows[1].item << " " << rows[1].note;    // -5 ps is lost
    EXPECT_FALSE(rows[2].pass) << rows[2].item << " " << rows[2].note;   // 10 ps too small: +5 ps is lost
    EXPECT_TRUE(rows[3].pass) << rows[3].item << " " << rows[3].note;
    EXPECT_TRUE(contains(rows[2].item, "D setup_falling rise_constraint at 0.5 ns, 0.5 ns +5 ps")) << rows[2].item;
    EXPECT_EQ(rows[2].note, "lost, must hold");
}
