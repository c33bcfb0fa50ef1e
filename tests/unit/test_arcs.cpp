// ----------------------------------------------------------------------------
// test_arcs.cpp    Boolean functions, timing arcs and leakage states
// ----------------------------------------------------------------------------
#include <gtest/gtest.h>

#include <map>
#include <string>
#include <vector>

#include "common/error.hpp"
#include "flow/arcs.hpp"
#include "liberty/function.hpp"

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

TEST(Arcs, InputWithoutEffectHasNoArc)
{
    auto arcs = combinational_arcs(
        cell("buf", {pin("A", "input"), pin("B", "input"), pin("X", "output", "A | (B & !B)")}));
    ASSERT_EQ(arcs.size(), 1u);
    EXPECT_EQ(arcs[0].related_pin, "A");
}

TEST(Arcs, OutputWithoutFunctionFails)
{
    EXPECT_THROW(combinational_arcs(cell("buf", {pin("A", "input"), pin("X", "output")})), flowell::Error);
}

TEST(Arcs, GarbledFunctionFails)
{
    EXPECT_THROW(combinational_arcs(cell("buf", {pin("A", "input"), pin("X", "output", "(A")})), flowell::Error);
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
