// ----------------------------------------------------------------------------
// test_session_deck.cpp    Timing deck of one arc at every corner
// ----------------------------------------------------------------------------
#include <gtest/gtest.h>

#include <cmath>
#include <memory>
#include <sstream>
#include <string>
#include <vector>

#include "common/error.hpp"
#include "common/text.hpp"
#include "config/config.hpp"
#include "flow/arcs.hpp"
#include "flow/plan.hpp"
#include "liberty/kit.hpp"
#include "spice/models.hpp"
#include "spice/session.hpp"

using flowell::Config;
using flowell::Corner;
using flowell::Error;
using flowell::read_config;
using flowell::flow::Arc;
using flowell::flow::CellContext;
using flowell::flow::TablePoint;
using flowell::liberty::KitHeader;
using flowell::spice::SessionPlan;
using flowell::spice::SessionText;

namespace {

const char* const cell_name = "sky130_fd_sc_hd__lpflow_clkinvkapwr_4";

// (slew ns, load pF) at the ends of the kit's index and one inside
const std::vector<TablePoint> table_points = {{0.01, 0.0005}, {0.3, 0.02}, {1.5, 0.7846167}};

std::vector<std::string> lines_of(const std::string& text)
{
    std::vector<std::string> lines;
    std::istringstream       stream(text);
    std::string              line;
    while (std::getline(stream, line))
        lines.push_back(line);
    return lines;
}

size_t count_of(const std::string& text, const std::string& part)
{
    size_t count = 0;
    for (size_t at = text.find(part); at != std::string::npos; at = text.find(part, at + 1))
        ++count;
    return count;
}

// Volts set by "alter SOURCE dc=V" in a block, or NaN if the line is absent
double altered_dc(const std::string& block, const std::string& source)
{
    for (const auto& line : lines_of(block)) {
        auto words = flowell::split_whitespace(line);
        if (words.size() == 3 && words[0] == "alter" && words[1] == source && flowell::starts_with(words[2], "dc="))
            return flowell::parse_number(words[2].substr(3)).value_or(std::nan(""));
    }
    return std::nan("");
}

std::string option_temp(const std::string& block)
{
    for (const auto& line : lines_of(block))
        if (flowell::starts_with(line, "option temp="))
            return line.substr(12);
    return "";
}

}  // namespace

// ----------------------------------------------------------------------------
// Fixture
// ----------------------------------------------------------------------------

class SessionDeck : public ::testing::Test {
protected:
    static void SetUpTestSuite()
    {
        config  = std::make_unique<Config>(read_config("config/flowell.toml"));
        kit     = std::make_unique<KitHeader>(KitHeader::read(config->kit_header));
        context = std::make_unique<CellContext>(flowell::flow::make_context(*config, *kit, cell_name, "decks"));
        auto arcs = flowell::flow::combinational_arcs(context->cell);
        ASSERT_EQ(arcs.size(), 1u);
        arc  = std::make_unique<Arc>(arcs.front());
        plan = std::make_unique<SessionPlan>(flowell::flow::timing_session(*context, *arc, table_points));
        text = std::make_unique<SessionText>(flowell::spice::render_session(*plan));
    }

    static void TearDownTestSuite()
    {
        text.reset();
        plan.reset();
        arc.reset();
        context.reset();
        kit.reset();
        config.reset();
    }

    static std::string whole_deck()
    {
        std::vector<size_t> every;
        for (size_t i = 0; i < text->blocks.size(); ++i)
            every.push_back(i);
        return text->deck(every);
    }

    static std::unique_ptr<Config>      config;
    static std::unique_ptr<KitHeader>   kit;
    static std::unique_ptr<CellContext> context;
    static std::unique_ptr<Arc>         arc;
    static std::unique_ptr<SessionPlan> plan;
    static std::unique_ptr<SessionText> text;
};

std::unique_ptr<Config>      SessionDeck::config;
std::unique_ptr<KitHeader>   SessionDeck::kit;
std::unique_ptr<CellContext> SessionDeck::context;
std::unique_ptr<Arc>         SessionDeck::arc;
std::unique_ptr<SessionPlan> SessionDeck::plan;
std::unique_ptr<SessionText> SessionDeck::text;

// ----------------------------------------------------------------------------
// Blocks
// ----------------------------------------------------------------------------

TEST_F(SessionDeck, APointOfACellWithoutALatchWeighsOne)
{
    EXPECT_EQ(plan->point_weight, 1u);
}

TEST(SessionPoolSize, PointsOverEveryBlockTimesTheWeight)
{
    SessionPlan weighed;
    weighed.blocks.resize(2);
    weighed.blocks[0].points.resize(60);
    weighed.blocks[1].points.resize(40);
    weighed.point_weight = 8;

    // a weighed session of 100 points lies between plain ones of 700 and 900
    SessionPlan smaller, larger;
    smaller.blocks.resize(1);
    smaller.blocks[0].points.resize(700);
    larger.blocks.resize(1);
    larger.blocks[0].points.resize(900);
    EXPECT_EQ(flowell::spice::pool_size(weighed), 800u);
    EXPECT_GT(flowell::spice::pool_size(weighed), flowell::spice::pool_size(smaller));
    EXPECT_LT(flowell::spice::pool_size(weighed), flowell::spice::pool_size(larger));
    EXPECT_EQ(flowell::spice::pool_size(SessionPlan{}), 0u);
}

TEST_F(SessionDeck, ArcIsTheInvertingOne)
{
    EXPECT_EQ(arc->related_pin, "A");
    EXPECT_EQ(arc->pin, "Y");
    EXPECT_EQ(arc->timing_sense, "negative_unate");
}

TEST_F(SessionDeck, SixBlocksOneACorner)
{
    ASSERT_EQ(config->corners.size(), 6u);
    ASSERT_EQ(plan->blocks.size(), 6u);
    ASSERT_EQ(text->blocks.size(), 6u);
    for (size_t i = 0; i < config->corners.size(); ++i) {
        EXPECT_EQ(plan->blocks[i].name, config->corners[i].name);
        EXPECT_EQ(count_of(text->blocks[i], "* corner " + config->corners[i].name + "\n"), 1u) << i;
        for (size_t j = 0; j < config->corners.size(); ++j) {
            if (j != i) {
                EXPECT_EQ(text->blocks[i].find("block=" + config->corners[j].name + " "), std::string::npos)
                    << config->corners[i].name << " names " << config->corners[j].name;
            }
        }
    }
}

TEST_F(SessionDeck, EachBlockSetsItsTemperature)
{
    ASSERT_EQ(text->blocks.size(), config->corners.size());
    for (size_t i = 0; i < config->corners.size(); ++i) {
        const Corner& corner = config->corners[i];
        EXPECT_EQ(count_of(text->blocks[i], "option temp="), 1u) << corner.name;
        auto temp = flowell::parse_number(option_temp(text->blocks[i]));
        ASSERT_TRUE(temp.has_value()) << corner.name;
        EXPECT_DOUBLE_EQ(*temp, corner.temperature) << corner.name;
    }
    EXPECT_EQ(option_temp(text->blocks[0]), "27");
    EXPECT_EQ(option_temp(text->blocks[3]), "125");
}

TEST_F(SessionDeck, EachBlockSetsItsSuppliesAndWellBias)
{
    ASSERT_EQ(text->blocks.size(), config->corners.size());
    for (size_t i = 0; i < config->corners.size(); ++i) {
        const Corner&      corner = config->corners[i];
        const std::string& block  = text->blocks[i];
        EXPECT_NEAR(altered_dc(block, "vvpwr"), 1.8, 1e-12) << corner.name;
        EXPECT_NEAR(altered_dc(block, "vkapwr"), 1.8, 1e-12) << corner.name;
        EXPECT_NEAR(altered_dc(block, "vvgnd"), 0.0, 1e-12) << corner.name;
        EXPECT_NEAR(altered_dc(block, "vvpb"), corner.vpwr + corner.vrbb, 1e-12) << corner.name;
        EXPECT_NEAR(altered_dc(block, "vvnb"), -corner.vrbb, 1e-12) << corner.name;
    }
}

TEST_F(SessionDeck, ReverseBiasCornersSetTheirWells)
{
    const std::vector<std::pair<std::string, std::pair<double, double>>> wells = {
        {"tt_027C_1v80", {1.8, 0.0}},         {"tt_027C_1v80_rbb0v30", {2.1, -0.3}},
        {"tt_027C_1v80_rbb0v35", {2.15, -0.35}}, {"tt_125C_1v80", {1.8, 0.0}},
        {"tt_125C_1v80_rbb0v30", {2.1, -0.3}}, {"tt_125C_1v80_rbb0v35", {2.15, -0.35}}};
    ASSERT_EQ(text->blocks.size(), wells.size());
    for (size_t i = 0; i < wells.size(); ++i) {
        EXPECT_EQ(plan->blocks[i].name, wells[i].first);
        EXPECT_NEAR(altered_dc(text->blocks[i], "vvpb"), wells[i].second.first, 1e-12) << wells[i].first;
        EXPECT_NEAR(altered_dc(text->blocks[i], "vvnb"), wells[i].second.second, 1e-12) << wells[i].first;
    }
}

TEST_F(SessionDeck, EveryBlockAltersEverySupplyOnce)
{
    for (size_t i = 0; i < text->blocks.size(); ++i)
        for (const char* source : {"vvpwr ", "vkapwr ", "vvgnd ", "vvpb ", "vvnb "})
            EXPECT_EQ(count_of(text->blocks[i], std::string("alter ") + source), 1u) << plan->blocks[i].name << " " << source;
}

// ----------------------------------------------------------------------------
// Models and records
// ----------------------------------------------------------------------------

TEST_F(SessionDeck, ModelsAreLoadedOnce)
{
    std::vector<std::string> libraries;
    for (const auto& line : lines_of(whole_deck()))
        if (flowell::starts_with(flowell::to_lower(flowell::trim(line)), ".lib")
            || line.find("flowell-models") != std::string::npos)
            libraries.push_back(line);
    ASSERT_EQ(libraries.size(), 1u);
    EXPECT_EQ(libraries.front(), ".include \"" + flowell::spice::section_file(config->kit_models, "tt") + "\"");
    EXPECT_NE(text->preamble.find(libraries.front()), std::string::npos);
    for (const auto& block : text->blocks) {
        EXPECT_EQ(block.find(".lib"), std::string::npos);
        EXPECT_EQ(block.find(".include"), std::string::npos);
    }
}

TEST_F(SessionDeck, DeckBeginsWithItsTitleAndEndsOnce)
{
    std::string deck = whole_deck();
    EXPECT_TRUE(flowell::starts_with(deck, "flowell timing " + std::string(cell_name) + " A to Y\n"));
    EXPECT_EQ(count_of(deck, "echo flowell DONE\n"), 1u);
    EXPECT_EQ(count_of(deck, "\n.end\n"), 1u);
    EXPECT_EQ(deck.compare(deck.size() - text->end.size(), text->end.size(), text->end), 0);
    EXPECT_EQ(count_of(deck, "\n.control\n"), 1u);
    EXPECT_EQ(count_of(deck, "\n.endc\n"), 1u);
}

TEST_F(SessionDeck, EveryPointHasARecordLine)
{
    ASSERT_EQ(plan->blocks.size(), text->blocks.size());
    for (size_t i = 0; i < plan->blocks.size(); ++i) {
        const auto& block = plan->blocks[i];
        ASSERT_EQ(block.points.size(), 2 * table_points.size()) << block.name;
        // one line for each status: ok, a tail that never settles, a window never reached
        for (const auto& point : block.points) {
            std::string record = "echo flowell POINT block=" + block.name + " id=" + point.id + " status=";
            for (const char* status : {"ok ", "tail ", "window "})
                EXPECT_EQ(count_of(text->blocks[i], record + status), 1u) << block.name << "/" << point.id << " " << status;
            EXPECT_EQ(count_of(text->blocks[i], record), 3u) << block.name << "/" << point.id;
        }
        EXPECT_EQ(count_of(text->blocks[i], "echo flowell POINT "), 3 * block.points.size()) << block.name;
    }
}

TEST_F(SessionDeck, PointIdsNameBothOutputEdgesOfEachTablePoint)
{
    for (const auto& block : plan->blocks) {
        std::vector<std::string> ids;
        for (const auto& point : block.points)
            ids.push_back(point.id);
        EXPECT_EQ(ids, (std::vector<std::string>{"p0_fall", "p0_rise", "p1_fall", "p1_rise", "p2_fall", "p2_rise"}))
            << block.name;
    }
}

TEST_F(SessionDeck, SplitSessionsHoldOneInputEdgeEach)
{
    using flowell::flow::Edges;
    auto rising  = flowell::flow::timing_session(*context, *arc, table_points, Edges::rising);
    auto falling = flowell::flow::timing_session(*context, *arc, table_points, Edges::falling);
    EXPECT_EQ(rising.name, plan->name + "__in_rise");
    EXPECT_EQ(falling.name, plan->name + "__in_fall");
    ASSERT_EQ(rising.blocks.size(), plan->blocks.size());
    ASSERT_EQ(falling.blocks.size(), plan->blocks.size());

    // the inverter's rising input gives the falling output
    for (size_t i = 0; i < plan->blocks.size(); ++i) {
        std::vector<std::string> up, down;
        for (const auto& point : rising.blocks[i].points)
            up.push_back(point.id);
        for (const auto& point : falling.blocks[i].points)
            down.push_back(point.id);
        EXPECT_EQ(up, (std::vector<std::string>{"p0_fall", "p1_fall", "p2_fall"})) << rising.blocks[i].name;
        EXPECT_EQ(down, (std::vector<std::string>{"p0_rise", "p1_rise", "p2_rise"})) << falling.blocks[i].name;
    }
}

TEST_F(SessionDeck, SideStateBeyondTheFirstIsNamed)
{
    auto config_file = read_config("config/flowell.toml");
    auto iso = flowell::flow::make_context(config_file, *kit, "sky130_fd_sc_hd__lpflow_isobufsrc_2", "decks");
    auto arcs = flowell::flow::combinational_arcs(iso.cell);
    Arc  data = arcs.front();
    EXPECT_EQ(flowell::flow::timing_session(iso, data, table_points).name,
              "sky130_fd_sc_hd__lpflow_isobufsrc_2__timing__A_X");
    data.side_states.push_back(data.side_states.front());
    data.chosen = 1;
    EXPECT_EQ(flowell::flow::timing_session(iso, data, table_points).name,
              "sky130_fd_sc_hd__lpflow_isobufsrc_2__timing__A_X__side1");
}

TEST_F(SessionDeck, DeckOfSomeBlocksHoldsOnlyThose)
{
    std::string deck = text->deck({4, 1});
    EXPECT_EQ(count_of(deck, "* corner "), 2u);
    EXPECT_LT(deck.find("* corner " + plan->blocks[4].name + "\n"), deck.find("* corner " + plan->blocks[1].name + "\n"));
    EXPECT_EQ(deck.find("* corner " + plan->blocks[0].name + "\n"), std::string::npos);
    EXPECT_TRUE(flowell::starts_with(deck, text->preamble));
}

// ----------------------------------------------------------------------------
// Static levels and the tail run
// ----------------------------------------------------------------------------

TEST_F(SessionDeck, EachBlockSetsTheLeakageGmin)
{
    // at ngspice's default of 1e-12 a stack node rests elsewhere than in the
    // leakage session, and the edge that leaves it starts from another state
    for (size_t i = 0; i < text->blocks.size(); ++i) {
        EXPECT_EQ(count_of(text->blocks[i], "\noption gmin="), 1u) << plan->blocks[i].name;
        EXPECT_EQ(count_of(text->blocks[i], "\noption gmin=1e-18\n"), 1u) << plan->blocks[i].name;
    }
}

TEST_F(SessionDeck, SettleNodesAreTheInnerNodesAndTheOutput)
{
    std::string expected;
    for (const auto& inner : context->inner_nodes)
        expected += "xdut." + flowell::to_lower(inner) + " ";
    expected += "y";
    EXPECT_EQ(plan->fields.at("settle_nodes"), expected);
    EXPECT_EQ(count_of(text->preamble, "set settle_nodes = ( " + expected + " )\n"), 1u);
}

TEST_F(SessionDeck, TailFieldsFollowTheMethod)
{
    const auto& method = config->method;
    for (const auto& block : plan->blocks)
        for (const auto& point : block.points) {
            EXPECT_EQ(flowell::parse_number(point.fields.at("tail_ratio")), method.tail_ratio);
            EXPECT_DOUBLE_EQ(flowell::parse_number(point.fields.at("tail_end")).value(), method.tail_end_ms * 1e-3);
            EXPECT_DOUBLE_EQ(flowell::parse_number(point.fields.at("tail_step")).value(), method.tail_end_ms * 1e-6);
            EXPECT_EQ(point.fields.at("settle_band"), "0.009");
        }
}

TEST_F(SessionDeck, StaticStateTakesTheInputsFinalLevel)
{
    // the inverter's falling output follows a rising input
    for (const auto& block : plan->blocks)
        for (const auto& point : block.points) {
            bool falling = point.id.find("_fall") != std::string::npos;
            EXPECT_EQ(point.fields.at("input_end"), falling ? "1.8" : "0") << block.name << "/" << point.id;
        }
}

TEST_F(SessionDeck, UnknownCellFails)
{
    EXPECT_THROW(flowell::flow::make_context(*config, *kit, "sky130_fd_sc_hd__nocell_1", "decks"), Error);
}
