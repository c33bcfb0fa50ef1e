// ----------------------------------------------------------------------------
// test_check_range.cpp    Device terminal voltages against the model range
// ----------------------------------------------------------------------------
#include <gtest/gtest.h>

#include <cmath>
#include <functional>
#include <limits>
#include <map>
#include <sstream>
#include <string>
#include <vector>

#include "check/leakage.hpp"
#include "check/range.hpp"
#include "common/error.hpp"
#include "common/files.hpp"
#include "common/text.hpp"
#include "config/config.hpp"
#include "flow/plan.hpp"
#include "liberty/kit.hpp"
#include "check_text.hpp"
#include "one_corner_config.hpp"
#include "scratch.hpp"
#include "spice/records.hpp"

using flowell::DeviceRange;
using flowell::Error;
using flowell::test::contains;
using flowell::test::error_of;
using flowell::check::Device;
using flowell::check::DeviceBias;
using flowell::check::RangeReport;
using flowell::check::RangeRow;
using flowell::check::StateNodes;
using flowell::check::Terminals;
using flowell::check::device_bias;
using flowell::check::judge_range;

namespace {

// ----------------------------------------------------------------------------
// One device between four nodes
// ----------------------------------------------------------------------------

const std::vector<DeviceRange> ranges = {{"nfet", -1.95, 0.3, 1.95, 1.95, 0}, {"pfet", -0.1, 1.95, 1.95, 1.95, 0}};

Device transistor(const std::string& name, bool pfet, const std::string& prefix = "")
{
    Device device;
    device.name   = name;
    device.drain  = prefix + "d";
    device.gate   = prefix + "g";
    device.source = prefix + "s";
    device.bulk   = prefix + "b";
    device.model  = pfet ? "pfet" : "nfet";
    device.pfet   = pfet;
    return device;
}

StateNodes state(const std::string& when, double drain, double gate, double source, double bulk,
                 const std::string& prefix = "")
{
    return {when, {{prefix + "d", drain}, {prefix + "g", gate}, {prefix + "s", source}, {prefix + "b", bulk}}};
}

RangeReport judge(const Device& device, const std::vector<StateNodes>& states)
{
    return judge_range({device}, ranges, "tt_027C_1v80", states);
}

const RangeRow& extreme(const RangeReport& report, const std::string& quantity)
{
    for (const auto& row : report.extremes)
        if (row.quantity == quantity)
            return row;
    throw Error("no extreme " + quantity);
}

}  // namespace

// ----------------------------------------------------------------------------
// Source terminal
// ----------------------------------------------------------------------------

TEST(RangeBias, NfetSourceIsTheLowerTerminalInEitherOrder)
{
    DeviceBias as_drawn = device_bias(false, Terminals{1.6, 0.0, 0.2, -0.35});
    EXPECT_NEAR(as_drawn.vbs, -0.55, 1e-12);
    EXPECT_NEAR(as_drawn.vds, 1.4, 1e-12);
    EXPECT_NEAR(as_drawn.vgs, -0.2, 1e-12);

    DeviceBias swapped = device_bias(false, Terminals{0.2, 0.0, 1.6, -0.35});
    EXPECT_NEAR(swapped.vbs, -0.55, 1e-12);
    EXPECT_NEAR(swapped.vds, 1.4, 1e-12);
    EXPECT_NEAR(swapped.vgs, -0.2, 1e-12);
}

TEST(RangeBias, PfetSourceIsTheHigherTerminalInEitherOrder)
{
    DeviceBias as_drawn = device_bias(true, Terminals{0.29, 1.8, 1.8, 2.15});
    EXPECT_NEAR(as_drawn.vbs, 0.35, 1e-12);
    EXPECT_NEAR(as_drawn.vds, -1.51, 1e-12);
    EXPECT_NEAR(as_drawn.vgs, 0.0, 1e-12);

    DeviceBias swapped = device_bias(true, Terminals{1.8, 1.8, 0.29, 2.15});
    EXPECT_NEAR(swapped.vbs, 0.35, 1e-12);
    EXPECT_NEAR(swapped.vds, -1.51, 1e-12);
}

TEST(RangeBias, PfetOnAnInnerNodeTakesItAsSource)
{
    // lpflow_isobufsrc_2's X2 with X low and its stack node at 0.29 V, 0.6 V of bias
    DeviceBias bias = device_bias(true, Terminals{0.0, 0.0, 0.29, 2.4});
    EXPECT_NEAR(bias.vbs, 2.11, 1e-12);
}

// ----------------------------------------------------------------------------
// Limits
// ----------------------------------------------------------------------------

TEST(RangeLimits, NfetVbsAtTheLeastLimitPasses)
{
    // -0.35 - 1.6 is not exactly -1.95 in binary
    auto report = judge(transistor("X5", false), {state("s", 1.8, 1.8, 1.6, -0.35)});
    EXPECT_TRUE(report.pass());
    EXPECT_NEAR(extreme(report, "VBS least").value, -1.95, 1e-12);
}

TEST(RangeLimits, NfetVbsJustPastTheLeastLimitFails)
{
    auto report = judge(transistor("X5", false), {state("!D&SLEEP_B&!Q", 1.8, 1.8, 1.601, -0.35)});
    EXPECT_FALSE(report.pass());
    ASSERT_EQ(report.misses.size(), 1u);
    EXPECT_EQ(report.misses[0].quantity, "VBS least");
    EXPECT_EQ(report.misses[0].device, "X5");
    EXPECT_EQ(report.misses[0].state, "!D&SLEEP_B&!Q");
    EXPECT_NEAR(report.misses[0].value, -1.951, 1e-12);
    EXPECT_DOUBLE_EQ(report.misses[0].limit, -1.95);
    EXPECT_FALSE(extreme(report, "VBS least").pass);
}

TEST(RangeLimits, NfetVbsJustPastTheGreatestLimitFails)
{
    EXPECT_TRUE(judge(transistor("X0", false), {state("s", 1.0, 0.0, 0.0, 0.3)}).pass());
    auto report = judge(transistor("X0", false), {state("s", 1.0, 0.0, 0.0, 0.301)});
    ASSERT_EQ(report.misses.size(), 1u);
    EXPECT_EQ(report.misses[0].quantity, "VBS greatest");
}

TEST(RangeLimits, PfetVbsJustPastTheGreatestLimitFails)
{
    // lpflow_isobufsrc_2's X2 at 27 C with 0.6 V of bias
    EXPECT_TRUE(judge(transistor("X2", true), {state("s", 0.0, 0.0, 0.45, 2.4)}).pass());
    auto report = judge(transistor("X2", true), {state("A&SLEEP", 0.0, 0.0, 0.448, 2.4)});
    ASSERT_EQ(report.misses.size(), 1u);
    EXPECT_EQ(report.misses[0].quantity, "VBS greatest");
    EXPECT_NEAR(report.misses[0].value, 1.952, 1e-12);
}

TEST(RangeLimits, PfetVbsJustPastTheLeastLimitFails)
{
    EXPECT_TRUE(judge(transistor("X1", true), {state("s", 0.0, 0.0, 1.8, 1.7)}).pass());
    auto report = judge(transistor("X1", true), {state("s", 0.0, 0.0, 1.8, 1.699)});
    ASSERT_EQ(report.misses.size(), 1u);
    EXPECT_EQ(report.misses[0].quantity, "VBS least");
}

TEST(RangeLimits, VdsJustPastItsLimitFailsInEitherSense)
{
    EXPECT_TRUE(judge(transistor("X4", true), {state("s", 0.0, 0.0, 1.95, 1.95)}).pass());
    auto pfet = judge(transistor("X4", true), {state("A&SLEEP", 0.0, 1.0, 1.951, 1.951)});
    ASSERT_EQ(pfet.misses.size(), 1u);
    EXPECT_EQ(pfet.misses[0].quantity, "VDS");
    EXPECT_NEAR(pfet.misses[0].value, 1.951, 1e-12);

    auto nfet = judge(transistor("X0", false), {state("s", 1.951, 0.0, 0.0, 0.0)});
    ASSERT_EQ(nfet.misses.size(), 1u);
    EXPECT_EQ(nfet.misses[0].quantity, "VDS");
}

TEST(RangeLimits, VgsJustPastItsLimitFailsInEitherSense)
{
    EXPECT_TRUE(judge(transistor("X0", false), {state("s", 0.0, 1.95, 0.0, 0.0)}).pass());
    auto above = judge(transistor("X0", false), {state("s", 0.0, 1.951, 0.0, 0.0)});
    ASSERT_EQ(above.misses.size(), 1u);
    EXPECT_EQ(above.misses[0].quantity, "VGS");

    // gate below the source, as on a pass device whose source sits high
    auto below = judge(transistor("X5", false), {state("s", 1.951, 0.0, 1.951, 1.0)});
    ASSERT_EQ(below.misses.size(), 1u);
    EXPECT_EQ(below.misses[0].quantity, "VGS");
    EXPECT_NEAR(below.misses[0].value, 1.951, 1e-12);
}

// ----------------------------------------------------------------------------
// Extremes
// ----------------------------------------------------------------------------

TEST(RangeExtremes, LeastAndGreatestVbsInBothOrdersOfStates)
{
    StateNodes low  = state("low", 1.8, 1.8, 1.5, -0.35);
    StateNodes high = state("high", 1.8, 1.8, 0.0, -0.35);
    for (const auto& states : {std::vector<StateNodes>{low, high}, std::vector<StateNodes>{high, low}}) {
        auto report = judge(transistor("X5", false), states);
        EXPECT_NEAR(extreme(report, "VBS least").value, -1.85, 1e-12);
        EXPECT_EQ(extreme(report, "VBS least").state, "low");
        EXPECT_NEAR(extreme(report, "VBS greatest").value, -0.35, 1e-12);
        EXPECT_EQ(extreme(report, "VBS greatest").state, "high");
        EXPECT_NEAR(extreme(report, "VDS").value, 1.8, 1e-12);
        EXPECT_EQ(extreme(report, "VDS").state, "high");
        EXPECT_NEAR(extreme(report, "VGS").value, 1.8, 1e-12);
        EXPECT_EQ(extreme(report, "VGS").state, "high");
    }
}

TEST(RangeExtremes, WorstDeviceInBothOrdersOfDevices)
{
    Device first  = transistor("X1", true, "a_");
    Device second = transistor("X2", true, "b_");
    StateNodes nodes = state("s", 0.0, 0.0, 0.4, 2.15, "a_");
    for (const auto& [node, volts] : state("s", 0.0, 0.0, 0.3, 2.15, "b_").volts)
        nodes.volts[node] = volts;
    for (const auto& devices : {std::vector<Device>{first, second}, std::vector<Device>{second, first}}) {
        auto report = judge_range(devices, ranges, "c", {nodes});
        EXPECT_EQ(extreme(report, "VBS greatest").device, "X2");
        EXPECT_NEAR(extreme(report, "VBS greatest").value, 1.85, 1e-12);
        EXPECT_EQ(extreme(report, "VBS least").device, "X1");
        EXPECT_NEAR(extreme(report, "VBS least").value, 1.75, 1e-12);
    }
}

TEST(RangeExtremes, EachModelHasItsOwnExtremesInNetlistOrder)
{
    Device nfet = transistor("X0", false, "n_");
    Device pfet = transistor("X1", true, "p_");
    StateNodes nodes = state("s", 1.8, 0.0, 0.0, -0.35, "n_");
    for (const auto& [node, volts] : state("s", 0.0, 0.0, 1.8, 2.15, "p_").volts)
        nodes.volts[node] = volts;
    auto report = judge_range({pfet, nfet}, ranges, "c", {nodes});
    ASSERT_EQ(report.extremes.size(), 8u);
    EXPECT_EQ(report.extremes[0].model, "pfet");
    EXPECT_EQ(report.extremes[4].model, "nfet");
    EXPECT_NEAR(report.extremes[4].value, -0.35, 1e-12);
    EXPECT_TRUE(report.pass());
}

// ----------------------------------------------------------------------------
// Inputs that can't be judged
// ----------------------------------------------------------------------------

TEST(RangeInputs, MissingNodeVoltageFails)
{
    StateNodes nodes = state("A&SLEEP", 0.0, 0.0, 0.3, 2.15);
    nodes.volts.erase("s");
    EXPECT_TRUE(contains(error_of([&] { judge(transistor("X2", true), {nodes}); }),
                         "state A&SLEEP gives no voltage of node s of device X2"));
}

TEST(RangeInputs, VoltageThatIsNotANumberFails)
{
    StateNodes nodes = state("A&SLEEP", 0.0, std::numeric_limits<double>::quiet_NaN(), 0.3, 2.15);
    EXPECT_TRUE(contains(error_of([&] { judge(transistor("X2", true), {nodes}); }), "not a number"));
}

TEST(RangeInputs, ModelWithoutARangeFails)
{
    Device device = transistor("X9", false);
    device.model  = "sky130_fd_pr__nfet_g5v0d10v5";
    EXPECT_TRUE(contains(error_of([&] { judge(device, {state("s", 0, 0, 0, 0)}); }),
                         "device X9 is a sky130_fd_pr__nfet_g5v0d10v5, which has no device_range"));
}

TEST(RangeInputs, NoStateFails)
{
    EXPECT_TRUE(contains(error_of([&] { judge(transistor("X0", false), {}); }), "no device or no state"));
}

TEST(RangeInputs, RecordWithoutANodeFails)
{
    flowell::spice::Record record;
    record.block  = "tt_027C_1v80";
    record.id     = "state1";
    record.status = "ok";
    record.values = {{"node_a", 1.8}, {"node_a_27_297#", 0.29}};
    auto nodes = flowell::check::state_nodes(record, "A&SLEEP", {"A", "a_27_297#"});
    EXPECT_DOUBLE_EQ(nodes.volts.at("a_27_297#"), 0.29);
    EXPECT_TRUE(contains(error_of([&] { flowell::check::state_nodes(record, "A&SLEEP", {"A", "X"}); }), "node_x"));
}

// ----------------------------------------------------------------------------
// Settled states
// ----------------------------------------------------------------------------

namespace {

// A held latch state with Q high at the run's end, settled, every node given
flowell::spice::Record held_state()
{
    flowell::spice::Record record;
    record.block  = "tt_125C_1v80_rbb0v35";
    record.id     = "state4";
    record.status = "ok";
    record.values = {{"v_vpwr", 1.8},     {"i_vpwr", -1.0e-12}, {"v_kapwr", 1.8},  {"i_kapwr", 0.0},
                     {"v_vgnd", 0.0},     {"i_vgnd", 3.0e-12},  {"v_vpb", 2.15},   {"i_vpb", -2.0e-12},
                     {"v_vnb", -0.35},    {"i_vnb", 0.0},       {"v_out", 1.8},    {"settle_pct", 0.5},
                     {"held_pct", 10.0},  {"nodes", 2.0},       {"moved_a_476_47#", 2.0e-6},
                     {"moved_q", 1.0e-7}, {"set_d", 1.8},       {"in_d", 1.8},     {"set_sleep_b", 0.0},
                     {"in_sleep_b", 0.0}, {"determined", 0.0},  {"node_q", 1.8},   {"node_a_476_47#", 0.0}};
    return record;
}

const std::vector<std::string> held_nodes = {"Q", "a_476_47#"};

}  // namespace

TEST(RangeSettled, HeldStateGivesItsNodes)
{
    auto nodes = flowell::check::settled_state(held_state(), "D&!SLEEP_B&Q", true, 1.8, held_nodes);
    EXPECT_EQ(nodes.when, "D&!SLEEP_B&Q");
    EXPECT_DOUBLE_EQ(nodes.volts.at("Q"), 1.8);
    EXPECT_DOUBLE_EQ(nodes.volts.at("a_476_47#"), 0.0);
}

TEST(RangeSettled, NodeMovingJustPastOneMillivoltFails)
{
    auto record = held_state();
    record.values["moved_a_476_47#"] = 1.0e-3;
    EXPECT_NO_THROW(flowell::check::settled_state(record, "s", true, 1.8, held_nodes));
    record.values["moved_a_476_47#"] = 1.001e-3;
    EXPECT_TRUE(contains(error_of([&] { flowell::check::settled_state(record, "s", true, 1.8, held_nodes); }),
                         "node a_476_47# moved by 0.001001 V"));
}

TEST(RangeSettled, OutputAwayFromItsLevelFails)
{
    // the characteriser's own test of the record: Q held within 10% of the swing
    EXPECT_THROW(flowell::check::settled_state(held_state(), "s", false, 1.8, held_nodes), Error);
}

TEST(RangeSettled, MissingNodeFails)
{
    EXPECT_TRUE(contains(error_of([&] {
        flowell::check::settled_state(held_state(), "s", true, 1.8, {"Q", "a_476_47#", "a_381_47#"});
    }), "node_a_381_47#"));
}

TEST(RangeReportPrint, MissPrintsItsRowAndFails)
{
    auto report = judge(transistor("X5", false), {state("!D&SLEEP_B&!Q", 1.8, 1.8, 1.601, -0.35)});
    std::ostringstream out;
    EXPECT_FALSE(flowell::check::print_range("cell", report, out));
    EXPECT_TRUE(contains(out.str(), "range outside cell tt_027C_1v80 nfet VBS least: -1.951 V (X5, !D&SLEEP_B&!Q) "
                                    "limit -1.950 V MISS\n"));
    EXPECT_TRUE(contains(out.str(), "range cell: 1 devices and states outside the range, FAIL\n"));
}

TEST(RangeReportPrint, ReportInsideTheRangePasses)
{
    auto report = judge(transistor("X5", false), {state("s", 1.8, 1.8, 1.6, -0.35)});
    std::ostringstream out;
    EXPECT_TRUE(flowell::check::print_range("cell", report, out));
    EXPECT_TRUE(contains(out.str(), "range worst cell tt_027C_1v80 nfet VBS least: -1.950 V (X5, s) limit -1.950 V pass\n"));
    EXPECT_TRUE(contains(out.str(), "range cell: 0 devices and states outside the range, PASS\n"));
}

TEST(RangeReportPrint, EmptyReportFails)
{
    std::ostringstream out;
    EXPECT_FALSE(flowell::check::print_range("cell", RangeReport{}, out));
    EXPECT_TRUE(contains(out.str(), "FAIL"));
}

// ----------------------------------------------------------------------------
// The leakage decks print every node
// ----------------------------------------------------------------------------

TEST(RangeNodes, LeakageSessionsEchoEveryNodeOfTheCell)
{
    flowell::test::ScratchFolder scratch;
    const std::string            latch = "sky130_fd_sc_hd__lpflow_inputisolatch_1";
    std::string path = (scratch.path() / "flowell.toml").string();
    flowell::write_file_atomic(path, flowell::test::one_corner_config(latch, "tt_027C_1v80", "27", "0.0"));
    flowell::Config             config  = flowell::read_config(path);
    flowell::liberty::KitHeader kit     = flowell::liberty::KitHeader::read(config.kit_header);
    flowell::flow::CellContext  context = flowell::flow::make_context(config, kit, latch, "decks");

    auto fields = flowell::flow::node_fields(context, "[end_index]");
    EXPECT_TRUE(contains(fields.at("node_lines"), "= v(xdut.a_476_47#)[end_index]"));
    EXPECT_TRUE(contains(fields.at("node_lines"), "= v(vpb)[end_index]"));
    for (const auto& node : context.ports)
        EXPECT_TRUE(contains(fields.at("node_values"), " node_" + flowell::to_lower(node) + "=$&")) << node;
    for (const auto& node : context.inner_nodes)
        EXPECT_TRUE(contains(fields.at("node_values"), " node_" + flowell::to_lower(node) + "=$&")) << node;

    auto plan = flowell::flow::leakage_session(context);
    EXPECT_EQ(plan.fields.at("node_values"), fields.at("node_values"));
}

// ----------------------------------------------------------------------------
// Through ngspice, at the upper setting of 0.6 V that the range excludes
// ----------------------------------------------------------------------------

namespace {

// One corner of 0.6 V of reverse bias at 125 C, with the device ranges of
// config/flowell.toml
RangeReport range_at_0v60(const std::string& cell, const flowell::test::ScratchFolder& scratch)
{
    std::string project = flowell::read_file("config/flowell.toml");
    size_t      ranges  = project.find("\n[[device_range]]");
    if (ranges == std::string::npos)
        throw Error("config/flowell.toml gives no device_range");

    flowell::check::CheckOptions options;
    options.config_path = (scratch.path() / "flowell.toml").string();
    options.run_folder  = (scratch.path() / "run").string();
    flowell::write_file_atomic(options.config_path,
                               flowell::test::one_corner_config(cell, "tt_125C_1v80_rbb0v60", "125", "0.6")
                                   + project.substr(ranges));
    return flowell::check::range_check(options, cell);
}

const RangeRow* miss_of(const RangeReport& report, const std::string& device, const std::string& quantity,
                        const std::string& when)
{
    for (const auto& row : report.misses)
        if (row.device == device && row.quantity == quantity && row.state == when)
            return &row;
    return nullptr;
}

}  // namespace

TEST(RangeNgspice, LatchPassDeviceLeavesTheRangeAt0v60And125C)
{
    flowell::test::ScratchFolder scratch;
    RangeReport report = range_at_0v60("sky130_fd_sc_hd__lpflow_inputisolatch_1", scratch);
    EXPECT_FALSE(report.pass());

    // X5 from a_381_47#, about a threshold below VPWR, to the storage node at VPWR
    const RangeRow* miss = miss_of(report, "X5", "VBS least", "!D&SLEEP_B&!Q");
    ASSERT_NE(miss, nullptr);
    EXPECT_EQ(miss->model, "sky130_fd_pr__special_nfet_01v8");
    EXPECT_NEAR(miss->value, -2.19, 0.02);
    EXPECT_DOUBLE_EQ(miss->limit, -1.95);
}

TEST(RangeNgspice, IsolationStackPfetLeavesTheRangeAt0v60And125C)
{
    flowell::test::ScratchFolder scratch;
    RangeReport report = range_at_0v60("sky130_fd_sc_hd__lpflow_isobufsrc_2", scratch);
    EXPECT_FALSE(report.pass());

    // X2 with its source on the stack node a_27_297# and X low
    const RangeRow* miss = miss_of(report, "X2", "VBS greatest", "A&SLEEP");
    ASSERT_NE(miss, nullptr);
    EXPECT_EQ(miss->model, "sky130_fd_pr__pfet_01v8_hvt");
    EXPECT_NEAR(miss->value, 2.11, 0.02);
}
