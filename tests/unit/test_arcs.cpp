// ----------------------------------------------------------------------------
// test_arcs.cpp    Boolean functions, timing arcs and leakage states
// ----------------------------------------------------------------------------
#include <gtest/gtest.h>

#include <map>
#include <string>
#include <vector>

#include <cmath>

#include "common/error.hpp"
#include "config/config.hpp"
#include "flow/arcs.hpp"
#include "liberty/function.hpp"
#include "liberty/kit.hpp"

using flowell::flow::Arc;
using flowell::flow::combinational_arcs;
using flowell::flow::leakage_states;
using flowell::flow::State;
using flowell::liberty::CellInterface;
using flowell::liberty::Function;
using flowell::liberty::Pin;

namespace {

// ----------------------------------------------------------------------------
// Truth tables
// ----------------------------------------------------------------------------

bool at(const std::string& text, const std::map<std::string, bool>& inputs)
{
    return Function::parse(text).evaluate(inputs);
}

// outputs for A, B = 00, 01, 10, 11
std::vector<bool> table_ab(const std::string& text)
{
    std::vector<bool> outputs;
    for (bool a : {false, true})
        for (bool b : {false, true})
            outputs.push_back(at(text, {{"A", a}, {"B", b}}));
    return outputs;
}

// ----------------------------------------------------------------------------
// Cells
// ----------------------------------------------------------------------------

Pin pin(const std::string& name, const std::string& direction, const std::string& function = "")
{
    Pin result;
    result.name               = name;
    result.direction          = direction;
    result.function           = function;
    result.related_power_pin  = "VPWR";
    result.related_ground_pin = "VGND";
    return result;
}

CellInterface cell(const std::string& name, const std::vector<Pin>& pins)
{
    CellInterface result;
    result.name = name;
    result.pins = pins;
    return result;
}

const Arc& arc_from(const std::vector<Arc>& arcs, const std::string& related_pin)
{
    for (const auto& arc : arcs)
        if (arc.related_pin == related_pin)
            return arc;
    throw flowell::Error("no arc from " + related_pin);
}

}  // namespace

// ----------------------------------------------------------------------------
// Function forms of the kit
// ----------------------------------------------------------------------------

TEST(Function, Buffer)
{
    EXPECT_FALSE(at("(A)", {{"A", false}}));
    EXPECT_TRUE(at("(A)", {{"A", true}}));
    EXPECT_EQ(Function::parse("(A)").inputs(), std::vector<std::string>{"A"});
}

TEST(Function, Inverter)
{
    EXPECT_TRUE(at("(!A)", {{"A", false}}));
    EXPECT_FALSE(at("(!A)", {{"A", true}}));
}

TEST(Function, InverterByPrime)
{
    EXPECT_TRUE(at("A'", {{"A", false}}));
    EXPECT_FALSE(at("A'", {{"A", true}}));
    EXPECT_FALSE(at("A''", {{"A", false}}));
}

TEST(Function, IsolationAnd)
{
    std::map<std::string, bool> inputs = {{"A", true}, {"SLEEP", false}};
    EXPECT_TRUE(at("(A&!SLEEP)", inputs));
    inputs["SLEEP"] = true;
    EXPECT_FALSE(at("(A&!SLEEP)", inputs));
    inputs["A"] = false;
    EXPECT_FALSE(at("(A&!SLEEP)", inputs));
    inputs["SLEEP"] = false;
    EXPECT_FALSE(at("(A&!SLEEP)", inputs));
    EXPECT_EQ(Function::parse("(A&!SLEEP)").inputs(), (std::vector<std::string>{"A", "SLEEP"}));
}

TEST(Function, IsolationOr)
{
    std::vector<bool> outputs;
    for (bool a : {false, true})
        for (bool sleep : {false, true})
            outputs.push_back(at("(A) | (SLEEP)", {{"A", a}, {"SLEEP", sleep}}));
    EXPECT_EQ(outputs, (std::vector<bool>{false, true, true, true}));
}

TEST(Function, SpaceIsAnd)
{
    EXPECT_EQ(table_ab("A B"), (std::vector<bool>{false, false, false, true}));
}

TEST(Function, StarIsAndPlusIsOr)
{
    EXPECT_EQ(table_ab("A*B"), (std::vector<bool>{false, false, false, true}));
    EXPECT_EQ(table_ab("A+B"), (std::vector<bool>{false, true, true, true}));
}

TEST(Function, Xor)
{
    EXPECT_EQ(table_ab("A^B"), (std::vector<bool>{false, true, true, false}));
}

TEST(Function, AndBindsBeforeOr)
{
    std::vector<bool> outputs;
    for (bool a : {false, true})
        for (bool b : {false, true})
            outputs.push_back(at("A&B | !A&!B", {{"A", a}, {"B", b}}));
    EXPECT_EQ(outputs, (std::vector<bool>{true, false, false, true}));
}

TEST(Function, Constants)
{
    EXPECT_TRUE(at("1", {}));
    EXPECT_FALSE(at("0", {}));
    EXPECT_TRUE(at("!0", {}));
    EXPECT_TRUE(Function::parse("1").inputs().empty());
    EXPECT_TRUE(at("A | 1", {{"A", false}}));
    EXPECT_FALSE(at("A & 0", {{"A", true}}));
}

TEST(Function, InputsAreSortedOnce)
{
    EXPECT_EQ(Function::parse("(SLEEP & A) | !A").inputs(), (std::vector<std::string>{"A", "SLEEP"}));
}

TEST(Function, TextIsKept)
{
    EXPECT_EQ(Function::parse("(A&!SLEEP)").text(), "(A&!SLEEP)");
}

TEST(Function, TrailingOperatorFails)
{
    EXPECT_THROW(Function::parse("A &"), flowell::Error);
}

TEST(Function, UnclosedParenthesisFails)
{
    EXPECT_THROW(Function::parse("(A"), flowell::Error);
}

TEST(Function, UnknownOperatorFails)
{
    EXPECT_THROW(Function::parse("A $ B"), flowell::Error);
}

TEST(Function, EmptyTextFails)
{
    EXPECT_THROW(Function::parse(""), flowell::Error);
}

TEST(Function, StrayClosingParenthesisFails)
{
    EXPECT_THROW(Function::parse("A)"), flowell::Error);
}

TEST(Function, InputWithoutValueFails)
{
    EXPECT_THROW(at("(A&!SLEEP)", {{"A", true}}), flowell::Error);
}

// ----------------------------------------------------------------------------
// Timing arcs
// ----------------------------------------------------------------------------

TEST(Arcs, BufferIsPositiveUnate)
{
    auto arcs = combinational_arcs(cell("buf", {pin("A", "input"), pin("X", "output", "(A)")}));
    ASSERT_EQ(arcs.size(), 1u);
    EXPECT_EQ(arcs[0].related_pin, "A");
    EXPECT_EQ(arcs[0].pin, "X");
    EXPECT_EQ(arcs[0].name(), "A>X");
    EXPECT_EQ(arcs[0].timing_sense, "positive_unate");
    ASSERT_EQ(arcs[0].side_states.size(), 1u);
    EXPECT_TRUE(arcs[0].side_states[0].empty());
}

TEST(Arcs, InverterIsNegativeUnate)
{
    auto arcs = combinational_arcs(cell("inv", {pin("A", "input"), pin("Y", "output", "(!A)")}));
    ASSERT_EQ(arcs.size(), 1u);
    EXPECT_EQ(arcs[0].name(), "A>Y");
    EXPECT_EQ(arcs[0].timing_sense, "negative_unate");
}

TEST(Arcs, IsolationAndArcsWithSideStates)
{
    auto arcs = combinational_arcs(
        cell("inputiso", {pin("A", "input"), pin("SLEEP", "input"), pin("X", "output", "(A&!SLEEP)")}));
    ASSERT_EQ(arcs.size(), 2u);

    const Arc& data = arc_from(arcs, "A");
    EXPECT_EQ(data.timing_sense, "positive_unate");
    EXPECT_EQ(data.side_states, (std::vector<State>{State{{"SLEEP", false}}}));

    const Arc& sleep = arc_from(arcs, "SLEEP");
    EXPECT_EQ(sleep.timing_sense, "negative_unate");
    EXPECT_EQ(sleep.side_states, (std::vector<State>{State{{"A", true}}}));
}

TEST(Arcs, IsolationOrArcsWithSideStates)
{
    auto arcs = combinational_arcs(
        cell("inputiso", {pin("A", "input"), pin("SLEEP", "input"), pin("X", "output", "(A) | (SLEEP)")}));
    ASSERT_EQ(arcs.size(), 2u);
    EXPECT_EQ(arc_from(arcs, "A").timing_sense, "positive_unate");
    EXPECT_EQ(arc_from(arcs, "A").side_states, (std::vector<State>{State{{"SLEEP", false}}}));
    EXPECT_EQ(arc_from(arcs, "SLEEP").timing_sense, "positive_unate");
    EXPECT_EQ(arc_from(arcs, "SLEEP").side_states, (std::vector<State>{State{{"A", false}}}));
}

TEST(Arcs, XorIsNonUnate)
{
    auto arcs = combinational_arcs(cell("xor", {pin("A", "input"), pin("B", "input"), pin("X", "output", "A^B")}));
    ASSERT_EQ(arcs.size(), 2u);
    for (const auto& arc : arcs) {
        EXPECT_EQ(arc.timing_sense, "non_unate") << arc.name();
        EXPECT_EQ(arc.side_states.size(), 2u) << arc.name();
    }
}

TEST(Arcs, InputOutsideTheFunctionHasNoArc)
{
    auto arcs = combinational_arcs(
        cell("buf", {pin("A", "input"), pin("SLEEP", "input"), pin("X", "output", "(A)")}));
    ASSERT_EQ(arcs.size(), 1u);
    EXPECT_EQ(arcs[0].related_pin, "A");
}

TEST(Arcs, InputWithoutSensitisingStateFails)
{
    try {
        combinational_arcs(cell("buf", {pin("A", "input"), pin("B", "input"), pin("X", "output", "A | (B & !B)")}));
        FAIL() << "an input that no side state sensitises gave arcs";
    } catch (const flowell::Error& error) {
        std::string message = error.what();
        EXPECT_NE(message.find("cell buf output X"), std::string::npos) << message;
        EXPECT_NE(message.find("pin B"), std::string::npos) << message;
    }
}

TEST(Arcs, FunctionNamingAnAbsentPinFails)
{
    try {
        combinational_arcs(cell("iso", {pin("A", "input"), pin("X", "output", "(A&!SLEEP)")}));
        FAIL() << "a function naming a pin the cell lacks gave arcs";
    } catch (const flowell::Error& error) {
        std::string message = error.what();
        EXPECT_NE(message.find("cell iso output X"), std::string::npos) << message;
        EXPECT_NE(message.find("pin SLEEP"), std::string::npos) << message;
    }
}

TEST(Arcs, OutputWithoutFunctionFails)
{
    EXPECT_THROW(combinational_arcs(cell("buf", {pin("A", "input"), pin("X", "output")})), flowell::Error);
}

TEST(Arcs, GarbledFunctionFails)
{
    try {
        combinational_arcs(cell("buf", {pin("A", "input"), pin("X", "output", "(A")}));
        FAIL() << "a garbled function gave arcs";
    } catch (const flowell::Error& error) {
        EXPECT_NE(std::string(error.what()).find("cell buf output X"), std::string::npos) << error.what();
    }
}

// ----------------------------------------------------------------------------
// Side states and when
// ----------------------------------------------------------------------------

TEST(SideState, SlowerSecondStateIsChosen)
{
    EXPECT_EQ(flowell::flow::slowest_side_state({41.5, 57.25}, "A>X"), 1u);
}

TEST(SideState, SlowerFirstStateIsChosen)
{
    EXPECT_EQ(flowell::flow::slowest_side_state({57.25, 41.5}, "A>X"), 0u);
}

TEST(SideState, SlowestOfThreeInTheMiddle)
{
    EXPECT_EQ(flowell::flow::slowest_side_state({3.0, 9.0, 4.0}, "A>X"), 1u);
}

TEST(SideState, EqualStatesKeepTheFirst)
{
    EXPECT_EQ(flowell::flow::slowest_side_state({5.0, 5.0}, "A>X"), 0u);
}

TEST(SideState, NoStateFails)
{
    EXPECT_THROW(flowell::flow::slowest_side_state({}, "A>X"), flowell::Error);
}

TEST(SideState, NonFiniteSumFails)
{
    EXPECT_THROW(flowell::flow::slowest_side_state({1.0, std::nan("")}, "A>X"), flowell::Error);
    EXPECT_THROW(flowell::flow::slowest_side_state({HUGE_VAL, 1.0}, "A>X"), flowell::Error);
}

TEST(SideState, ChosenStateOutsideTheListFails)
{
    auto arcs = combinational_arcs(
        cell("iso", {pin("A", "input"), pin("SLEEP", "input"), pin("X", "output", "(A&!SLEEP)")}));
    Arc arc    = arc_from(arcs, "A");
    arc.chosen = 1;
    EXPECT_THROW(arc.side(), flowell::Error);
}

TEST(SideState, ThreeInputArcHasEveryState)
{
    auto arcs = combinational_arcs(cell(
        "ao21", {pin("A1", "input"), pin("A2", "input"), pin("B1", "input"), pin("X", "output", "(A1&A2) | (B1)")}));
    const Arc& arc = arc_from(arcs, "A1");
    EXPECT_EQ(arc.side_states, (std::vector<State>{State{{"A2", true}, {"B1", false}}}));
    const Arc& b1 = arc_from(arcs, "B1");
    ASSERT_EQ(b1.side_states.size(), 3u);

    Arc chosen    = b1;
    chosen.chosen = 2;
    EXPECT_EQ(flowell::flow::arc_when(chosen, cell("ao21", {pin("A1", "input"), pin("A2", "input"),
                                                            pin("B1", "input"), pin("X", "output", "(A1&A2) | (B1)")})),
              "A1&!A2");
}

TEST(When, IsolationAndArcs)
{
    CellInterface iso =
        cell("isobufsrc", {pin("A", "input"), pin("SLEEP", "input"), pin("X", "output", "(A&!SLEEP)")});
    auto arcs = combinational_arcs(iso);
    EXPECT_EQ(flowell::flow::arc_when(arc_from(arcs, "A"), iso), "!SLEEP");
    EXPECT_EQ(flowell::flow::arc_when(arc_from(arcs, "SLEEP"), iso), "A");
}

TEST(When, IsolationOrArcs)
{
    CellInterface iso =
        cell("inputiso1p", {pin("A", "input"), pin("SLEEP", "input"), pin("X", "output", "(A) | (SLEEP)")});
    auto arcs = combinational_arcs(iso);
    EXPECT_EQ(flowell::flow::arc_when(arc_from(arcs, "A"), iso), "!SLEEP");
    EXPECT_EQ(flowell::flow::arc_when(arc_from(arcs, "SLEEP"), iso), "!A");
}

TEST(When, BufferHasNone)
{
    CellInterface buffer = cell("buf", {pin("A", "input"), pin("X", "output", "(A)")});
    EXPECT_EQ(flowell::flow::arc_when(combinational_arcs(buffer).front(), buffer), "");
}

TEST(When, SideStateNamingAnAbsentPinFails)
{
    CellInterface iso =
        cell("isobufsrc", {pin("A", "input"), pin("SLEEP", "input"), pin("X", "output", "(A&!SLEEP)")});
    Arc arc = arc_from(combinational_arcs(iso), "A");
    arc.side_states = {State{{"SLEEP_B", false}}};
    try {
        flowell::flow::arc_when(arc, iso);
        FAIL() << "a side state naming a pin the cell lacks gave a when";
    } catch (const flowell::Error& error) {
        std::string message = error.what();
        EXPECT_NE(message.find("cell isobufsrc"), std::string::npos) << message;
        EXPECT_NE(message.find("pin SLEEP_B"), std::string::npos) << message;
    }
}

TEST(When, KitCellsArcsAndSenses)
{
    auto config = flowell::read_config("config/flowell.toml");
    auto kit    = flowell::liberty::KitHeader::read(config.kit_header);
    struct Expected {
        const char* cell;
        const char* related_pin;
        const char* sense;
        const char* when;
    };
    const Expected expected[] = {
        {"sky130_fd_sc_hd__lpflow_isobufsrc_2", "A", "positive_unate", "!SLEEP"},
        {"sky130_fd_sc_hd__lpflow_isobufsrc_2", "SLEEP", "negative_unate", "A"},
        {"sky130_fd_sc_hd__lpflow_inputiso1p_1", "A", "positive_unate", "!SLEEP"},
        {"sky130_fd_sc_hd__lpflow_inputiso1p_1", "SLEEP", "positive_unate", "!A"},
        {"sky130_fd_sc_hd__lpflow_clkinvkapwr_4", "A", "negative_unate", ""}};
    for (const auto& item : expected) {
        const CellInterface& kit_cell = kit.cell(item.cell);
        auto                 arcs     = combinational_arcs(kit_cell);
        const Arc&           arc      = arc_from(arcs, item.related_pin);
        EXPECT_EQ(arc.timing_sense, item.sense) << item.cell << " " << arc.name();
        EXPECT_EQ(arc.side_states.size(), 1u) << item.cell << " " << arc.name();
        EXPECT_EQ(flowell::flow::arc_when(arc, kit_cell), item.when) << item.cell << " " << arc.name();
    }
}

// ----------------------------------------------------------------------------
// Leakage states
// ----------------------------------------------------------------------------

TEST(Arcs, LeakageStatesOfTheIsolationAnd)
{
    auto states = leakage_states(
        cell("inputiso", {pin("A", "input"), pin("SLEEP", "input"), pin("X", "output", "(A&!SLEEP)")}));
    ASSERT_EQ(states.size(), 4u);

    const std::vector<std::string> when   = {"!A&!SLEEP", "!A&SLEEP", "A&!SLEEP", "A&SLEEP"};
    const std::vector<bool>        output = {false, false, true, false};
    for (size_t i = 0; i < 4; ++i) {
        EXPECT_EQ(states[i].when, when[i]);
        EXPECT_EQ(states[i].outputs.at("X"), output[i]) << when[i];
        EXPECT_EQ(states[i].inputs.size(), 2u);
        EXPECT_EQ(states[i].inputs.at("A"), i >= 2);
        EXPECT_EQ(states[i].inputs.at("SLEEP"), i % 2 == 1);
    }
}

TEST(Arcs, LeakageStatesFollowThePinOrder)
{
    auto states = leakage_states(
        cell("inputiso", {pin("SLEEP", "input"), pin("A", "input"), pin("X", "output", "(A) | (SLEEP)")}));
    ASSERT_EQ(states.size(), 4u);

    const std::vector<std::string> when   = {"!SLEEP&!A", "!SLEEP&A", "SLEEP&!A", "SLEEP&A"};
    const std::vector<bool>        output = {false, true, true, true};
    for (size_t i = 0; i < 4; ++i) {
        EXPECT_EQ(states[i].when, when[i]);
        EXPECT_EQ(states[i].outputs.at("X"), output[i]) << when[i];
    }
}

TEST(Arcs, LeakageStatesOfTheInverter)
{
    auto states = leakage_states(cell("inv", {pin("A", "input"), pin("Y", "output", "(!A)")}));
    ASSERT_EQ(states.size(), 2u);
    EXPECT_EQ(states[0].when, "!A");
    EXPECT_TRUE(states[0].outputs.at("Y"));
    EXPECT_EQ(states[1].when, "A");
    EXPECT_FALSE(states[1].outputs.at("Y"));
}

TEST(Arcs, LeakageStatesOfThreeInputs)
{
    auto states = leakage_states(cell(
        "and3", {pin("A", "input"), pin("B", "input"), pin("C", "input"), pin("X", "output", "A B C")}));
    ASSERT_EQ(states.size(), 8u);
    EXPECT_EQ(states[0].when, "!A&!B&!C");
    EXPECT_EQ(states[5].when, "A&!B&C");
    EXPECT_EQ(states[7].when, "A&B&C");
    for (size_t i = 0; i < 8; ++i)
        EXPECT_EQ(states[i].outputs.at("X"), i == 7) << states[i].when;
}

TEST(Arcs, WhenTextSkipsAbsentNames)
{
    State state = {{"A", true}, {"SLEEP", false}};
    EXPECT_EQ(flowell::flow::when_text(state, {"SLEEP", "B", "A"}), "!SLEEP&A");
}

TEST(When, LibraryWhenChoosesItsSideState)
{
    CellInterface ao21 = cell(
        "ao21", {pin("A1", "input"), pin("A2", "input"), pin("B1", "input"), pin("X", "output", "(A1&A2) | (B1)")});
    auto       arcs = combinational_arcs(ao21);
    const Arc& b1   = arc_from(arcs, "B1");
    EXPECT_EQ(flowell::flow::with_when(b1, "A1&!A2", ao21).chosen, 2u);
    EXPECT_EQ(flowell::flow::with_when(b1, "!A1&A2", ao21).chosen, 1u);
}

TEST(When, LibraryWhenOfNoSensitisingStateFails)
{
    CellInterface iso =
        cell("isobufsrc", {pin("A", "input"), pin("SLEEP", "input"), pin("X", "output", "(A&!SLEEP)")});
    auto       arcs = combinational_arcs(iso);
    const Arc& data = arc_from(arcs, "A");
    EXPECT_THROW(flowell::flow::with_when(data, "SLEEP", iso), flowell::Error);
    EXPECT_THROW(flowell::flow::with_when(data, "", iso), flowell::Error);
    EXPECT_THROW(flowell::flow::with_when(data, "!SLEEP&", iso), flowell::Error);
    EXPECT_EQ(flowell::flow::with_when(data, "!SLEEP", iso).chosen, 0u);
}

TEST(When, LibraryWhenNamingAnAbsentPinFails)
{
    CellInterface iso =
        cell("isobufsrc", {pin("A", "input"), pin("SLEEP", "input"), pin("X", "output", "(A&!SLEEP)")});
    auto       arcs = combinational_arcs(iso);
    const Arc& data = arc_from(arcs, "A");
    try {
        flowell::flow::with_when(data, "!SLEEP_B", iso);
        FAIL() << "a when naming a pin the cell lacks was taken";
    } catch (const flowell::Error& error) {
        std::string message = error.what();
        EXPECT_NE(message.find("cell isobufsrc arc A>X"), std::string::npos) << message;
        EXPECT_NE(message.find("pin SLEEP_B"), std::string::npos) << message;
    }
}

TEST(When, BufferTakesNoWhen)
{
    CellInterface buffer = cell("buf", {pin("A", "input"), pin("X", "output", "(A)")});
    auto          arcs   = combinational_arcs(buffer);
    const Arc&    arc    = arcs.front();
    EXPECT_EQ(flowell::flow::with_when(arc, "", buffer).chosen, 0u);
    EXPECT_THROW(flowell::flow::with_when(arc, "A", buffer), flowell::Error);
}

// ----------------------------------------------------------------------------
// Latch
// ----------------------------------------------------------------------------

namespace {

CellInterface latch_cell(const std::string& enable = "SLEEP_B", const std::string& output = "IQ")
{
    CellInterface result = cell("inputisolatch", {pin("D", "input"), pin("SLEEP_B", "input"), pin("Q", "output", output)});
    result.latches.push_back({"IQ", "IQ_N", "D", enable});
    return result;
}

}  // namespace

TEST(Latch, DataArcIsCombinationalWhileEnabled)
{
    auto        arcs = flowell::flow::cell_arcs(latch_cell());
    const Arc&  data = arc_from(arcs, "D");
    EXPECT_EQ(data.timing_type, "combinational");
    EXPECT_EQ(data.timing_sense, "positive_unate");
    EXPECT_FALSE(data.enable_arc());
    EXPECT_EQ(flowell::flow::arc_when(data, latch_cell()), "SLEEP_B");
}

TEST(Latch, EnableArcIsRisingEdgeNonUnate)
{
    auto       arcs   = flowell::flow::cell_arcs(latch_cell());
    const Arc& enable = arc_from(arcs, "SLEEP_B");
    EXPECT_EQ(enable.timing_type, "rising_edge");
    EXPECT_EQ(enable.timing_sense, "non_unate");
    EXPECT_EQ(enable.data_pin, "D");
    EXPECT_EQ(flowell::flow::arc_when(enable, latch_cell()), "");
}

TEST(Latch, EnableEdgesWriteTheOppositeLevelFirst)
{
    auto       arcs  = flowell::flow::cell_arcs(latch_cell());
    auto       edges = flowell::flow::arc_edges(arc_from(arcs, "SLEEP_B"));
    ASSERT_EQ(edges.size(), 2u);
    for (const auto& edge : edges) {
        EXPECT_TRUE(edge.input_rising);
        ASSERT_TRUE(edge.written.has_value());
        EXPECT_EQ(*edge.written, !edge.output_rising);
        EXPECT_EQ(edge.side.at("D"), edge.output_rising);
    }
    EXPECT_TRUE(edges[0].output_rising);
    EXPECT_FALSE(edges[1].output_rising);
}

TEST(Latch, DataEdgesWriteNothing)
{
    auto edges = flowell::flow::arc_edges(arc_from(flowell::flow::cell_arcs(latch_cell()), "D"));
    ASSERT_EQ(edges.size(), 2u);
    for (const auto& edge : edges) {
        EXPECT_FALSE(edge.written.has_value());
        EXPECT_EQ(edge.output_rising, edge.input_rising);
        EXPECT_EQ(edge.side, (State{{"SLEEP_B", true}}));
    }
}

TEST(Latch, LowEnableOpensOnTheFallingEdge)
{
    CellInterface low = cell("latch_low", {pin("D", "input"), pin("GATE_B", "input"), pin("Q", "output", "IQ")});
    low.latches.push_back({"IQ", "IQ_N", "D", "!GATE_B"});
    auto       arcs   = flowell::flow::cell_arcs(low);
    const Arc& enable = arc_from(arcs, "GATE_B");
    EXPECT_EQ(enable.timing_type, "falling_edge");
    EXPECT_EQ(flowell::flow::arc_when(arc_from(arcs, "D"), low), "!GATE_B");
    for (const auto& edge : flowell::flow::arc_edges(enable))
        EXPECT_FALSE(edge.input_rising);
}

TEST(Latch, InvertedOutputMakesTheDataArcNegative)
{
    auto       arcs = flowell::flow::cell_arcs(latch_cell("SLEEP_B", "IQ_N"));
    const Arc& data = arc_from(arcs, "D");
    EXPECT_EQ(data.timing_sense, "negative_unate");
    auto edges = flowell::flow::arc_edges(arc_from(arcs, "SLEEP_B"));
    ASSERT_EQ(edges.size(), 2u);
    EXPECT_FALSE(edges[0].output_rising);
    EXPECT_EQ(edges[0].side.at("D"), true);
    EXPECT_EQ(*edges[0].written, true);
}

TEST(Latch, OutputOfAnotherStateFails)
{
    EXPECT_THROW(flowell::flow::cell_arcs(latch_cell("SLEEP_B", "IQX")), flowell::Error);
}

TEST(Latch, EnableNamingAnAbsentPinFails)
{
    try {
        flowell::flow::cell_arcs(latch_cell("GATE"));
        FAIL() << "an enable naming a pin the cell lacks gave arcs";
    } catch (const flowell::Error& error) {
        std::string message = error.what();
        EXPECT_NE(message.find("cell inputisolatch latch enable"), std::string::npos) << message;
        EXPECT_NE(message.find("GATE"), std::string::npos) << message;
    }
}

TEST(Latch, SixLeakageStatesNameTheOutput)
{
    auto states = leakage_states(latch_cell());
    ASSERT_EQ(states.size(), 6u);
    const std::vector<std::string> when    = {"!D&!SLEEP_B&!Q", "!D&!SLEEP_B&Q", "!D&SLEEP_B&!Q",
                                              "D&!SLEEP_B&!Q",  "D&!SLEEP_B&Q",  "D&SLEEP_B&Q"};
    const std::vector<bool>        written = {true, true, false, true, true, false};
    for (size_t i = 0; i < states.size(); ++i) {
        EXPECT_EQ(states[i].when, when[i]);
        EXPECT_EQ(states[i].written, written[i]) << when[i];
        EXPECT_EQ(states[i].outputs.at("Q"), when[i].substr(when[i].size() - 2) != "!Q") << when[i];
    }
}

TEST(Latch, LeakageStateFoundByInputsAndOutput)
{
    auto states = leakage_states(latch_cell());
    const auto& held = flowell::flow::leakage_state_of(states, {{"D", true}, {"SLEEP_B", false}}, {{"Q", false}},
                                                       "inputisolatch");
    EXPECT_EQ(held.when, "D&!SLEEP_B&!Q");
    EXPECT_THROW(flowell::flow::leakage_state_of(states, {{"D", true}, {"SLEEP_B", true}}, {{"Q", false}},
                                                 "inputisolatch"),
                 flowell::Error);
}

TEST(Latch, KitCellArcsAndStates)
{
    auto config = flowell::read_config("config/flowell.toml");
    auto kit    = flowell::liberty::KitHeader::read(config.kit_header);
    const CellInterface& latch = kit.cell("sky130_fd_sc_hd__lpflow_inputisolatch_1");
    ASSERT_NE(latch.latch(), nullptr);
    EXPECT_EQ(latch.latch()->data_in, "D");
    EXPECT_EQ(latch.latch()->enable, "SLEEP_B");
    auto arcs = flowell::flow::cell_arcs(latch);
    ASSERT_EQ(arcs.size(), 2u);
    EXPECT_EQ(arcs[0].name(), "D>Q");
    EXPECT_EQ(arcs[1].name(), "SLEEP_B>Q");
    EXPECT_EQ(leakage_states(latch).size(), 6u);
}
