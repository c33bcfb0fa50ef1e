// ----------------------------------------------------------------------------
// test_check_energy_latch.cpp    Energy check of the input isolation latch
// ----------------------------------------------------------------------------
#include <gtest/gtest.h>

#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <map>
#include <memory>
#include <string>
#include <vector>

#include <fmt/format.h>

#include "check/check.hpp"
#include "check/energy.hpp"
#include "common/error.hpp"
#include "common/files.hpp"
#include "common/text.hpp"
#include "config/config.hpp"
#include "flow/arcs.hpp"
#include "flow/plan.hpp"
#include "liberty/kit.hpp"
#include "liberty/parser.hpp"
#include "one_corner_config.hpp"
#include "scratch.hpp"
#include "spice/records.hpp"
#include "spice/session.hpp"
#include "spice/template.hpp"

namespace fs = std::filesystem;

using flowell::Config;
using flowell::Error;
using flowell::check::CheckOptions;
using flowell::check::EdgeLevels;
using flowell::check::PowerPoint;
using flowell::spice::Record;

namespace {

const std::string cell_name   = "sky130_fd_sc_hd__lpflow_inputisolatch_1";
const std::string corner_name = "tt_027C_1v80";
const std::string library     = "sky130_fd_sc_hd_flowell__" + corner_name;
const std::string case_path   = "tests/cases/check/energy_inputisolatch_1.lib";

// The middle entries of the case library, pJ
const double d_rise      = 0.0119566;
const double d_fall      = 0.0158507;
const double enable_rise = 0.0172336;
const double enable_fall = 0.016263;

bool contains(const std::string& text, const std::string& part)
{
    return text.find(part) != std::string::npos;
}

std::string replaced(const std::string& text, const std::string& from, const std::string& to)
{
    size_t at = text.find(from);
    EXPECT_NE(at, std::string::npos) << from;
    if (at == std::string::npos)
        return text;
    return text.substr(0, at) + to + text.substr(at + from.size());
}

double number(const flowell::spice::Fields& fields, const std::string& key)
{
    return flowell::parse_number(fields.at(key)).value();
}

// ----------------------------------------------------------------------------
// Arcs and context of config/flowell.toml
// ----------------------------------------------------------------------------

class LatchEnergySession : public ::testing::Test {
protected:
    static void SetUpTestSuite()
    {
        config  = std::make_unique<Config>(flowell::read_config("config/flowell.toml"));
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

    // The middle point of a 3 by 3 grid at every corner
    static std::map<std::string, PowerPoint> points()
    {
        std::map<std::string, PowerPoint> result;
        for (const auto& corner : config->corners)
            result[corner.name] = {1, 1, 0.122474, 0.00900162};
        return result;
    }

    static std::unique_ptr<Config>                      config;
    static std::unique_ptr<flowell::liberty::KitHeader> kit;
    static std::unique_ptr<flowell::flow::CellContext>  context;
    static std::vector<flowell::flow::Arc>              arcs;
};

std::unique_ptr<Config>                      LatchEnergySession::config;
std::unique_ptr<flowell::liberty::KitHeader> LatchEnergySession::kit;
std::unique_ptr<flowell::flow::CellContext>  LatchEnergySession::context;
std::vector<flowell::flow::Arc>              LatchEnergySession::arcs;

}  // namespace

// ----------------------------------------------------------------------------
// Session of each arc
// ----------------------------------------------------------------------------

TEST_F(LatchEnergySession, ArcsAreTheDataArcThenTheEnableArc)
{
    ASSERT_EQ(arcs.size(), 2u);
    EXPECT_EQ(data_arc().name(), "D>Q");
    EXPECT_FALSE(data_arc().enable_arc());
    EXPECT_EQ(enable_arc().name(), "SLEEP_B>Q");
    EXPECT_EQ(enable_arc().timing_type, "rising_edge");
    EXPECT_EQ(enable_arc().timing_sense, "non_unate");
}

TEST_F(LatchEnergySession, EnableEdgesAreWrittenAndRunFromTheOffset)
{
    auto plan = flowell::check::energy_session(*context, enable_arc(), points());
    ASSERT_EQ(plan.blocks.size(), config->corners.size());
    EXPECT_TRUE(contains(plan.fields.at("inputs"), "vd d 0 pwl(")) << plan.fields.at("inputs");
    for (size_t k = 0; k < plan.blocks.size(); ++k) {
        const auto& corner = config->corners[k];
        const auto& block  = plan.blocks[k];
        EXPECT_EQ(block.fields.at("side_alters"), "");
        ASSERT_EQ(block.points.size(), 2u);
        EXPECT_EQ(block.points[0].id, "rise");
        EXPECT_EQ(block.points[1].id, "fall");
        for (const auto& point : block.points) {
            bool rising = point.id == "rise";
            auto write  = flowell::flow::latch_write(*context, corner, !rising, rising);
            double ramp_end = 0;
            std::string pwl = flowell::flow::written_pwl(*context, corner, write, 0.122474, true, ramp_end);
            EXPECT_EQ(point.fields.at("written"), "1");
            EXPECT_EQ(point.fields.at("pwl"), pwl);
            EXPECT_EQ(point.fields.at("hold_pwl"), write.enable_prefix);
            EXPECT_EQ(pwl.rfind(write.enable_prefix + " ", 0), 0u) << pwl;
            EXPECT_NEAR(number(point.fields, "offset"), write.offset, 1e-18);
            EXPECT_GT(write.offset, 1e-9);
            EXPECT_EQ(point.fields.at("write_alters"), "alter @vd[pwl] = [ " + write.data_pwl + " ]");
            EXPECT_EQ(point.fields.at("static_alters"),
                      std::string("alter @vd[pwl] = [ ") + (rising ? "0 1.8 1 1.8" : "0 0 1 0") + " ]");
            EXPECT_EQ(point.fields.at("input_end"), "1.8");
            EXPECT_EQ(point.fields.at("output_edge"), point.id);
            EXPECT_EQ(point.fields.at("output_end"), rising ? "1.8" : "0");
            EXPECT_DOUBLE_EQ(number(point.fields, "hold_settled"), config->method.tail_end_ms * 1e-4);

            // the window runs from the offset, twice the characteriser's first settling
            const auto& method = config->method;
            double settle = 2 * (method.settle_ns + method.settle_ns_at_last_load * 0.00900162 / 0.162058) * 1e-9;
            double window = number(point.fields, "window");
            EXPECT_NEAR(window, ramp_end + settle, 1e-18);

            // each try's stop after the 100 ms rest, with every digit, and a
            // largest step that keeps ngspice's smallest within the stop's
            // units in the last place
            EXPECT_EQ(point.fields.at("write_stops"), flowell::flow::write_stops(&write, window, method.window_tries));
            EXPECT_EQ(point.fields.at("offset"), flowell::format_time(write.offset));
            EXPECT_DOUBLE_EQ(write.rest, 0.1);
            EXPECT_GT(write.offset, write.rest);
            double largest = flowell::flow::largest_step_to(write.rest, write.offset);
            EXPECT_NEAR(number(point.fields, "write_step"), largest, largest * 1e-9);
            EXPECT_LT(number(point.fields, "write_step"), write.rest / 100);
            auto stops = flowell::split_whitespace(point.fields.at("write_stops"));
            ASSERT_EQ(stops.size(), 4u);
            for (size_t k = 0; k < stops.size(); ++k) {
                ASSERT_EQ(stops[k].front(), '"');
                double stop = flowell::parse_number(stops[k].substr(1, stops[k].size() - 2)).value();
                // within a unit in the last place of 0.1 s and the window's tenth digit
                EXPECT_NEAR(stop - write.offset, window * std::pow(2.0, static_cast<double>(k)), 3e-17) << k;
            }
        }
    }
}

TEST_F(LatchEnergySession, DataEdgesRunFromAnOperatingPoint)
{
    auto plan = flowell::check::energy_session(*context, data_arc(), points());
    for (const auto& block : plan.blocks) {
        EXPECT_TRUE(contains(block.fields.at("side_alters"), "alter vsleep_b dc=1.8"));
        ASSERT_EQ(block.points.size(), 2u);
        for (const auto& point : block.points) {
            EXPECT_EQ(point.fields.at("written"), "0");
            EXPECT_EQ(point.fields.at("offset"), "0");
            EXPECT_EQ(point.fields.at("write_stops"), "\"0\" \"0\" \"0\" \"0\"");
            EXPECT_EQ(point.fields.at("write_alters"), "* no latch write");
            EXPECT_EQ(point.fields.at("hold_pwl"), point.fields.at("pwl"));
        }
    }
}

TEST_F(LatchEnergySession, DeckRendersEveryFieldAndMeasuresFromTheOffset)
{
    for (const auto& arc : arcs) {
        auto plan = flowell::check::energy_session(*context, arc, points());
        auto text = flowell::spice::render_session(plan);
        for (size_t k = 0; k < text.blocks.size(); ++k) {
            const std::string& block  = text.blocks[k];
            const auto&        fields = plan.blocks[k].points[0].fields;
            const std::string  offset = fields.at("offset");
            EXPECT_FALSE(contains(block, "{{")) << block;
            EXPECT_TRUE(contains(block, "meas tran t50 trig at=" + offset + " targ v(q) val=0.9 rise=last\n")) << block;
            EXPECT_TRUE(contains(block, "meas tran q_vpwr  integ i(vvpwr) from=" + offset + " to=$window_end\n"))
                << block;
            EXPECT_TRUE(contains(block, "set write_stops = ( " + fields.at("write_stops") + " )")) << block;
            EXPECT_TRUE(contains(block, "tran $&step $window_end 0 " + fields.at("write_step") + "\n")) << block;
            EXPECT_TRUE(contains(block, arc.enable_arc() ? "if 1 = 1" : "if 0 = 1")) << block;
            EXPECT_FALSE(contains(block, " when ")) << block;
        }
        EXPECT_TRUE(contains(text.preamble, "xdut.a_381_369#")) << text.preamble;
    }
}

TEST_F(LatchEnergySession, EveryRunOfAWrittenEdgeBreaksAtTheRestsLastDecade)
{
    auto plan = flowell::check::energy_session(*context, enable_arc(), points());
    auto text = flowell::spice::render_session(plan);
    for (size_t k = 0; k < text.blocks.size(); ++k) {
        const std::string& rest_from = plan.blocks[k].points[0].fields.at("rest_from");
        EXPECT_NEAR(flowell::parse_number(rest_from).value(), 0.01, 1e-8) << rest_from;
        EXPECT_TRUE(contains(text.blocks[k], "alter @vbreak[pwl] = [ 0 0 " + rest_from + " 0 ]\n"));
        EXPECT_TRUE(contains(text.blocks[k], "let window_breaks[0] = " + rest_from + "\n"));
        EXPECT_TRUE(contains(text.blocks[k], "let breaks[0] = " + rest_from + "\n"));
    }
}

TEST_F(LatchEnergySession, AWrittenTimingPointWeighsEightAndADataPointTwoForThePool)
{
    std::vector<flowell::flow::TablePoint> table = {{0.01, 0.0005}};
    for (const auto& arc : arcs)
        EXPECT_EQ(flowell::flow::timing_session(*context, arc, table, flowell::flow::Edges::both).point_weight,
                  arc.enable_arc() ? 8u : 2u);
}

TEST(LatchLargestStep, SmallestStepStaysWithinTheStopsUnitsInTheLastPlace)
{
    // at a stop near 0.1 s a unit in the last place is 2^-56 s, so the bound,
    // half of 100 units over 1e-11, is below a hundredth of a 0.1 s rest
    double stop  = 0.10000000111833333;
    double unit  = std::nextafter(stop, 1.0) - stop;
    double step  = flowell::flow::largest_step_to(0.1, stop);
    EXPECT_DOUBLE_EQ(unit, std::ldexp(1.0, -56));
    EXPECT_DOUBLE_EQ(step, 0.5 * 100 * unit / 1e-11);
    EXPECT_LT(step, 0.1 / 100);
    EXPECT_LE(1e-11 * step, 50 * unit * (1 + 1e-12));

    // at a stop past 1 s the hundredth of the rest is the smaller
    EXPECT_DOUBLE_EQ(flowell::flow::largest_step_to(0.1, 1.1), 0.1 / 100);

    // a stop just past 0.125 s doubles the unit and the bound
    EXPECT_DOUBLE_EQ(flowell::flow::largest_step_to(0.1, 0.125), 2 * step);
    EXPECT_DOUBLE_EQ(flowell::flow::largest_step_to(0.1, std::nextafter(0.125, 0.0)), step);
}

TEST_F(LatchEnergySession, LevelsAtTheOffsetAreFoundAtItsRenderedText)
{
    auto plan = flowell::check::energy_session(*context, enable_arc(), points());
    auto text = flowell::spice::render_session(plan);
    for (size_t k = 0; k < text.blocks.size(); ++k)
        for (const auto& point : plan.blocks[k].points) {
            const std::string& offset = point.fields.at("offset");
            EXPECT_GE(offset.size(), 17u) << offset;
            EXPECT_TRUE(contains(text.blocks[k], "meas tran v_out_start find v(q) at=" + offset + "\n"));
            EXPECT_TRUE(contains(text.blocks[k], "meas tran i_vpwr  find i(vvpwr) at=" + offset + "\n"));
            EXPECT_TRUE(contains(text.blocks[k], "meas tran level_at_offset find v($node) at=" + offset + " "));
        }
}

TEST_F(LatchEnergySession, WrittenLevelsStartAtTheWrittenRail)
{
    const auto& corner = config->corners.front();
    auto        edges  = flowell::flow::arc_edges(enable_arc());
    EdgeLevels  rise   = flowell::check::edge_levels(*context, corner, enable_arc(),
                                                     flowell::check::output_edge(edges, true, enable_arc()));
    EXPECT_TRUE(rise.written);
    EXPECT_DOUBLE_EQ(rise.held_share, 0.1);
    EXPECT_DOUBLE_EQ(rise.input_start, 0.0);
    EXPECT_DOUBLE_EQ(rise.input_end, 1.8);
    EXPECT_DOUBLE_EQ(rise.output_start, 0.0);
    EXPECT_DOUBLE_EQ(rise.output_end, 1.8);
    ASSERT_FALSE(rise.nodes.empty());
    EXPECT_EQ(rise.nodes.back(), "q");

    EdgeLevels fall = flowell::check::edge_levels(*context, corner, enable_arc(),
                                                  flowell::check::output_edge(edges, false, enable_arc()));
    EXPECT_TRUE(fall.written);
    EXPECT_DOUBLE_EQ(fall.input_start, 0.0);
    EXPECT_DOUBLE_EQ(fall.input_end, 1.8);
    EXPECT_DOUBLE_EQ(fall.output_start, 1.8);
    EXPECT_DOUBLE_EQ(fall.output_end, 0.0);

    auto       data_edges = flowell::flow::arc_edges(data_arc());
    EdgeLevels data       = flowell::check::edge_levels(*context, corner, data_arc(),
                                                        flowell::check::output_edge(data_edges, true, data_arc()));
    EXPECT_FALSE(data.written);
    EXPECT_DOUBLE_EQ(data.held_share, 0.0);
}

TEST_F(LatchEnergySession, OutputWrittenToTheLevelItsEdgeEndsAtIsAnError)
{
    auto edge    = flowell::flow::arc_edges(enable_arc()).front();
    edge.written = edge.output_rising;
    EXPECT_THROW(flowell::check::edge_levels(*context, config->corners.front(), enable_arc(), edge), Error);
}

TEST_F(LatchEnergySession, EdgeOfEachOutputMustBeThereOnce)
{
    auto edges = flowell::flow::arc_edges(enable_arc());
    EXPECT_TRUE(flowell::check::output_edge(edges, true, enable_arc()).output_rising);
    EXPECT_FALSE(flowell::check::output_edge(edges, false, enable_arc()).output_rising);

    auto twice = edges;
    twice[1]   = twice[0];
    EXPECT_THROW(flowell::check::output_edge(twice, true, enable_arc()), Error);
    EXPECT_THROW(flowell::check::output_edge(twice, false, enable_arc()), Error);
    EXPECT_THROW(flowell::check::output_edge({}, true, enable_arc()), Error);
}

// ----------------------------------------------------------------------------
// Logs in place of ngspice, one a session
// ----------------------------------------------------------------------------

namespace {

// A settled record at 1.8 V rails; a written one carries its hold
struct RecordParts {
    std::string id;
    double      energy      = 0;
    double      v_in_start  = 0;
    double      v_in_end    = 1.8;
    double      v_start     = 0;
    double      start_off   = 0;
    int         start_node  = 0;
    double      hold_drift  = 0;
};

std::string record_line(const RecordParts& parts)
{
    bool rising = parts.id == "rise";
    return fmt::format("flowell POINT block={} id={} status=ok e_internal={:g} e_supplies=1e-13 e_leakage=1e-20 "
                       "e_tail=0 e_load=0 p_start=8e-12 p_end=8e-12 t50=4e-10 window=2.5e-09 v_start={:g} v_end={} "
                       "v_in_start={:g} v_in_end={:g} end_off=1e-05 tail_off=0 t_settled=2.5e-09 v_final={} "
                       "start_off={:g} start_node={} hold_drift={:g}\n",
                       corner_name, parts.id, parts.energy, parts.v_start, rising ? 1.8 : 0, parts.v_in_start,
                       parts.v_in_end, rising ? 1.8 : 0, parts.start_off, parts.start_node, parts.hold_drift);
}

// The data arc's records: D rises with Q and falls with it
std::string data_log()
{
    RecordParts rise{"rise", d_rise * 1e-12, 0, 1.8, 0};
    RecordParts fall{"fall", d_fall * 1e-12, 1.8, 0, 1.8};
    return record_line(rise) + record_line(fall) + "flowell DONE\n";
}

// The enable arc's records: SLEEP_B rises on both, from a held state
RecordParts enable_record(bool rising)
{
    RecordParts parts;
    parts.id         = rising ? "rise" : "fall";
    parts.energy     = (rising ? enable_rise : enable_fall) * 1e-12;
    parts.v_start    = rising ? 0.0 : 1.8;
    parts.start_off  = 0.001;
    parts.start_node = 7;
    parts.hold_drift = 2e-6;
    return parts;
}

std::string enable_log(const RecordParts& rise = enable_record(true), const RecordParts& fall = enable_record(false))
{
    return record_line(rise) + record_line(fall) + "flowell DONE\n";
}

// A scratch folder with the configuration of one corner and the case library
class LatchFolder {
public:
    explicit LatchFolder(const std::string& corner = corner_name, const std::string& temp = "27",
                         const std::string& vrbb = "0.0")
        : corner_(corner)
    {
        options.config_path    = (scratch_.path() / "flowell.toml").string();
        options.decks_folder   = "decks";
        options.library_folder = (scratch_.path() / "lib").string();
        options.run_folder     = (scratch_.path() / "run").string();
        flowell::write_file_atomic(options.config_path, flowell::test::one_corner_config(cell_name, corner, temp, vrbb));
        write_library(replaced(flowell::read_file(case_path), library, "sky130_fd_sc_hd_flowell__" + corner));
    }

    fs::path library_path() const
    {
        return fs::path(options.library_folder) / corner_ / ("sky130_fd_sc_hd_flowell__" + corner_ + ".lib");
    }

    void write_library(const std::string& text) const { flowell::write_file_atomic(library_path(), text); }

    std::string check_error() const
    {
        try {
            flowell::check::energy_check(options, cell_name);
        } catch (const Error& error) {
            return error.what();
        }
        return "no error";
    }

    const fs::path& path() const { return scratch_.path(); }

    CheckOptions options;

private:
    std::string                  corner_;
    flowell::test::ScratchFolder scratch_;
};

// While in scope, ngspice is replaced by a command that prints the canned log
// of the session whose deck it is given
class CannedSessions {
public:
    CannedSessions(const LatchFolder& folder, const std::string& data, const std::string& enable)
    {
        if (const char* value = std::getenv("LAUNCH"))
            saved_ = value;
        fs::path canned = folder.path() / "canned";
        flowell::write_file_atomic(canned / (cell_name + "__energy__D_Q.sp"), data);
        flowell::write_file_atomic(canned / (cell_name + "__energy__SLEEP_B_Q.sp"), enable);
        ::setenv("LAUNCH", ("sh -c 'cat " + canned.string() + "/\"$2\"'").c_str(), 1);
    }

    ~CannedSessions()
    {
        if (saved_.empty())
            ::unsetenv("LAUNCH");
        else
            ::setenv("LAUNCH", saved_.c_str(), 1);
    }

    CannedSessions(const CannedSessions&)            = delete;
    CannedSessions& operator=(const CannedSessions&) = delete;

private:
    std::string saved_;
};

}  // namespace

TEST(LatchEnergyLog, BothArcsGiveRowsByOutputEdge)
{
    LatchFolder    folder;
    CannedSessions canned(folder, data_log(), enable_log());
    auto rows = flowell::check::energy_check(folder.options, cell_name);
    ASSERT_EQ(rows.size(), 4u);
    EXPECT_EQ(rows[0].item, "D>Q rise_power");
    EXPECT_EQ(rows[1].item, "D>Q fall_power");
    EXPECT_EQ(rows[2].item, "SLEEP_B>Q rise_power");
    EXPECT_EQ(rows[3].item, "SLEEP_B>Q fall_power");
    EXPECT_NEAR(rows[2].ngspice, enable_rise, 1e-12);
    EXPECT_NEAR(rows[3].ngspice, enable_fall, 1e-12);
    for (const auto& row : rows)
        EXPECT_TRUE(row.pass) << row.item << ": " << row.error_pct << "%";
}

TEST(LatchEnergyLog, SwappedEnableEdgesFail)
{
    LatchFolder folder;
    std::string text = flowell::read_file(case_path);
    text = replaced(text, "\"0.0151, 0.0172336, 0.0191\"", "\"0.0151, 0.016263, 0.0191\"");
    text = replaced(text, "\"0.0131, 0.016263, 0.0181\"", "\"0.0131, 0.0172336, 0.0181\"");
    folder.write_library(text);
    CannedSessions canned(folder, data_log(), enable_log());
    auto rows = flowell::check::energy_check(folder.options, cell_name);
    ASSERT_EQ(rows.size(), 4u);
    EXPECT_TRUE(rows[0].pass);
    EXPECT_TRUE(rows[1].pass);
    EXPECT_FALSE(rows[2].pass) << rows[2].error_pct;
    EXPECT_FALSE(rows[3].pass) << rows[3].error_pct;
}

TEST(LatchEnergyLog, DoubledEnableRisePowerFails)
{
    LatchFolder folder;
    folder.write_library(replaced(flowell::read_file(case_path), "\"0.0151, 0.0172336, 0.0191\"",
                                  "\"0.0151, 0.0344672, 0.0191\""));
    CannedSessions canned(folder, data_log(), enable_log());
    auto rows = flowell::check::energy_check(folder.options, cell_name);
    ASSERT_EQ(rows.size(), 4u);
    EXPECT_FALSE(rows[2].pass);
    EXPECT_NEAR(rows[2].error_pct, 100.0, 1e-6);
    EXPECT_TRUE(rows[3].pass);
}

TEST(LatchEnergyLog, OutputJustPastTheHeldShareAtTheOffsetFails)
{
    // 10% of 1.8 V is 0.18 V
    for (double v_start : {0.179, 0.181}) {
        LatchFolder folder;
        RecordParts rise = enable_record(true);
        rise.v_start     = v_start;
        CannedSessions canned(folder, data_log(), enable_log(rise));
        std::string    error = folder.check_error();
        if (v_start < 0.18) {
            EXPECT_EQ(error, "no error");
            continue;
        }
        EXPECT_TRUE(contains(error, "point tt_027C_1v80/rise: the output written to 0 V is 0.181 V at the offset"))
            << error;
        EXPECT_TRUE(contains(error, "__energy__SLEEP_B_Q.log")) << error;
    }
}

TEST(LatchEnergyLog, NodeStillMovingAtTheOffsetFailsNamingIt)
{
    LatchFolder folder;
    RecordParts rise = enable_record(true);
    rise.start_off   = 0.441511;
    CannedSessions canned(folder, data_log(), enable_log(rise));
    std::string    error = folder.check_error();
    EXPECT_TRUE(contains(error, "node xdut.a_381_369# lies 0.441511 V from its held level at the offset")) << error;
    EXPECT_TRUE(contains(error, "__energy__SLEEP_B_Q.log")) << error;
}

TEST(LatchEnergyLog, EnableRecordWithoutItsHoldFails)
{
    LatchFolder folder;
    std::string log = enable_log();
    log             = replaced(log, " hold_drift=2e-06", "");
    CannedSessions canned(folder, data_log(), log);
    std::string    error = folder.check_error();
    EXPECT_TRUE(contains(error, "has no value hold_drift")) << error;
}

TEST(LatchEnergyLog, DataRecordWithAHoldFails)
{
    LatchFolder folder;
    std::string log = replaced(data_log(), "hold_drift=0", "hold_drift=1e-06");
    CannedSessions canned(folder, log, enable_log());
    std::string    error = folder.check_error();
    EXPECT_TRUE(contains(error, "yet the record holds a hold run")) << error;
    EXPECT_TRUE(contains(error, "__energy__D_Q.log")) << error;
}

// The library is read before any simulation, so these fail without ngspice
TEST(LatchEnergyLibrary, EnableArcWithAWhenFails)
{
    LatchFolder folder;
    folder.write_library(replaced(flowell::read_file(case_path), "related_pin : \"SLEEP_B\";",
                                  "related_pin : \"SLEEP_B\";\n                when : \"D\";"));
    std::string error = folder.check_error();
    EXPECT_TRUE(contains(error, "arc SLEEP_B>Q: when \"D\" is none of its sensitising side states")) << error;
    EXPECT_TRUE(contains(error, folder.library_path().string())) << error;
}

TEST(LatchEnergyLibrary, DataArcWithoutItsWhenFails)
{
    LatchFolder folder;
    folder.write_library(replaced(flowell::read_file(case_path), "when : \"SLEEP_B\";", ""));
    std::string error = folder.check_error();
    EXPECT_TRUE(contains(error, "arc D>Q: when \"\" is none of its sensitising side states")) << error;
}

TEST(LatchEnergyLibrary, MissingEnableGroupFails)
{
    LatchFolder folder;
    folder.write_library(replaced(flowell::read_file(case_path), "related_pin : \"SLEEP_B\";",
                                  "related_pin : \"SLEEP\";"));
    std::string error = folder.check_error();
    EXPECT_TRUE(contains(error, "has no internal_power group with related_pin SLEEP_B")) << error;
}

// ----------------------------------------------------------------------------
// Through ngspice at tt_027C_1v80_rbb0v60
// ----------------------------------------------------------------------------

// With SLEEP_B low after the write pulse, D's move couples a_381_369# (D
// rising) above VPWR and a_381_47# (D falling) below VGND, each between two
// off devices, and they relax for milliseconds, most slowly at 27 C with
// 0.6 V of bias. After the 100 ms rest of flow::latch_write, in the check's
// session of all six corners at 0.282311 ns and 0.00900162 pF at 879eaca,
// every node lay within 0.9 uV of its level at the end of the hold (the
// write alone, out to 1 s) and the hold moved at most 2 uV over its last
// decade, against a settle band of 9 mV. The written edges therefore start
// from the held state, and the supply currents at the offset give its
// static power in picowatts. The same edges in the characteriser's timing
// deck give the same supply, tail and load energy within 0.2%.
TEST(LatchEnergyNgspice, EnableEdgesStartFromTheSettledHeldState)
{
    const std::string slow = "tt_027C_1v80_rbb0v60";
    LatchFolder       folder(slow, "27", "0.6");
    std::vector<flowell::check::CheckRow> rows;
    ASSERT_NO_THROW(rows = flowell::check::energy_check(folder.options, cell_name));
    ASSERT_EQ(rows.size(), 4u);
    EXPECT_EQ(rows[2].item, "SLEEP_B>Q rise_power");
    EXPECT_EQ(rows[3].item, "SLEEP_B>Q fall_power");

    Config                      config  = flowell::read_config(folder.options.config_path);
    flowell::liberty::KitHeader kit     = flowell::liberty::KitHeader::read(config.kit_header);
    auto                        context = flowell::flow::make_context(config, kit, cell_name, "decks");
    auto                        arcs    = flowell::flow::cell_arcs(context.cell);
    fs::path                    logs    = fs::path(folder.options.run_folder) / cell_name;

    // the data arc ran from operating points, without a hold
    auto data = flowell::spice::parse_log(flowell::read_file(logs / (cell_name + "__energy__D_Q.log")));
    ASSERT_EQ(data.records.size(), 2u);
    for (const auto& record : data.records) {
        EXPECT_EQ(record.value("start_off"), 0.0) << record.id;
        EXPECT_EQ(record.value("hold_drift"), 0.0) << record.id;
    }

    // the enable arc's hold settles, every node lies at its held level at the
    // offset, and the static power there is the held state's
    auto enable = flowell::spice::parse_log(flowell::read_file(logs / (cell_name + "__energy__SLEEP_B_Q.log")));
    ASSERT_EQ(enable.records.size(), 2u);
    std::map<std::string, const Record*> checked;
    for (const auto& record : enable.records) {
        checked[record.id] = &record;
        bool rising = record.id == "rise";
        EXPECT_LT(record.value("hold_drift"), 0.009) << record.id;
        EXPECT_LT(record.value("start_off"), 0.009) << record.id;
        EXPECT_NEAR(record.value("v_start"), rising ? 0.0 : 1.8, 0.009) << record.id;
        EXPECT_GT(record.value("p_start"), 0.0) << record.id;
        EXPECT_LT(record.value("p_start"), 1e-9) << record.id;
        EXPECT_LT(record.value("e_leakage"), 1e-4 * record.value("e_internal")) << record.id;
        EXPECT_GT(record.value("t_settled"), record.value("window")) << record.id;
    }

    // the characteriser's timing deck at the same point
    auto plan = flowell::flow::timing_session(context, arcs[1], {{0.122474, 0.00900162}});
    std::string log_name;
    auto        timing = flowell::spice::run_uncached(plan, folder.path() / "timing", log_name);
    auto        block  = flowell::spice::check_block(slow, {"p0_rise", "p0_fall"}, timing.records);
    ASSERT_TRUE(block.ok()) << block.failure;
    for (bool rising : {true, false}) {
        const Record& written = block.points.at(rising ? "p0_rise" : "p0_fall");
        const Record& check   = *checked.at(rising ? "rise" : "fall");
        double supplied = -(1.8 * (written.value("q_vpwr") + written.value("q_kapwr")) + 2.4 * written.value("q_vpb")
                            - 0.6 * written.value("q_vnb"));
        double loaded   = rising ? 0.00900162e-12 * 1.8 * (written.value("v_final") - written.value("v_start")) : 0.0;
        double characterised = supplied + written.value("e_tail") - loaded;
        double own = check.value("e_supplies") + check.value("e_tail") - check.value("e_load");
        EXPECT_NEAR(own / characterised, 1.0, 0.002) << (rising ? "rise" : "fall") << ": " << own << " J against "
                                                     << characterised << " J";
    }
}
