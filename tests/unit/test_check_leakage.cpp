// ----------------------------------------------------------------------------
// test_check_leakage.cpp    Leakage check against off devices alone
// ----------------------------------------------------------------------------
#include <gtest/gtest.h>

#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <functional>
#include <future>
#include <map>
#include <memory>
#include <string>
#include <vector>

#include "check/check.hpp"
#include "check/leakage.hpp"
#include "common/error.hpp"
#include "common/files.hpp"
#include "common/text.hpp"
#include "config/config.hpp"
#include "flow/arcs.hpp"
#include "flow/plan.hpp"
#include "liberty/kit.hpp"
#include "liberty/parser.hpp"
#include "liberty/writer.hpp"
#include "measure/measure.hpp"
#include "check_text.hpp"
#include "one_corner_config.hpp"
#include "scratch.hpp"
#include "spice/cache.hpp"
#include "spice/records.hpp"
#include "spice/session.hpp"

namespace fs = std::filesystem;

using flowell::Error;
using flowell::test::contains;
using flowell::test::error_of;
using flowell::check::CheckRow;
using flowell::check::Device;
using flowell::check::StateFigure;
using flowell::check::Terminals;
using flowell::check::compare_states;
using flowell::check::device_off;
using flowell::check::device_powers;
using flowell::check::rail_levels;
using flowell::check::read_device_file;
using flowell::spice::Record;

namespace {

const std::string cases  = "tests/cases/check/";
const std::string buffer = "sky130_fd_sc_hd__lpflow_clkbufkapwr_1";
const std::string corner = "tt_027C_1v80";
const double      swing  = 1.8;

// ----------------------------------------------------------------------------
// Libraries and figures
// ----------------------------------------------------------------------------

flowell::liberty::Group library(const std::string& file)
{
    return flowell::liberty::parse_file(cases + file);
}

std::vector<CheckRow> rows_of(const std::string& file, double not_a, double a)
{
    return compare_states(library(file), buffer, corner, {{"!A", not_a}, {"A", a}});
}

const CheckRow& row_of(const std::vector<CheckRow>& rows, const std::string& item)
{
    for (const auto& row : rows)
        if (row.item == item)
            return row;
    throw Error("no row " + item);
}

// ----------------------------------------------------------------------------
// Records
// ----------------------------------------------------------------------------

Device transistor(const std::string& name, bool pfet)
{
    Device device;
    device.name  = name;
    device.model = pfet ? "sky130_fd_pr__pfet_01v8_hvt" : "sky130_fd_pr__nfet_01v8";
    device.pfet  = pfet;
    return device;
}

void put_device(Record& record, const std::string& name, double drain, double gate, double source, double bulk,
                double watts)
{
    record.values["vd_" + name] = drain;
    record.values["vg_" + name] = gate;
    record.values["vs_" + name] = source;
    record.values["vb_" + name] = bulk;
    record.values["p_" + name]  = watts;
}

// Buffer at !A: the input nfet x0 and the output pfet x1 are off
Record buffer_low_input()
{
    Record record;
    record.block  = corner;
    record.id     = "state0";
    record.status = "ok";
    record.values["p_cell"] = 2.9e-12;
    put_device(record, "x0", 0.0, 0.0, 1.8, 0.0, 1.4e-12);
    put_device(record, "x1", 0.0, 1.8, 1.8, 1.8, 1.5e-12);
    put_device(record, "x2", 0.0, 1.8, 0.0, 0.0, 2.0e-15);
    put_device(record, "x3", 1.8, 0.0, 1.8, 1.8, 3.0e-15);
    return record;
}

std::vector<Device> buffer_devices()
{
    return {transistor("X0", false), transistor("X1", true), transistor("X2", false), transistor("X3", true)};
}

// ----------------------------------------------------------------------------
// One-corner configuration
// ----------------------------------------------------------------------------

const std::string rbb_corner = "tt_027C_1v80_rbb0v60";

std::string one_corner_config()
{
    return flowell::test::one_corner_config(buffer, rbb_corner, "27", "0.6");
}

}  // namespace

// ----------------------------------------------------------------------------
// Devices of the netlist
// ----------------------------------------------------------------------------

TEST(CheckLeakageDevices, ReadsTheBufferBetweenItsNeighbours)
{
    auto devices = read_device_file(cases + "leakage_devices.spice", buffer);
    ASSERT_EQ(devices.size(), 4u);

    EXPECT_EQ(devices[0].name, "X0");
    EXPECT_FALSE(devices[0].pfet);
    EXPECT_EQ(devices[0].drain, "VGND");
    EXPECT_EQ(devices[0].gate, "A");
    EXPECT_EQ(devices[0].source, "a_75_212#");
    EXPECT_EQ(devices[0].bulk, "VNB");

    // written over three lines
    EXPECT_EQ(devices[1].name, "X1");
    EXPECT_TRUE(devices[1].pfet);
    EXPECT_EQ(devices[1].model, "sky130_fd_pr__pfet_01v8_hvt");
    EXPECT_EQ(devices[1].parameters, "w=790000u l=150000u");
    EXPECT_EQ(devices[1].line, 14);

    EXPECT_EQ(devices[2].name, "X2");
    EXPECT_EQ(devices[3].name, "X3");
    EXPECT_TRUE(devices[3].pfet);
}

TEST(CheckLeakageDevices, UnreadableDeviceLinesThrow)
{
    const std::string path = cases + "leakage_faulty_devices.spice";
    const std::vector<std::pair<std::string, std::string>> faults = {
        {"no_model", "four nodes and a model"},
        {"parameter_without_value", "is not a parameter"},
        {"no_length", "no w or no l"},
        {"resistor", "only subcircuit transistors"},
        {"mosfet_element", "only subcircuit transistors"},
        {"other_kit", "neither an nfet nor a pfet of sky130_fd_pr"},
        {"not_a_transistor", "neither an nfet nor a pfet of sky130_fd_pr"},
        {"named_twice", "twice"},
        {"option_inside", "can't read '.param"},
        {"no_device", "holds no device"},
        {"no_ends", "has no .ends"},
        {"absent_cell", "no .subckt absent_cell"},
    };
    for (const auto& [cell, why] : faults) {
        std::string message = error_of([&] { read_device_file(path, cell); });
        EXPECT_TRUE(contains(message, why)) << cell << ": " << message;
        EXPECT_TRUE(contains(message, path)) << cell << ": " << message;
    }
}

TEST(CheckLeakageDevices, MissingNetlistThrows)
{
    std::string message = error_of([] { read_device_file(cases + "absent.spice", buffer); });
    EXPECT_TRUE(contains(message, "absent.spice")) << message;
}

// ----------------------------------------------------------------------------
// Off devices
// ----------------------------------------------------------------------------

TEST(CheckLeakageOffDevices, NfetEitherSideOfHalfTheSwing)
{
    // source is the lower of drain and source, 0.5 V, so the limit is a gate at 1.4 V
    EXPECT_TRUE(device_off(false, Terminals{1.2, 1.399, 0.5, 0.0}, swing));
    EXPECT_TRUE(device_off(false, Terminals{0.5, 1.399, 1.2, 0.0}, swing));
    EXPECT_FALSE(device_off(false, Terminals{1.2, 1.401, 0.5, 0.0}, swing));
    EXPECT_FALSE(device_off(false, Terminals{0.5, 1.401, 1.2, 0.0}, swing));
}

TEST(CheckLeakageOffDevices, PfetEitherSideOfHalfTheSwing)
{
    // source is the higher of drain and source, 1.3 V, so the limit is a gate at 0.4 V
    EXPECT_TRUE(device_off(true, Terminals{0.6, 0.401, 1.3, 1.8}, swing));
    EXPECT_TRUE(device_off(true, Terminals{1.3, 0.401, 0.6, 1.8}, swing));
    EXPECT_FALSE(device_off(true, Terminals{0.6, 0.399, 1.3, 1.8}, swing));
    EXPECT_FALSE(device_off(true, Terminals{1.3, 0.399, 0.6, 1.8}, swing));
}

TEST(CheckLeakageOffDevices, SumsEveryDeviceAndTheOffOnesApart)
{
    auto powers = device_powers(buffer_devices(), buffer_low_input(), swing);
    EXPECT_DOUBLE_EQ(powers.watts, 1.4e-12 + 1.5e-12 + 2.0e-15 + 3.0e-15);
    EXPECT_DOUBLE_EQ(powers.off_watts, 1.4e-12 + 1.5e-12);
    EXPECT_EQ(powers.off_devices, (std::vector<std::string>{"X0", "X1"}));
}

TEST(CheckLeakageOffDevices, StateWithoutOffDeviceThrows)
{
    Record record = buffer_low_input();
    record.values["vg_x0"] = 1.8;    // x0 on
    record.values["vg_x1"] = 0.0;    // x1 on
    std::string message = error_of([&] { device_powers(buffer_devices(), record, swing); });
    EXPECT_TRUE(contains(message, corner + "/state0")) << message;
    EXPECT_TRUE(contains(message, "no off device")) << message;
}

TEST(CheckLeakageOffDevices, MissingDeviceValueThrows)
{
    Record record = buffer_low_input();
    record.values.erase("p_x3");
    std::string message = error_of([&] { device_powers(buffer_devices(), record, swing); });
    EXPECT_TRUE(contains(message, "p_x3")) << message;
}

// Records of the inverter at !A under reverse body bias, each device alone at
// the cell's own node voltages, from a run of the first form of this check.
// The on pfets add their junction power between VPB and their drain and source,
// so the off devices alone fall short of the cell by 20% and 33%, while every
// device alone gives the cell's power.
TEST(CheckLeakageOffDevices, InverterLowInputNeedsTheOnDevicesToo)
{
    flowell::Config config = flowell::read_config("config/flowell.toml");
    auto devices = read_device_file(config.kit_netlist, "sky130_fd_sc_hd__lpflow_clkinvkapwr_4");
    auto log     = flowell::spice::parse_log(flowell::read_file(cases + "leakage_inverter_low_input.log"));
    ASSERT_TRUE(log.errors.empty());
    ASSERT_EQ(log.records.size(), 2u);

    const std::map<std::string, double> off_shares = {{"tt_027C_1v80_rbb0v30", 0.799}, {"tt_027C_1v80_rbb0v60", 0.666}};
    for (const auto& record : log.records) {
        auto   powers = device_powers(devices, record, swing);
        double cell   = record.value("p_cell");
        EXPECT_EQ(powers.off_devices, (std::vector<std::string>{"X2", "X3", "X4", "X6"})) << record.block;
        EXPECT_NEAR(powers.watts / cell, 1.0, 0.005) << record.block;
        EXPECT_NEAR(powers.off_watts / cell, off_shares.at(record.block), 0.005) << record.block;
    }
}

// ----------------------------------------------------------------------------
// Rail levels
// ----------------------------------------------------------------------------

namespace {

Device wired(const std::string& name, bool pfet, const std::string& drain, const std::string& gate,
             const std::string& source, const std::string& bulk)
{
    Device device = transistor(name, pfet);
    device.drain  = drain;
    device.gate   = gate;
    device.source = source;
    device.bulk   = bulk;
    return device;
}

// the kit's lpflow_clkbufkapwr_1: X0 and X3 drive a_75_212# from A, X1 and X2 drive X
std::vector<Device> buffer_netlist()
{
    return {wired("X0", false, "VGND", "A", "a_75_212#", "VNB"), wired("X1", true, "X", "a_75_212#", "KAPWR", "VPB"),
            wired("X2", false, "X", "a_75_212#", "VGND", "VNB"), wired("X3", true, "KAPWR", "A", "a_75_212#", "VPB")};
}

std::map<std::string, double> buffer_ports(double a)
{
    return {{"A", a}, {"KAPWR", 1.8}, {"VPWR", 1.8}, {"VGND", 0.0}, {"VPB", 2.4}, {"VNB", -0.6}};
}

}  // namespace

TEST(CheckLeakageRails, BufferNodesFollowTheInput)
{
    auto low = rail_levels(buffer_netlist(), buffer_ports(0.0), 0.9);
    EXPECT_DOUBLE_EQ(low.at("a_75_212#"), 1.8);
    EXPECT_DOUBLE_EQ(low.at("X"), 0.0);
    EXPECT_DOUBLE_EQ(low.at("VPB"), 2.4);

    auto high = rail_levels(buffer_netlist(), buffer_ports(1.8), 0.9);
    EXPECT_DOUBLE_EQ(high.at("a_75_212#"), 0.0);
    EXPECT_DOUBLE_EQ(high.at("X"), 1.8);
    EXPECT_DOUBLE_EQ(high.at("VNB"), -0.6);
}

TEST(CheckLeakageRails, GateJustEitherSideOfHalf)
{
    EXPECT_DOUBLE_EQ(rail_levels(buffer_netlist(), buffer_ports(0.901), 0.9).at("X"), 1.8);
    EXPECT_DOUBLE_EQ(rail_levels(buffer_netlist(), buffer_ports(0.899), 0.9).at("X"), 0.0);
}

TEST(CheckLeakageRails, NodeThatNoRailDrivesThrows)
{
    // the output stage's nfet alone: X floats while its gate is low
    std::vector<Device> devices = {wired("X0", false, "VGND", "A", "n1", "VNB"),
                                   wired("X2", false, "X", "n1", "VGND", "VNB")};
    std::string message = error_of([&] { rail_levels(devices, buffer_ports(0.0), 0.9); });
    EXPECT_TRUE(contains(message, "is driven by no rail")) << message;
}

TEST(CheckLeakageRails, TwoRailsJoinedThrow)
{
    std::vector<Device> devices = {wired("X0", false, "n1", "A", "VGND", "VNB"),
                                   wired("X1", true, "n1", "B", "KAPWR", "VPB")};
    auto ports = buffer_ports(1.8);
    ports["B"] = 0.0;
    std::string message = error_of([&] { rail_levels(devices, ports, 0.9); });
    EXPECT_TRUE(contains(message, "are joined by on devices at")) << message;
}

// ----------------------------------------------------------------------------
// Off stacks
// ----------------------------------------------------------------------------

namespace {

const std::string isolation_buffer = "sky130_fd_sc_hd__lpflow_isobufsrc_2";
const std::string input_isolator   = "sky130_fd_sc_hd__lpflow_inputiso1p_1";

struct ExpectedStack {
    std::string              when;
    std::vector<std::string> devices;    // none where the state has no stack
    std::vector<std::string> inner_nodes;
};

// The kit netlist's stacks in every state at every corner of config/flowell.toml
void expect_stacks(const std::string& cell, const std::vector<ExpectedStack>& expected)
{
    flowell::Config             config  = flowell::read_config("config/flowell.toml");
    flowell::liberty::KitHeader kit     = flowell::liberty::KitHeader::read(config.kit_header);
    flowell::flow::CellContext  context = flowell::flow::make_context(config, kit, cell, "decks");
    auto devices = read_device_file(config.kit_netlist, cell);
    auto states  = flowell::flow::leakage_states(context.cell);
    ASSERT_EQ(states.size(), expected.size());

    for (const auto& at : config.corners)
        for (size_t k = 0; k < states.size(); ++k) {
            ASSERT_EQ(states[k].when, expected[k].when);
            auto levels = flowell::check::leakage_state_levels(context, devices, at, states[k]);
            if (expected[k].devices.empty()) {
                EXPECT_TRUE(levels.stacks.empty()) << at.name << " " << states[k].when;
                continue;
            }
            ASSERT_EQ(levels.stacks.size(), 1u) << at.name << " " << states[k].when;
            EXPECT_EQ(levels.stacks[0].devices, expected[k].devices) << at.name << " " << states[k].when;
            EXPECT_EQ(levels.stacks[0].inner_nodes, expected[k].inner_nodes) << at.name << " " << states[k].when;
            for (const auto& node : expected[k].inner_nodes)
                EXPECT_EQ(levels.levels.count(node), 0u) << node;
        }
}

// Three nfets in series from Y to VGND, gates G1 to G3, and a pfet from Y to VPWR on A
std::vector<Device> nand_chain()
{
    return {wired("X1", false, "n1", "G1", "VGND", "VNB"), wired("X2", false, "n2", "G2", "n1", "VNB"),
            wired("X3", false, "Y", "G3", "n2", "VNB"), wired("X4", true, "Y", "A", "VPWR", "VPB")};
}

std::map<std::string, double> chain_ports(double g1, double g2, double g3)
{
    return {{"A", 0.0}, {"G1", g1}, {"G2", g2}, {"G3", g3}, {"VPWR", 1.8}, {"VGND", 0.0}, {"VPB", 1.8}, {"VNB", 0.0}};
}

}  // namespace

TEST(CheckLeakageStacks, IsolationBufferHasItsPullUpStackWhileSleepIsHigh)
{
    // SLEEP high turns X1 and X5 off, so a_27_297# floats (!A) or hangs a
    // threshold above X through the on pfets X2 and X4 (A)
    const std::vector<std::string> pull_up = {"X1", "X2", "X4", "X5"};
    expect_stacks(isolation_buffer, {{"!A&!SLEEP", {}, {}},
                                     {"!A&SLEEP", pull_up, {"a_27_297#"}},
                                     {"A&!SLEEP", {}, {}},
                                     {"A&SLEEP", pull_up, {"a_27_297#"}}});
}

TEST(CheckLeakageStacks, InputIsolatorHasItsPullUpStackWhileSleepIsHigh)
{
    expect_stacks(input_isolator, {{"!A&!SLEEP", {}, {}},
                                   {"!A&SLEEP", {"X0", "X4"}, {"a_150_297#"}},
                                   {"A&!SLEEP", {}, {}},
                                   {"A&SLEEP", {"X0", "X4"}, {"a_150_297#"}}});
}

TEST(CheckLeakageStacks, StateWithoutStackKeepsItsRailLevels)
{
    for (double a : {0.0, 1.8}) {
        auto state = flowell::check::state_levels(buffer_netlist(), buffer_ports(a), 0.9);
        EXPECT_TRUE(state.stacks.empty()) << a;
        EXPECT_EQ(state.levels, rail_levels(buffer_netlist(), buffer_ports(a), 0.9)) << a;
        EXPECT_DOUBLE_EQ(state.levels.at("a_75_212#"), 1.8 - a);
        EXPECT_DOUBLE_EQ(state.levels.at("X"), a);
    }
}

TEST(CheckLeakageStacks, ChainOfThreeOffDevicesHasTwoInnerNodes)
{
    auto state = flowell::check::state_levels(nand_chain(), chain_ports(0.0, 0.0, 0.0), 0.9);
    ASSERT_EQ(state.stacks.size(), 1u);
    EXPECT_EQ(state.stacks[0].name, "stack_x1_x2_x3");
    EXPECT_EQ(state.stacks[0].devices, (std::vector<std::string>{"X1", "X2", "X3"}));
    EXPECT_EQ(state.stacks[0].inner_nodes, (std::vector<std::string>{"n1", "n2"}));
    EXPECT_DOUBLE_EQ(state.levels.at("Y"), 1.8);
    EXPECT_EQ(state.levels.count("n1") + state.levels.count("n2"), 0u);
}

TEST(CheckLeakageStacks, OnDeviceBetweenTwoOffDevicesLiesInTheStack)
{
    auto state = flowell::check::state_levels(nand_chain(), chain_ports(0.0, 1.8, 0.0), 0.9);
    ASSERT_EQ(state.stacks.size(), 1u);
    EXPECT_EQ(state.stacks[0].devices, (std::vector<std::string>{"X1", "X2", "X3"}));
    EXPECT_EQ(state.stacks[0].inner_nodes, (std::vector<std::string>{"n1", "n2"}));
}

TEST(CheckLeakageStacks, OnNfetsBelowTheOffOneTakeTheirRail)
{
    // X1 and X2 on take n1 and n2 to VGND; X3 alone is off, and no stack forms
    auto state = flowell::check::state_levels(nand_chain(), chain_ports(1.8, 1.8, 0.0), 0.9);
    EXPECT_TRUE(state.stacks.empty());
    EXPECT_DOUBLE_EQ(state.levels.at("n2"), 0.0);
}

TEST(CheckLeakageStacks, PfetPassingLowLeavesItsNodeToAStack)
{
    // X3 holds Y low, and the pfet X2 passes that level only to a threshold above it
    std::vector<Device> devices = {wired("X1", true, "VPWR", "B", "n1", "VPB"),
                                   wired("X2", true, "n1", "A", "Y", "VPB"),
                                   wired("X3", false, "Y", "B", "VGND", "VNB")};
    auto ports = buffer_ports(0.0);
    ports["B"] = 1.8;
    auto state = flowell::check::state_levels(devices, ports, 0.9);
    ASSERT_EQ(state.stacks.size(), 1u);
    EXPECT_EQ(state.stacks[0].devices, (std::vector<std::string>{"X1", "X2"}));
    EXPECT_EQ(state.stacks[0].inner_nodes, (std::vector<std::string>{"n1"}));
    EXPECT_DOUBLE_EQ(state.levels.at("Y"), 0.0);

    std::string message = error_of([&] { rail_levels(devices, ports, 0.9); });
    EXPECT_TRUE(contains(message, "node n1 of device X1 is driven by no rail")) << message;
}

TEST(CheckLeakageStacks, NfetPassingHighLeavesItsNodeToAStack)
{
    std::vector<Device> devices = {wired("X1", false, "VPWR", "B", "n1", "VNB"),
                                   wired("X2", false, "n1", "A", "VGND", "VNB")};
    auto ports = buffer_ports(0.0);
    ports["B"] = 1.8;
    auto state = flowell::check::state_levels(devices, ports, 0.9);
    ASSERT_EQ(state.stacks.size(), 1u);
    EXPECT_EQ(state.stacks[0].devices, (std::vector<std::string>{"X1", "X2"}));
    EXPECT_EQ(state.stacks[0].inner_nodes, (std::vector<std::string>{"n1"}));
}

TEST(CheckLeakageStacks, NodeReachedByOneDeviceIsNoStack)
{
    std::vector<Device> devices = {wired("X1", false, "n9", "A", "VGND", "VNB")};
    std::string message = error_of([&] { flowell::check::state_levels(devices, buffer_ports(0.0), 0.9); });
    EXPECT_TRUE(contains(message, "node n9 of device X1 is driven by no rail")) << message;
    EXPECT_TRUE(contains(message, "no off stack")) << message;
}

TEST(CheckLeakageStacks, FloatingGateIsNoStack)
{
    // n1 floats between the off X0 and the gate of X2
    std::vector<Device> devices = {wired("X0", false, "VGND", "A", "n1", "VNB"),
                                   wired("X1", false, "n1", "A", "VGND", "VNB"),
                                   wired("X2", false, "X", "n1", "VGND", "VNB")};
    std::string message = error_of([&] { flowell::check::state_levels(devices, buffer_ports(0.0), 0.9); });
    EXPECT_TRUE(contains(message, "node n1 of device X2 is driven by no rail, and as its gate")) << message;
    EXPECT_TRUE(contains(message, "no off stack")) << message;
}

TEST(CheckLeakageStacks, FloatingBulkIsNoStack)
{
    std::vector<Device> devices = {wired("X1", false, "X", "A", "VGND", "nb")};
    std::string message = error_of([&] { flowell::check::state_levels(devices, buffer_ports(0.0), 0.9); });
    EXPECT_TRUE(contains(message, "node nb of device X1 is driven by no rail, and as its bulk")) << message;
}

// ----------------------------------------------------------------------------
// Latch states
// ----------------------------------------------------------------------------

namespace {

const std::string latch = "sky130_fd_sc_hd__lpflow_inputisolatch_1";

struct LatchState {
    std::string              when;
    bool                     q;
    std::vector<std::string> stacks;
};

std::map<std::string, double> latch_ports(double d, double sleep_b)
{
    return {{"D", d}, {"SLEEP_B", sleep_b}, {"VPWR", 1.8}, {"VGND", 0.0}, {"VPB", 1.8}, {"VNB", 0.0}};
}

std::vector<Device> latch_netlist()
{
    return read_device_file(flowell::read_config("config/flowell.toml").kit_netlist, latch);
}

}  // namespace

TEST(CheckLeakageLatch, FeedbackNfetsAreRead)
{
    auto devices = latch_netlist();
    ASSERT_EQ(devices.size(), 16u);
    EXPECT_EQ(devices[2].name, "X2");
    EXPECT_EQ(devices[2].model, "sky130_fd_pr__special_nfet_01v8");
    EXPECT_FALSE(devices[2].pfet);
    EXPECT_TRUE(devices[3].pfet);
}

// Q seeds a_476_47# through X1 and X6, and the loop gives a_629_21#; the
// stack nodes follow D and SLEEP_B
TEST(CheckLeakageLatch, StoredLevelsOfEveryStateAtEveryCorner)
{
    const std::vector<LatchState> expected = {
        {"!D&!SLEEP_B&!Q", false, {"stack_x2_x4", "stack_x5_x13"}},
        {"!D&!SLEEP_B&Q", true, {"stack_x0_x3", "stack_x5_x13"}},
        {"!D&SLEEP_B&!Q", false, {"stack_x2_x4", "stack_x5_x13"}},
        {"D&!SLEEP_B&!Q", false, {"stack_x2_x4", "stack_x7_x15"}},
        {"D&!SLEEP_B&Q", true, {"stack_x0_x3", "stack_x7_x15"}},
        {"D&SLEEP_B&Q", true, {"stack_x0_x3", "stack_x7_x15"}}};

    flowell::Config             config  = flowell::read_config("config/flowell.toml");
    flowell::liberty::KitHeader kit     = flowell::liberty::KitHeader::read(config.kit_header);
    flowell::flow::CellContext  context = flowell::flow::make_context(config, kit, latch, "decks");
    auto devices = read_device_file(config.kit_netlist, latch);
    auto states  = flowell::flow::leakage_states(context.cell);
    ASSERT_EQ(states.size(), expected.size());

    for (const auto& at : config.corners)
        for (size_t k = 0; k < states.size(); ++k) {
            ASSERT_EQ(states[k].when, expected[k].when);
            auto   levels = flowell::check::leakage_state_levels(context, devices, at, states[k]);
            double q      = expected[k].q ? at.vpwr : 0.0;
            EXPECT_DOUBLE_EQ(levels.levels.at("Q"), q) << at.name << " " << states[k].when;
            EXPECT_DOUBLE_EQ(levels.levels.at("a_476_47#"), at.vpwr - q) << at.name << " " << states[k].when;
            EXPECT_DOUBLE_EQ(levels.levels.at("a_629_21#"), q) << at.name << " " << states[k].when;
            std::vector<std::string> stacks;
            for (const auto& stack : levels.stacks)
                stacks.push_back(stack.name);
            EXPECT_EQ(stacks, expected[k].stacks) << at.name << " " << states[k].when;
        }
}

TEST(CheckLeakageLatch, OutputSeedsTheNodeThatDrivesIt)
{
    auto high = flowell::check::output_seeds(latch_netlist(), latch_ports(0.0, 0.0), "Q", 1.8, 0.9);
    EXPECT_EQ(high, (std::map<std::string, double>{{"Q", 1.8}, {"a_476_47#", 0.0}}));
    auto low = flowell::check::output_seeds(latch_netlist(), latch_ports(0.0, 0.0), "Q", 0.0, 0.9);
    EXPECT_EQ(low, (std::map<std::string, double>{{"Q", 0.0}, {"a_476_47#", 1.8}}));
}

TEST(CheckLeakageLatch, SeedsFollowAChainOfInvertersToAPassDevice)
{
    // Y = !n1, n1 = !n2, and n2 is passed from A by X5
    std::vector<Device> devices = {wired("X1", true, "VPWR", "n1", "Y", "VPB"),
                                   wired("X2", false, "VGND", "n1", "Y", "VNB"),
                                   wired("X3", true, "n1", "n2", "VPWR", "VPB"),
                                   wired("X4", false, "n1", "n2", "VGND", "VNB"),
                                   wired("X5", false, "n2", "G", "A", "VNB")};
    auto ports = buffer_ports(0.0);
    auto seeds = flowell::check::output_seeds(devices, ports, "Y", 1.8, 0.9);
    EXPECT_EQ(seeds, (std::map<std::string, double>{{"Y", 1.8}, {"n1", 0.0}, {"n2", 1.8}}));
}

TEST(CheckLeakageLatch, LoopWithoutSeedsHasNoLevel)
{
    std::string message = error_of([&] { flowell::check::state_levels(latch_netlist(), latch_ports(0.0, 0.0), 0.9); });
    EXPECT_TRUE(contains(message, "is driven by no rail")) << message;
}

TEST(CheckLeakageLatch, HeldLevelsAgreeBothWays)
{
    for (double q : {0.0, 1.8}) {
        auto seeds = flowell::check::output_seeds(latch_netlist(), latch_ports(0.0, 0.0), "Q", q, 0.9);
        auto state = flowell::check::state_levels(latch_netlist(), latch_ports(0.0, 0.0), 0.9, seeds);
        EXPECT_DOUBLE_EQ(state.levels.at("a_629_21#"), q);
    }
}

TEST(CheckLeakageLatch, SeedAgainstTheOpenLatchFails)
{
    // SLEEP_B high passes D = 0 to Q, so Q cannot be seeded high
    flowell::Config             config  = flowell::read_config("config/flowell.toml");
    flowell::liberty::KitHeader kit     = flowell::liberty::KitHeader::read(config.kit_header);
    flowell::flow::CellContext  context = flowell::flow::make_context(config, kit, latch, "decks");
    flowell::flow::LeakageState state;
    state.inputs  = {{"D", false}, {"SLEEP_B", true}};
    state.outputs = {{"Q", true}};
    state.when    = "!D&SLEEP_B&Q";
    std::string message = error_of([&] {
        flowell::check::leakage_state_levels(context, latch_netlist(), config.corners.front(), state);
    });
    EXPECT_TRUE(contains(message, "state !D&SLEEP_B&Q")) << message;
    EXPECT_TRUE(contains(message, "contradict the netlist")) << message;
}

TEST(CheckLeakageLatch, SeedThatBreaksTheLoopFails)
{
    // Q high with a_476_47# high, and a_629_21# equal to a_476_47#
    const std::vector<std::map<std::string, double>> broken = {
        {{"Q", 1.8}, {"a_476_47#", 1.8}},
        {{"Q", 1.8}, {"a_476_47#", 0.0}, {"a_629_21#", 0.0}},
        {{"Q", 0.0}, {"a_476_47#", 1.8}, {"a_629_21#", 1.8}}};
    for (const auto& seeds : broken) {
        std::string message = error_of(
            [&] { flowell::check::state_levels(latch_netlist(), latch_ports(0.0, 0.0), 0.9, seeds); });
        EXPECT_TRUE(contains(message, "contradict the netlist")) << message;
    }
}

TEST(CheckLeakageLatch, SeedOfANodeThatNothingDrivesFails)
{
    // a_381_47# lies between X13 and X5, both off with D and SLEEP_B low
    std::map<std::string, double> seeds = {{"Q", 1.8}, {"a_476_47#", 0.0}, {"a_381_47#", 0.0}};
    std::string message = error_of(
        [&] { flowell::check::state_levels(latch_netlist(), latch_ports(0.0, 0.0), 0.9, seeds); });
    EXPECT_TRUE(contains(message, "a_381_47# is driven by no rail from the levels of the other nodes")) << message;
}

TEST(CheckLeakageLatch, SeedOfAPortAtAnotherLevelFails)
{
    std::map<std::string, double> seeds = {{"D", 1.8}};
    std::string message = error_of(
        [&] { flowell::check::state_levels(latch_netlist(), latch_ports(0.0, 0.0), 0.9, seeds); });
    EXPECT_TRUE(contains(message, "node D is a port at 0 V")) << message;
}

// ----------------------------------------------------------------------------
// Stack powers
// ----------------------------------------------------------------------------

namespace {

// The pull-up stack X1, X2 of PfetPassingLowLeavesItsNodeToAStack and X3 alone.
// The stack's nodes in order of first use: n0 VPWR, n1 B, n2 n1 (inner),
// n3 VPB, n4 A, n5 Y.
std::vector<Device> pull_up_devices()
{
    return {wired("X1", true, "VPWR", "B", "n1", "VPB"), wired("X2", true, "n1", "A", "Y", "VPB"),
            wired("X3", false, "Y", "B", "VGND", "VNB")};
}

flowell::check::Stack pull_up_stack()
{
    return {"stack_x1_x2", {"X1", "X2"}, {"n1"}};
}

Record pull_up_record()
{
    Record record;
    record.block  = corner;
    record.id     = "state0";
    record.status = "ok";
    record.values["p_cell"] = 5.0e-12;
    put_device(record, "x3", 0.0, 1.8, 0.0, 0.0, 1.0e-12);    // on, no power
    const double volts[] = {1.8, 1.8, 0.4, 1.8, 0.0, 0.0};
    for (size_t k = 0; k < 6; ++k)
        record.values["v_stack_x1_x2_n" + std::to_string(k)] = volts[k];
    record.values["p_stack_x1_x2"] = 4.0e-12;
    return record;
}

}  // namespace

TEST(CheckLeakageStackPowers, StackIsSummedAsOneOffUnit)
{
    // p_x1 and p_x2 are not in the record, so reading them would throw
    auto powers = device_powers(pull_up_devices(), {pull_up_stack()}, pull_up_record(), swing);
    EXPECT_DOUBLE_EQ(powers.watts, 1.0e-12 + 4.0e-12);
    EXPECT_DOUBLE_EQ(powers.off_watts, 4.0e-12);
    EXPECT_TRUE(powers.off_devices.empty());
    EXPECT_EQ(powers.off_stacks, (std::vector<std::string>{"stack_x1_x2"}));
}

TEST(CheckLeakageStackPowers, ConductingChainBetweenOuterNodesIsNotOff)
{
    // X1's gate low makes it conduct; the inner node then sets X2's source
    // either side of half the swing above its gate at 0 V
    Record record = pull_up_record();
    record.values["v_stack_x1_x2_n1"] = 0.0;
    record.values["v_stack_x1_x2_n2"] = 0.899;
    EXPECT_EQ(device_powers(pull_up_devices(), {pull_up_stack()}, record, swing).off_stacks.size(), 1u);

    record.values["v_stack_x1_x2_n2"] = 0.901;
    std::string message = error_of([&] { device_powers(pull_up_devices(), {pull_up_stack()}, record, swing); });
    EXPECT_TRUE(contains(message, corner + "/state0 has no off device or off stack")) << message;

    // with X3 off the state still has an off device, and the stack adds to the sum only
    record.values["vg_x3"] = 0.0;
    auto powers = device_powers(pull_up_devices(), {pull_up_stack()}, record, swing);
    EXPECT_TRUE(powers.off_stacks.empty());
    EXPECT_DOUBLE_EQ(powers.off_watts, 1.0e-12);
    EXPECT_DOUBLE_EQ(powers.watts, 5.0e-12);
}

TEST(CheckLeakageStackPowers, MissingStackValueThrows)
{
    for (const std::string key : {"p_stack_x1_x2", "v_stack_x1_x2_n2"}) {
        Record record = pull_up_record();
        record.values.erase(key);
        std::string message = error_of([&] { device_powers(pull_up_devices(), {pull_up_stack()}, record, swing); });
        EXPECT_TRUE(contains(message, key)) << message;
    }
}

TEST(CheckLeakageStackPowers, StackNamingAnAbsentDeviceThrows)
{
    flowell::check::Stack stack = {"stack_x1_x7", {"X1", "X7"}, {"n1"}};
    std::string message = error_of([&] { device_powers(pull_up_devices(), {stack}, pull_up_record(), swing); });
    EXPECT_TRUE(contains(message, "stack_x1_x7 names a device that the cell does not hold")) << message;
}

// ----------------------------------------------------------------------------
// Library values
// ----------------------------------------------------------------------------

TEST(CheckLeakageLibrary, AgreeingStatesPass)
{
    auto rows = rows_of("leakage_two_states.lib", 2.5, 4.0);
    ASSERT_EQ(rows.size(), 3u);
    for (const auto& row : rows) {
        EXPECT_TRUE(row.pass) << row.item;
        EXPECT_EQ(row.figure, "leakage");
        EXPECT_EQ(row.cell, buffer);
        EXPECT_EQ(row.corner, corner);
        EXPECT_DOUBLE_EQ(row.bound_pct, 10.0);
    }
    EXPECT_DOUBLE_EQ(row_of(rows, "state !A").liberty, 2.5);
    EXPECT_DOUBLE_EQ(row_of(rows, "state A").liberty, 4.0);
    EXPECT_DOUBLE_EQ(row_of(rows, "cell_leakage_power").liberty, 3.25);
    EXPECT_DOUBLE_EQ(row_of(rows, "cell_leakage_power").ngspice, 3.25);
}

TEST(CheckLeakageLibrary, OffShareIsNotedWithItsState)
{
    auto rows = compare_states(library("leakage_two_states.lib"), buffer, corner, {{"!A", 2.5, 0.666}, {"A", 4.0, 1.0}});
    EXPECT_EQ(row_of(rows, "state !A").note, "off devices give 67%");
    EXPECT_EQ(row_of(rows, "state A").note, "off devices give 100%");
}

TEST(CheckLeakageLibrary, MeanWrittenAsTheSumFails)
{
    auto rows = rows_of("leakage_mean_as_sum.lib", 2.5, 4.0);
    EXPECT_TRUE(row_of(rows, "state !A").pass);
    EXPECT_FALSE(row_of(rows, "cell_leakage_power").pass);
    EXPECT_NEAR(row_of(rows, "cell_leakage_power").error_pct, 100.0, 1e-9);
}

TEST(CheckLeakageLibrary, MeanJustEitherSideOfTheBound)
{
    // the simulated mean is 3.25 / ratio while both states stay inside
    for (double ratio : {1.105, 0.895}) {
        auto rows = rows_of("leakage_two_states.lib", 2.5 / ratio, 4.0 / ratio);
        EXPECT_FALSE(row_of(rows, "cell_leakage_power").pass) << ratio;
    }
    for (double ratio : {1.095, 0.905}) {
        auto rows = rows_of("leakage_two_states.lib", 2.5 / ratio, 4.0 / ratio);
        EXPECT_TRUE(row_of(rows, "cell_leakage_power").pass) << ratio;
    }
}

// The whole cell's operating point, with the states' own devices agreeing
std::vector<CheckRow> whole_cell_rows(double not_a, double a)
{
    return compare_states(library("leakage_two_states.lib"), buffer, corner,
                          {{"!A", 2.5, 1.0, not_a}, {"A", 4.0, 1.0, a}});
}

TEST(CheckLeakageLibrary, WholeCellRowsStandBesideTheDeviceRows)
{
    auto rows = whole_cell_rows(2.5, 4.0);
    ASSERT_EQ(rows.size(), 5u);
    EXPECT_EQ(rows[0].item, "state !A");
    EXPECT_EQ(rows[1].item, "state !A, whole cell");
    EXPECT_EQ(rows[2].item, "state A");
    EXPECT_EQ(rows[3].item, "state A, whole cell");
    EXPECT_EQ(rows[4].item, "cell_leakage_power");
    for (size_t k : {1u, 3u}) {
        EXPECT_TRUE(rows[k].pass) << rows[k].item;
        EXPECT_DOUBLE_EQ(rows[k].bound_pct, 5.0) << rows[k].item;
    }
    EXPECT_DOUBLE_EQ(rows[3].liberty, 4.0);
    EXPECT_DOUBLE_EQ(rows[3].ngspice, 4.0);
}

TEST(CheckLeakageLibrary, WholeCellJustEitherSideOfFivePercent)
{
    for (double ratio : {1.0505, 0.9495}) {
        auto rows = whole_cell_rows(2.5 / ratio, 4.0);
        const CheckRow& row = row_of(rows, "state !A, whole cell");
        EXPECT_NEAR(row.error_pct, 5.05, 1e-9) << ratio;
        EXPECT_FALSE(row.pass) << ratio;
        EXPECT_TRUE(row_of(rows, "state !A").pass) << ratio;
        EXPECT_TRUE(row_of(rows, "state A, whole cell").pass) << ratio;
    }
    for (double ratio : {1.0495, 0.9505}) {
        auto rows = whole_cell_rows(2.5 / ratio, 4.0);
        const CheckRow& row = row_of(rows, "state !A, whole cell");
        EXPECT_NEAR(row.error_pct, 4.95, 1e-9) << ratio;
        EXPECT_TRUE(row.pass) << ratio;
    }
}

TEST(CheckLeakageLibrary, WholeCellOfSwappedStatesFailsInBothOrders)
{
    for (const auto& [not_a, a] : {std::pair{4.0, 2.5}, std::pair{2.5, 4.0}}) {
        auto rows = compare_states(library(not_a < a ? "leakage_swapped.lib" : "leakage_two_states.lib"), buffer,
                                   corner, {{"!A", 2.5, 1.0, not_a}, {"A", 4.0, 1.0, a}});
        EXPECT_FALSE(row_of(rows, "state !A, whole cell").pass) << not_a;
        EXPECT_FALSE(row_of(rows, "state A, whole cell").pass) << not_a;
    }
}

TEST(CheckLeakageLibrary, StateWithoutTheWholeCellHasNoSuchRow)
{
    auto rows = compare_states(library("leakage_two_states.lib"), buffer, corner,
                               {{"!A", 2.5, 1.0, std::nullopt}, {"A", 4.0, 1.0, 4.0}});
    ASSERT_EQ(rows.size(), 4u);
    EXPECT_THROW(row_of(rows, "state !A, whole cell"), Error);
    EXPECT_TRUE(row_of(rows, "state A, whole cell").pass);
}

TEST(CheckLeakageLibrary, MissingMeanThrows)
{
    std::string message = error_of([] { rows_of("leakage_no_mean.lib", 2.5, 4.0); });
    EXPECT_TRUE(contains(message, "has no cell_leakage_power")) << message;
}

TEST(CheckLeakageLibrary, GarbledMeanThrows)
{
    std::string message = error_of([] { rows_of("leakage_garbled_mean.lib", 2.5, 4.0); });
    EXPECT_TRUE(contains(message, "'3.25nW' is not a number")) << message;
}

TEST(CheckLeakageLibrary, StatesAreFoundByTheirWhenNotTheirOrder)
{
    auto rows = rows_of("leakage_reordered.lib", 2.5, 4.0);
    EXPECT_TRUE(row_of(rows, "state !A").pass);
    EXPECT_TRUE(row_of(rows, "state A").pass);
}

TEST(CheckLeakageLibrary, TenAndAHalfPercentOffFails)
{
    for (double ratio : {1.105, 0.895}) {
        auto rows = rows_of("leakage_two_states.lib", 2.5 / ratio, 4.0);
        const CheckRow& row = row_of(rows, "state !A");
        EXPECT_NEAR(row.error_pct, 10.5, 1e-9) << ratio;
        EXPECT_FALSE(row.pass) << ratio;
        EXPECT_TRUE(row_of(rows, "state A").pass) << ratio;
    }
}

TEST(CheckLeakageLibrary, NineAndAHalfPercentOffPasses)
{
    for (double ratio : {1.095, 0.905}) {
        auto rows = rows_of("leakage_two_states.lib", 2.5 / ratio, 4.0);
        const CheckRow& row = row_of(rows, "state !A");
        EXPECT_NEAR(row.error_pct, 9.5, 1e-9) << ratio;
        EXPECT_TRUE(row.pass) << ratio;
    }
}

TEST(CheckLeakageLibrary, SwappedStatesFailInBothOrders)
{
    for (const auto& file : {"leakage_two_states.lib", "leakage_swapped.lib"}) {
        bool   low_first = std::string(file) == "leakage_swapped.lib";
        double not_a     = low_first ? 2.5 : 4.0;
        double a         = low_first ? 4.0 : 2.5;
        auto   rows      = rows_of(file, not_a, a);
        EXPECT_FALSE(row_of(rows, "state !A").pass) << file;
        EXPECT_FALSE(row_of(rows, "state A").pass) << file;

        auto right = rows_of(file, a, not_a);
        EXPECT_TRUE(row_of(right, "state !A").pass) << file;
        EXPECT_TRUE(row_of(right, "state A").pass) << file;
    }
}

TEST(CheckLeakageLibrary, DoubledValueFails)
{
    auto rows = rows_of("leakage_doubled.lib", 2.5, 4.0);
    EXPECT_FALSE(row_of(rows, "state !A").pass);
    EXPECT_NEAR(row_of(rows, "state !A").error_pct, 100.0, 1e-9);
    EXPECT_TRUE(row_of(rows, "state A").pass);
}

TEST(CheckLeakageLibrary, MissingStateGroupThrows)
{
    std::string message = error_of([] { rows_of("leakage_missing_state.lib", 2.5, 4.0); });
    EXPECT_TRUE(contains(message, "no leakage_power when \"A\"")) << message;
}

TEST(CheckLeakageLibrary, GarbledValueThrows)
{
    std::string message = error_of([] { rows_of("leakage_garbled_value.lib", 2.5, 4.0); });
    EXPECT_TRUE(contains(message, "'2.5nW' is not a number")) << message;
}

TEST(CheckLeakageLibrary, GroupWithoutValueThrows)
{
    std::string message = error_of([] { rows_of("leakage_no_value.lib", 2.5, 4.0); });
    EXPECT_TRUE(contains(message, "has no value")) << message;
}

TEST(CheckLeakageLibrary, StateGivenTwiceThrows)
{
    std::string message = error_of([] { rows_of("leakage_state_twice.lib", 2.5, 4.0); });
    EXPECT_TRUE(contains(message, "when \"!A\" twice")) << message;
}

TEST(CheckLeakageLibrary, GroupForAnotherStateThrows)
{
    std::string message = error_of([] { rows_of("leakage_other_state.lib", 2.5, 4.0); });
    EXPECT_TRUE(contains(message, "for no state of the cell (when \"B\")")) << message;
}

TEST(CheckLeakageLibrary, MissingCellThrows)
{
    std::string message = error_of([] {
        compare_states(library("leakage_two_states.lib"), "sky130_fd_sc_hd__lpflow_clkinvkapwr_4", corner,
                       {{"!A", 2.5}, {"A", 4.0}});
    });
    EXPECT_TRUE(contains(message, "has no cell sky130_fd_sc_hd__lpflow_clkinvkapwr_4")) << message;
}

TEST(CheckLeakageLibrary, OtherPowerUnitThrows)
{
    EXPECT_NO_THROW(flowell::check::require_power_unit(library("leakage_two_states.lib"), "1nW"));
    std::string message =
        error_of([] { flowell::check::require_power_unit(library("leakage_picowatt.lib"), "1nW"); });
    EXPECT_TRUE(contains(message, "leakage_power_unit 1pW")) << message;
}

// ----------------------------------------------------------------------------
// Session deck
// ----------------------------------------------------------------------------

TEST(CheckLeakageSession, LoneDevicesTakeTheRailLevelsOfTheirNodes)
{
    flowell::Config             config  = flowell::read_config("config/flowell.toml");
    flowell::liberty::KitHeader kit     = flowell::liberty::KitHeader::read(config.kit_header);
    flowell::flow::CellContext  context = flowell::flow::make_context(config, kit, buffer, "decks");
    auto devices = read_device_file(config.kit_netlist, buffer);
    auto plan    = flowell::check::leakage_check_session(context, devices, config.corners);
    ASSERT_EQ(plan.blocks.size(), config.corners.size());
    ASSERT_EQ(plan.blocks.front().points.size(), 2u);

    auto text = flowell::spice::render_session(plan);
    EXPECT_TRUE(contains(text.preamble,
                         "xlone_x1 lone_x1_d lone_x1_g lone_x1_s lone_x1_b sky130_fd_pr__pfet_01v8_hvt "
                         "w=790000u l=150000u\n"));
    EXPECT_TRUE(contains(text.preamble, "vlone_x1_b lone_x1_b 0 dc 0\n"));

    // X1 is the output pfet: d X, g a_75_212#, s KAPWR, b VPB; at state1 A is
    // high, so a_75_212# is low and X high, and the last corner biases VPB at 2.15 V
    const std::string& block = text.blocks.back();
    std::string state1 = block.substr(block.find("* state state1"));
    EXPECT_TRUE(contains(state1, "alter vlone_x1_d dc=1.8\n"));
    EXPECT_TRUE(contains(state1, "alter vlone_x1_g dc=0\n"));
    EXPECT_TRUE(contains(state1, "alter vlone_x1_s dc=1.8\n"));
    EXPECT_TRUE(contains(state1, "alter vlone_x1_b dc=2.15\n"));
    EXPECT_TRUE(contains(block, "option gmin=1e-19\n"));
    EXPECT_TRUE(contains(state1, "id=state1 status=ok p_cell=$&p_cell"));
    EXPECT_TRUE(contains(state1, " p_x3=$&p_x3\n"));
    for (const char* part : {"xstack", "vstack", "p_stack", "v_stack"})
        EXPECT_FALSE(contains(text.preamble + block, part)) << part;
}

TEST(CheckLeakageSession, StackIsWiredWithItsInnerNodeFree)
{
    flowell::Config             config  = flowell::read_config("config/flowell.toml");
    flowell::liberty::KitHeader kit     = flowell::liberty::KitHeader::read(config.kit_header);
    flowell::flow::CellContext  context = flowell::flow::make_context(config, kit, input_isolator, "decks");
    auto devices = read_device_file(config.kit_netlist, input_isolator);
    auto text    = flowell::spice::render_session(flowell::check::leakage_check_session(context, devices,
                                                                                        config.corners));

    // X0: d a_150_297# (n0), g SLEEP (n1), s VPWR (n2), b VPB (n3);
    // X4: d a_68_297# (n4), g A (n5), s a_150_297#, b VPB
    const std::string& preamble = text.preamble;
    EXPECT_TRUE(contains(preamble, "* stack_x0_x4, inner nodes a_150_297#\n"));
    EXPECT_TRUE(contains(preamble, "xstack_x0_x4_x0 stack_x0_x4_n0 stack_x0_x4_n1 stack_x0_x4_n2 stack_x0_x4_n3 "
                                   "sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u\n"));
    EXPECT_TRUE(contains(preamble, "xstack_x0_x4_x4 stack_x0_x4_n4 stack_x0_x4_n5 stack_x0_x4_n0 stack_x0_x4_n3 "
                                   "sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u\n"));
    EXPECT_FALSE(contains(preamble, "vstack_x0_x4_n0 "));
    for (int k = 1; k <= 5; ++k) {
        std::string node = "stack_x0_x4_n" + std::to_string(k);
        EXPECT_TRUE(contains(preamble, "v" + node + " " + node + " 0 dc 0\n")) << node;
    }
    EXPECT_EQ(preamble.find("xstack_x0_x4_x0"), preamble.rfind("xstack_x0_x4_x0"));

    // the last corner biases VPB at 2.15 V; at !A&SLEEP a_68_297# is low
    const std::string& block = text.blocks.back();
    auto point = [&](const std::string& id, const std::string& next) {
        size_t start = block.find("* state " + id);
        return block.substr(start, block.find("* state " + next) - start);
    };
    std::string state1 = point("state1", "state2");
    std::string state2 = point("state2", "state3");
    for (const auto& [node, volts] : std::vector<std::pair<std::string, std::string>>{
             {"n1", "1.8"}, {"n2", "1.8"}, {"n3", "2.15"}, {"n4", "0"}, {"n5", "0"}})
        EXPECT_TRUE(contains(state1, "alter vstack_x0_x4_" + node + " dc=" + volts + "\n")) << node;
    EXPECT_TRUE(contains(state1, "alter vlone_x0_b dc=0\n"));
    EXPECT_TRUE(contains(state1, "alter vlone_x4_b dc=0\n"));
    EXPECT_TRUE(contains(state1, "let p_stack_x0_x4 = -(v(stack_x0_x4_n1)*i(vstack_x0_x4_n1) + "));
    EXPECT_TRUE(contains(state1, " v_stack_x0_x4_n0=$&v(stack_x0_x4_n0) "));
    EXPECT_TRUE(contains(state1, " p_stack_x0_x4=$&p_stack_x0_x4\n"));

    // A&!SLEEP has no stack: X0 alone at its rails, the stack at 0 V
    EXPECT_TRUE(contains(state2, "alter vlone_x0_b dc=2.15\n"));
    EXPECT_TRUE(contains(state2, "alter vstack_x0_x4_n3 dc=0\n"));
}

// The check's own gmin lies below the method's, so that current which the
// method's gmin adds shows against it
TEST(CheckLeakageSession, CharacterisersLeakageDeckUsesTheMethodsGmin)
{
    flowell::Config             config  = flowell::read_config("config/flowell.toml");
    flowell::liberty::KitHeader kit     = flowell::liberty::KitHeader::read(config.kit_header);
    flowell::flow::CellContext  context = flowell::flow::make_context(config, kit, buffer, "decks");
    EXPECT_GT(config.method.leakage_gmin, 1e-19);
    auto text = flowell::spice::render_session(flowell::flow::leakage_session(context));
    std::string line = "option gmin=" + flowell::format_spice(config.method.leakage_gmin) + "\n";
    for (const auto& block : text.blocks)
        EXPECT_TRUE(contains(block, line)) << block.substr(0, 200);
}

// ----------------------------------------------------------------------------
// Stored logs in place of ngspice
// ----------------------------------------------------------------------------

// Each test hands the runner a stored log through its LAUNCH prefix, which
// puts tests/cases/check/leakage_canned_log.sh in front of ngspice
class CheckLeakageLog : public ::testing::Test {
protected:
    void SetUp() override
    {
        if (const char* launch = std::getenv("LAUNCH"))
            saved_launch_ = launch;
        use_cell(buffer);
    }

    void use_cell(const std::string& cell)
    {
        flowell::write_file_atomic(folder_ / "flowell.toml",
                                   flowell::test::one_corner_config(cell, rbb_corner, "27", "0.6"));
        // the context refers to the configuration and kit, so it goes first
        context_.reset();
        config_  = std::make_unique<flowell::Config>(flowell::read_config((folder_ / "flowell.toml").string()));
        kit_     = std::make_unique<flowell::liberty::KitHeader>(flowell::liberty::KitHeader::read(config_->kit_header));
        context_ = std::make_unique<flowell::flow::CellContext>(
            flowell::flow::make_context(*config_, *kit_, cell, "decks"));
        devices_ = read_device_file(config_->kit_netlist, cell);
    }

    void TearDown() override
    {
        if (saved_launch_.empty())
            ::unsetenv("LAUNCH");
        else
            ::setenv("LAUNCH", saved_launch_.c_str(), 1);
    }

    std::map<std::string, std::vector<flowell::check::StatePower>> simulate_with(const std::string& log)
    {
        std::string script = fs::absolute(cases + "leakage_canned_log.sh").string();
        std::string stored = fs::absolute(cases + log).string();
        ::setenv("LAUNCH", ("sh " + script + " " + stored).c_str(), 1);
        return flowell::check::simulate_states(*context_, devices_, config_->corners, folder_ / "run");
    }

    std::string error_with(const std::string& log)
    {
        return error_of([&] { simulate_with(log); });
    }

    flowell::test::ScratchFolder                scratch_;
    const fs::path&                             folder_ = scratch_.path();
    std::string                                 saved_launch_;
    std::unique_ptr<flowell::Config>            config_;
    std::unique_ptr<flowell::liberty::KitHeader> kit_;
    std::unique_ptr<flowell::flow::CellContext> context_;
    std::vector<Device>                         devices_;
};

TEST_F(CheckLeakageLog, StoredBlockGivesTheOffDevicesOfEachState)
{
    auto states = simulate_with("leakage_log_rbb0v60.log");
    ASSERT_EQ(states.size(), 1u);
    const auto& block = states.at(rbb_corner);
    ASSERT_EQ(block.size(), 2u);

    EXPECT_EQ(block[0].when, "!A");
    EXPECT_EQ(block[0].off_devices, (std::vector<std::string>{"X0", "X1"}));
    EXPECT_DOUBLE_EQ(block[0].off_watts, 4.21902e-14 + 8.10957e-12);
    EXPECT_DOUBLE_EQ(block[0].watts, 4.21902e-14 + 8.10957e-12 + 1.27263e-14 + 1.27658e-14);
    EXPECT_DOUBLE_EQ(block[0].cell_watts, 8.17726e-12);

    EXPECT_EQ(block[1].when, "A");
    EXPECT_EQ(block[1].off_devices, (std::vector<std::string>{"X2", "X3"}));
    EXPECT_DOUBLE_EQ(block[1].cell_watts, 8.17724e-12);
}

// The isolator's block from a run of the check with the stack X0, X4: at
// !A&SLEEP the stack gives 81% of the cell's power and a_150_297# sits at 0.47 V
TEST_F(CheckLeakageLog, StoredIsolatorBlockSumsItsStack)
{
    use_cell(input_isolator);
    auto states = simulate_with("leakage_log_inputiso1p_rbb0v60.log");
    const auto& block = states.at(rbb_corner);
    ASSERT_EQ(block.size(), 4u);

    for (size_t k : {0u, 2u})
        EXPECT_TRUE(block[k].off_stacks.empty()) << block[k].when;
    for (size_t k : {1u, 3u})
        EXPECT_EQ(block[k].off_stacks, (std::vector<std::string>{"stack_x0_x4"})) << block[k].when;
    for (const auto& state : block)
        EXPECT_NEAR(state.watts / state.cell_watts, 1.0, 0.001) << state.when;

    EXPECT_EQ(block[1].when, "!A&SLEEP");
    EXPECT_EQ(block[1].off_devices, (std::vector<std::string>{"X1", "X2"}));
    EXPECT_DOUBLE_EQ(block[1].off_watts, 3.69543e-13 + 4.81074e-14 + 1.27263e-14);
    EXPECT_DOUBLE_EQ(block[1].watts, 3.69543e-13 + 4.81074e-14 + 1.27263e-14 + 1.27263e-14 + 1.27627e-14);
    EXPECT_DOUBLE_EQ(block[1].cell_watts, 4.56024e-13);
}

TEST_F(CheckLeakageLog, ErrorLineFailsNamingTheLog)
{
    std::string message = error_with("leakage_log_error_line.log");
    EXPECT_TRUE(contains(message, "Error: vlone_x9_d: no such device.")) << message;
    EXPECT_TRUE(contains(message, "__leakage_check.log")) << message;
}

TEST_F(CheckLeakageLog, UnfinishedLogFails)
{
    std::string message = error_with("leakage_log_unfinished.log");
    EXPECT_TRUE(contains(message, "did not finish")) << message;
    EXPECT_TRUE(contains(message, "__leakage_check.log")) << message;
}

TEST_F(CheckLeakageLog, MissingRecordFails)
{
    std::string message = error_with("leakage_log_missing_record.log");
    EXPECT_TRUE(contains(message, rbb_corner + "/state1: no record")) << message;
    EXPECT_TRUE(contains(message, "__leakage_check.log")) << message;
}

TEST_F(CheckLeakageLog, GarbledRecordFails)
{
    std::string message = error_with("leakage_log_garbled_record.log");
    EXPECT_TRUE(contains(message, rbb_corner + "/state1: garbled record")) << message;
    EXPECT_TRUE(contains(message, "p_x3")) << message;
}

// The whole cell's power, the figure of the whole-cell rows, missing from a
// record or delivered by the cell
TEST_F(CheckLeakageLog, MissingOrDeliveredCellPowerFails)
{
    const std::pair<const char*, std::string> cases[] = {
        {"leakage_log_no_cell_power.log", "/state1 has no value p_cell"},
        {"leakage_log_cell_delivers_power.log", "/state1: the cell or its devices deliver power"}};
    for (const auto& [log, expected] : cases) {
        std::string message = error_with(log);
        EXPECT_TRUE(contains(message, rbb_corner + expected)) << log << ": " << message;
        EXPECT_TRUE(contains(message, "__leakage_check.log")) << log << ": " << message;
    }
}

// ----------------------------------------------------------------------------
// Through ngspice
// ----------------------------------------------------------------------------

namespace {

// The characteriser's leakage session and measurement, in library units by when
std::vector<StateFigure> characterised_states(const flowell::flow::CellContext& context, const fs::path& folder)
{
    flowell::spice::Cache         cache(folder / "cache");
    flowell::spice::IncludeDigest digest;
    flowell::spice::SessionStats  stats;
    auto results = flowell::spice::run_session(flowell::flow::leakage_session(context), cache, digest,
                                               folder / "characterise", stats);
    const auto& block = results.at(rbb_corner);
    if (!block.ok())
        throw Error(block.failure);

    const flowell::Corner&         at     = context.config.corner(rbb_corner);
    const flowell::liberty::Pin&   output = *context.cell.outputs().front();
    double                         out_swing = flowell::flow::pin_voltage(at, output.related_power_pin);
    auto                           states = flowell::flow::leakage_states(context.cell);
    std::vector<StateFigure>       figures;
    for (size_t k = 0; k < states.size(); ++k) {
        double watts = flowell::measure::leakage_power(block.points.at("state" + std::to_string(k)),
                                                       states[k].outputs.at(output.name), out_swing);
        figures.push_back({states[k].when, watts / context.kit.units().power});
    }
    return figures;
}

// A library of the cell's leakage groups alone, values scaled
void write_library(const flowell::flow::CellContext& context, const std::vector<StateFigure>& figures,
                   double scale, const fs::path& folder)
{
    using flowell::liberty::Group;
    const flowell::Corner& at = context.config.corner(rbb_corner);

    Group library;
    library.type = "library";
    library.args = {{flowell::liberty::library_name(context.config.library_name, at), true}};
    library.attributes.push_back(context.kit.header().attribute("leakage_power_unit"));
    const std::pair<const char*, double> supplies[] = {
        {"VPWR", at.vpwr}, {"KAPWR", at.kapwr()}, {"VGND", at.vgnd()}, {"VPB", at.vpb()}, {"VNB", at.vnb()}};
    for (const auto& [supply, volts] : supplies)
        library.add_complex("voltage_map", {{supply, true}, {flowell::format_value(volts), false}});
    Group conditions;
    conditions.type = "operating_conditions";
    conditions.args = {{at.name, true}};
    conditions.add_simple("temperature", flowell::format_value(at.temperature));
    library.groups.push_back(conditions);

    Group cell;
    cell.type = "cell";
    cell.args = {{context.cell.name, true}};
    double sum = 0;
    for (const auto& figure : figures)
        sum += figure.simulated;
    cell.add_simple("cell_leakage_power", flowell::format_value(scale * sum / static_cast<double>(figures.size())));
    for (const auto& figure : figures) {
        Group leakage;
        leakage.type = "leakage_power";
        leakage.add_simple("value", flowell::format_value(scale * figure.simulated));
        leakage.add_simple("when", figure.when, true);
        cell.groups.push_back(leakage);
    }
    library.groups.push_back(cell);
    flowell::write_file_atomic(folder / rbb_corner / (library.name() + ".lib"), flowell::liberty::write(library));
}

}  // namespace

namespace {

// folder/flowell.toml of the cell at rbb_corner, read back
flowell::Config write_rbb_config(const fs::path& folder, const std::string& cell)
{
    flowell::write_file_atomic(folder / "flowell.toml",
                               flowell::test::one_corner_config(cell, rbb_corner, "27", "0.6"));
    return flowell::read_config((folder / "flowell.toml").string());
}

// The check of the libraries in folder/name, run in folder/run_name
flowell::check::CheckOptions check_options(const fs::path& folder, const std::string& name)
{
    flowell::check::CheckOptions options;
    options.config_path    = (folder / "flowell.toml").string();
    options.decks_folder   = "decks";
    options.library_folder = (folder / name).string();
    options.run_folder     = (folder / ("run_" + name)).string();
    return options;
}

// The cell's leakage session at rbb_corner written as a library, and checked
// as written and doubled; whole_cell_count states have the cell's own
// operating point
void expect_characterised_passes_and_doubled_fails(const std::string& cell, size_t state_count,
                                                   size_t whole_cell_count)
{
    flowell::test::ScratchFolder scratch;
    const fs::path&              folder  = scratch.path();
    flowell::Config              config  = write_rbb_config(folder, cell);
    flowell::liberty::KitHeader  kit     = flowell::liberty::KitHeader::read(config.kit_header);
    flowell::flow::CellContext   context = flowell::flow::make_context(config, kit, cell, "decks");
    auto figures = characterised_states(context, folder);
    ASSERT_EQ(figures.size(), state_count);
    write_library(context, figures, 1.0, folder / "lib");
    write_library(context, figures, 2.0, folder / "doubled");

    auto options_for = [&](const std::string& name) { return check_options(folder, name); };

    // both checks at once, two ngspice runs
    auto right   = std::async(std::launch::async, flowell::check::leakage_check, options_for("lib"), cell);
    auto doubled = std::async(std::launch::async, flowell::check::leakage_check, options_for("doubled"), cell);
    auto right_rows   = right.get();
    auto doubled_rows = doubled.get();

    ASSERT_EQ(right_rows.size(), state_count + whole_cell_count + 1);
    for (const auto& row : right_rows) {
        EXPECT_EQ(row.corner, rbb_corner);
        EXPECT_TRUE(row.pass) << row.item << ": liberty " << row.liberty << " ngspice " << row.ngspice;
    }
    ASSERT_EQ(doubled_rows.size(), state_count + whole_cell_count + 1);
    for (const auto& row : doubled_rows)
        EXPECT_FALSE(row.pass) << row.item << ": liberty " << row.liberty << " ngspice " << row.ngspice;
}

}  // namespace

TEST(CheckLeakageNgspice, CharacterisedBufferPassesAndDoubledFails)
{
    expect_characterised_passes_and_doubled_fails(buffer, 2, 2);
}

// Every stored state of the latch, settled by the characteriser's transient,
// against its devices alone and its off stacks, and the two states with
// SLEEP_B high against the whole latch
TEST(CheckLeakageNgspice, CharacterisedLatchPassesAndDoubledFails)
{
    expect_characterised_passes_and_doubled_fails(latch, 6, 2);
}

// The inverter's leakage characterised at gmin 1e-15, whose current lifts the
// state with A low by about 14% at 27 C with 0.6 V of bias, fails against the
// whole cell; at the method's gmin every row passes
TEST(CheckLeakageNgspice, InverterAtGmin1e15FailsAgainstTheWholeCell)
{
    const std::string            inverter = "sky130_fd_sc_hd__lpflow_clkinvkapwr_4";
    flowell::test::ScratchFolder scratch;
    const fs::path&              folder = scratch.path();
    flowell::Config              config = write_rbb_config(folder, inverter);
    flowell::liberty::KitHeader  kit    = flowell::liberty::KitHeader::read(config.kit_header);
    flowell::Config              coarse = config;
    coarse.method.leakage_gmin         = 1e-15;
    flowell::flow::CellContext context        = flowell::flow::make_context(config, kit, inverter, "decks");
    flowell::flow::CellContext coarse_context = flowell::flow::make_context(coarse, kit, inverter, "decks");
    write_library(context, characterised_states(context, folder / "method"), 1.0, folder / "lib");
    write_library(coarse_context, characterised_states(coarse_context, folder / "coarse"), 1.0, folder / "coarse_lib");

    auto check = [&](const std::string& name) {
        return flowell::check::leakage_check(check_options(folder, name), inverter);
    };
    for (const auto& row : check("lib"))
        EXPECT_TRUE(row.pass) << row.item << ": liberty " << row.liberty << " ngspice " << row.ngspice;

    auto coarse_rows = check("coarse_lib");
    const CheckRow& low = row_of(coarse_rows, "state !A, whole cell");
    EXPECT_FALSE(low.pass);
    EXPECT_GT(low.error_pct, 10.0);
    EXPECT_LT(low.error_pct, 20.0);
    EXPECT_TRUE(row_of(coarse_rows, "state A, whole cell").pass);
}

// Each state of both isolation cells at every corner of config/flowell.toml:
// the devices alone and the stacks against the cell's own power in the same
// deck, within the check's bound
TEST(CheckLeakageNgspice, IsolationCellsMatchTheirOwnPowerInEveryState)
{
    flowell::test::ScratchFolder scratch;
    flowell::Config              config = flowell::read_config("config/flowell.toml");
    flowell::liberty::KitHeader  kit    = flowell::liberty::KitHeader::read(config.kit_header);
    auto simulate = [&](const std::string& cell) {
        flowell::flow::CellContext context = flowell::flow::make_context(config, kit, cell, "decks");
        auto devices = read_device_file(config.kit_netlist, cell);
        return flowell::check::simulate_states(context, devices, config.corners, scratch.path() / cell);
    };

    // both cells at once, two ngspice runs
    auto isolation_buffer_run = std::async(std::launch::async, simulate, isolation_buffer);
    auto input_isolator_run   = std::async(std::launch::async, simulate, input_isolator);
    const std::pair<std::string, std::map<std::string, std::vector<flowell::check::StatePower>>> runs[] = {
        {isolation_buffer, isolation_buffer_run.get()}, {input_isolator, input_isolator_run.get()}};

    for (const auto& [cell, corners] : runs) {
        ASSERT_EQ(corners.size(), config.corners.size()) << cell;
        for (const auto& [name, states] : corners) {
            ASSERT_EQ(states.size(), 4u) << cell << " " << name;
            for (const auto& state : states) {
                double error_pct = 100 * std::abs(state.watts / state.cell_watts - 1);
                EXPECT_LE(error_pct, 10.0) << cell << " " << name << " " << state.when;
                bool asleep = state.when.size() > 6 && state.when.substr(state.when.size() - 6) == "&SLEEP";
                EXPECT_EQ(state.off_stacks.size(), asleep ? 1u : 0u) << cell << " " << name << " " << state.when;
            }
        }
    }
}

TEST(CheckLeakageCheck, MissingLibraryThrowsBeforeAnyRun)
{
    flowell::test::ScratchFolder scratch;
    const fs::path&              folder = scratch.path();
    flowell::write_file_atomic(folder / "flowell.toml", one_corner_config());

    flowell::check::CheckOptions options;
    options.config_path    = (folder / "flowell.toml").string();
    options.library_folder = (folder / "lib").string();
    options.run_folder     = (folder / "run").string();
    std::string message = error_of([&] { flowell::check::leakage_check(options, buffer); });
    EXPECT_TRUE(contains(message, rbb_corner + "/sky130_fd_sc_hd_flowell__" + rbb_corner + ".lib")) << message;
    EXPECT_FALSE(fs::exists(options.run_folder));
}

TEST(CheckLeakageCheck, LibraryWithoutAStateThrowsBeforeAnyRun)
{
    flowell::test::ScratchFolder scratch;
    const fs::path&              folder = scratch.path();
    flowell::write_file_atomic(folder / "flowell.toml", one_corner_config());
    fs::path library = folder / "lib" / rbb_corner / ("sky130_fd_sc_hd_flowell__" + rbb_corner + ".lib");
    flowell::write_file_atomic(library, flowell::read_file(cases + "leakage_missing_state.lib"));

    flowell::check::CheckOptions options;
    options.config_path    = (folder / "flowell.toml").string();
    options.library_folder = (folder / "lib").string();
    options.run_folder     = (folder / "run").string();
    std::string message = error_of([&] { flowell::check::leakage_check(options, buffer); });
    EXPECT_TRUE(contains(message, library.string())) << message;
    EXPECT_TRUE(contains(message, "no leakage_power when \"A\"")) << message;
    EXPECT_FALSE(fs::exists(options.run_folder));
}

// ----------------------------------------------------------------------------
// Conditions the library states
// ----------------------------------------------------------------------------

namespace {

flowell::liberty::Group stated(const std::string& supplies, const std::string& conditions)
{
    return flowell::liberty::parse("library (\"demo\") {\n" + supplies + conditions + "}\n", "stated.lib");
}

const std::string biased_supplies = "voltage_map (\"VPWR\", 1.8);\nvoltage_map (\"KAPWR\", 1.8);\n"
                                    "voltage_map (\"VGND\", 0);\nvoltage_map (\"VPB\", 2.1);\n"
                                    "voltage_map (\"VNB\", -0.3);\nvoltage_map (\"VDD\", 1.8);\n";
const std::string hot_conditions  = "operating_conditions (\"x\") {\n temperature : 125;\n}\n";

flowell::Corner configured()
{
    flowell::Config config = flowell::read_config("config/flowell.toml");
    return config.corners.front();
}

}  // namespace

TEST(CheckLeakageCorner, TemperatureAndBiasComeFromTheLibrary)
{
    flowell::Corner corner = flowell::check::library_corner(stated(biased_supplies, hot_conditions), configured());
    EXPECT_EQ(corner.name, configured().name);
    EXPECT_DOUBLE_EQ(corner.temperature, 125);
    EXPECT_DOUBLE_EQ(corner.vpwr, 1.8);
    EXPECT_NEAR(corner.vrbb, 0.3, 1e-12);
}

TEST(CheckLeakageCorner, BiasNotOfTheProjectsFormThrows)
{
    std::string supplies = biased_supplies;
    supplies.replace(supplies.find("-0.3"), 4, "0.3");
    std::string message =
        error_of([&] { flowell::check::library_corner(stated(supplies, hot_conditions), configured()); });
    EXPECT_TRUE(contains(message, "VNB = -Vrbb")) << message;
}

TEST(CheckLeakageCorner, MissingSupplyThrows)
{
    std::string supplies = biased_supplies;
    supplies.erase(supplies.find("voltage_map (\"KAPWR\""), std::string("voltage_map (\"KAPWR\", 1.8);\n").size());
    std::string message =
        error_of([&] { flowell::check::library_corner(stated(supplies, hot_conditions), configured()); });
    EXPECT_TRUE(contains(message, "no voltage_map of KAPWR")) << message;
}

TEST(CheckLeakageCorner, GarbledSupplyThrows)
{
    std::string supplies = biased_supplies;
    supplies.replace(supplies.find("2.1"), 3, "2.1V");
    std::string message =
        error_of([&] { flowell::check::library_corner(stated(supplies, hot_conditions), configured()); });
    EXPECT_TRUE(contains(message, "voltage_map VPB '2.1V' is not a number")) << message;
}

TEST(CheckLeakageCorner, MissingConditionsThrow)
{
    std::string message = error_of([&] { flowell::check::library_corner(stated(biased_supplies, ""), configured()); });
    EXPECT_TRUE(contains(message, "exactly one operating_conditions")) << message;
}
