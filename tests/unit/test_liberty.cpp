// ----------------------------------------------------------------------------
// test_liberty.cpp    Liberty reader, kit header, writer and merge
// ----------------------------------------------------------------------------
#include <gtest/gtest.h>

#include <filesystem>
#include <map>
#include <memory>
#include <string>
#include <vector>

#include <unistd.h>

#include "common/error.hpp"
#include "common/files.hpp"
#include "common/text.hpp"
#include "config/config.hpp"
#include "liberty/kit.hpp"
#include "liberty/merge.hpp"
#include "liberty/parser.hpp"
#include "liberty/writer.hpp"

using flowell::Corner;
using flowell::liberty::Attribute;
using flowell::liberty::CellData;
using flowell::liberty::Group;
using flowell::liberty::KitHeader;
using flowell::liberty::PinData;
using flowell::liberty::TimingData;

namespace {

const char* const inverter = "sky130_fd_sc_hd__lpflow_clkinvkapwr_4";
const char* const buffer   = "sky130_fd_sc_hd__lpflow_clkbufkapwr_1";

const std::vector<double> kit_slews = {0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5};
const std::vector<double> kit_loads = {0.0005, 0.00170445, 0.00581031, 0.0198068, 0.0675194, 0.230167, 0.784617};

// ----------------------------------------------------------------------------
// Liberty texts
// ----------------------------------------------------------------------------

const char* const small_library = R"lib(/* header of a small library */
library ("demo") {
    delay_model : "table_lookup";
    revision : 1.0;
    default_wire_load_mode : top;
    capacitive_load_unit(1.0, "pf");
    // a line comment
    technology("cmos");
    cell ("sky130_fd_sc_hd__lpflow_clkinvkapwr_4") {
        area : 8.7584;
        pin ("Y") {
            function : "(!A)";
            timing () {
                index_1("0.01, \
                    0.02");
                values("0.1, 0.2", \
                    "0.3, 0.4");
                related_pin : "A";
            }
        }
    }
}
)lib";

std::string parse_error(const std::string& text, const std::string& file = "cases.lib")
{
    try {
        flowell::liberty::parse(text, file);
    } catch (const flowell::Error& error) {
        return error.what();
    }
    return "no error";
}

void expect_same(const Group& a, const Group& b)
{
    EXPECT_EQ(a.type, b.type);
    ASSERT_EQ(a.args.size(), b.args.size()) << a.type;
    for (size_t i = 0; i < a.args.size(); ++i) {
        EXPECT_EQ(a.args[i].text, b.args[i].text);
        EXPECT_EQ(a.args[i].quoted, b.args[i].quoted);
    }
    ASSERT_EQ(a.attributes.size(), b.attributes.size()) << a.type;
    for (size_t i = 0; i < a.attributes.size(); ++i) {
        const Attribute& x = a.attributes[i];
        const Attribute& y = b.attributes[i];
        EXPECT_EQ(x.name, y.name);
        EXPECT_EQ(x.complex, y.complex) << x.name;
        ASSERT_EQ(x.values.size(), y.values.size()) << x.name;
        for (size_t j = 0; j < x.values.size(); ++j) {
            EXPECT_EQ(flowell::trim(x.values[j].text), flowell::trim(y.values[j].text)) << x.name;
            EXPECT_EQ(x.values[j].quoted, y.values[j].quoted) << x.name;
        }
    }
    ASSERT_EQ(a.groups.size(), b.groups.size()) << a.type;
    for (size_t i = 0; i < a.groups.size(); ++i)
        expect_same(a.groups[i], b.groups[i]);
}

// ----------------------------------------------------------------------------
// Kit and characterised data
// ----------------------------------------------------------------------------

const KitHeader& kit()
{
    static const KitHeader header = KitHeader::read(flowell::expand_environment(
        "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"));
    return header;
}

Corner biased_corner()
{
    Corner corner;
    corner.name        = "tt_027C_1v80_rbb0v30";
    corner.process     = "tt";
    corner.temperature = 27;
    corner.vpwr        = 1.8;
    corner.vrbb        = 0.3;
    return corner;
}

flowell::fit::Table table(double base)
{
    flowell::fit::Table result;
    result.index_1 = {0.01, 1.5};
    result.index_2 = {0.0005, 0.784617};
    result.values.resize(2, 2);
    result.values << base, base + 0.123456789, base + 0.5, base + 1.0;
    return result;
}

// One vector a point of table(), its current falling on a falling output
std::vector<flowell::liberty::CurrentVectorData> vectors(double sign)
{
    std::vector<flowell::liberty::CurrentVectorData> list;
    for (double slew : {0.01, 1.5})
        for (double load : {0.0005, 0.784617}) {
            flowell::liberty::CurrentVectorData vector;
            vector.slew           = slew;
            vector.load           = load;
            vector.reference_time = 0.5 * slew / 0.6 + 0.0012345678;
            vector.times          = {0.0123456789, 0.02, 0.05 + slew};
            vector.currents       = {sign * 0.1, sign * 0.4, sign * 0.0123456789};
            list.push_back(vector);
        }
    return list;
}

flowell::liberty::ReceiverTable receiver(double base)
{
    return {{0.01, 0.5, 1.5}, {base, base + 0.0001, base + 0.0002345678}};
}

CellData characterised(const char* name, const std::string& output, const std::string& sense)
{
    CellData data;
    data.interface = &kit().cell(name);
    data.max_slew  = 1.5;

    PinData input;
    input.name             = "A";
    input.rise_capacitance = 0.0109241234;
    input.fall_capacitance = 0.0095761234;
    input.receiver_capacitance1_rise = receiver(0.001);
    input.receiver_capacitance1_fall = receiver(0.002);
    input.receiver_capacitance2_rise = receiver(0.003);
    input.receiver_capacitance2_fall = receiver(0.004);
    data.pins.push_back(input);

    PinData out;
    out.name = output;
    TimingData timing;
    timing.related_pin     = "A";
    timing.timing_sense    = sense;
    timing.cell_rise       = table(0.02);
    timing.cell_fall       = table(0.03);
    timing.rise_transition = table(0.04);
    timing.fall_transition = table(0.05);
    timing.rise_power      = table(0.006);
    timing.fall_power      = table(-0.007);
    timing.output_current_rise = vectors(1.0);
    timing.output_current_fall = vectors(-1.0);
    out.timings.push_back(timing);
    data.pins.push_back(out);

    data.leakage = {{"A", 0.00634181234}, {"!A", 0.0018947}};
    return data;
}

Group inverter_library(const Corner& corner)
{
    return flowell::liberty::library_group(kit(), corner, "sky130_fd_sc_hd_flowell__" + corner.name,
                                           {characterised(inverter, "Y", "negative_unate")},
                                           "Generated at " + corner.name + "; do not edit.");
}

Group buffer_library(const Corner& corner)
{
    return flowell::liberty::library_group(kit(), corner, "sky130_fd_sc_hd_flowell__" + corner.name,
                                           {characterised(buffer, "X", "positive_unate")},
                                           "Generated at " + corner.name + "; do not edit.");
}

double number(const std::string& text)
{
    auto value = flowell::parse_number(text);
    if (!value)
        throw flowell::Error("not a number: " + text);
    return *value;
}

// files of one test in the temporary folder, removed when the test ends
class TemporaryFolder {
public:
    TemporaryFolder()
        : path_(std::filesystem::temp_directory_path()
                / ("flowell_test_liberty_" + std::to_string(::getpid())
                   + "_" + ::testing::UnitTest::GetInstance()->current_test_info()->name()))
    {
        std::filesystem::create_directories(path_);
    }
    ~TemporaryFolder() { std::filesystem::remove_all(path_); }

    std::string write(const std::string& name, const Group& library) const
    {
        std::string path = (path_ / name).string();
        flowell::write_file_atomic(path, flowell::liberty::write(library));
        return path;
    }

private:
    std::filesystem::path path_;
};

}  // namespace

// ----------------------------------------------------------------------------
// Reader
// ----------------------------------------------------------------------------

TEST(Liberty, GroupsAndAttributes)
{
    Group library = flowell::liberty::parse(small_library, "small.lib");
    EXPECT_EQ(library.type, "library");
    EXPECT_EQ(library.name(), "demo");
    EXPECT_TRUE(library.args.at(0).quoted);
    EXPECT_EQ(library.line, 2);

    const Attribute& model = library.attribute("delay_model");
    EXPECT_EQ(model.text(), "table_lookup");
    EXPECT_TRUE(model.values[0].quoted);
    EXPECT_FALSE(model.complex);
    EXPECT_EQ(model.line, 3);

    const Attribute& revision = library.attribute("revision");
    EXPECT_EQ(revision.text(), "1.0");
    EXPECT_FALSE(revision.values[0].quoted);
    EXPECT_EQ(library.attribute("default_wire_load_mode").text(), "top");

    const Attribute& load = library.attribute("capacitive_load_unit");
    EXPECT_TRUE(load.complex);
    ASSERT_EQ(load.values.size(), 2u);
    EXPECT_EQ(load.values[0].text, "1.0");
    EXPECT_FALSE(load.values[0].quoted);
    EXPECT_EQ(load.values[1].text, "pf");
    EXPECT_TRUE(load.values[1].quoted);

    EXPECT_EQ(library.attribute("technology").line, 8);
    EXPECT_EQ(library.attributes.size(), 5u);
}

TEST(Liberty, NestedGroupsAndContinuations)
{
    Group library = flowell::liberty::parse(small_library, "small.lib");
    ASSERT_EQ(library.groups.size(), 1u);
    const Group& cell = library.groups[0];
    EXPECT_EQ(cell.type, "cell");
    EXPECT_EQ(cell.name(), inverter);
    EXPECT_EQ(cell.line, 9);
    EXPECT_EQ(cell.attribute("area").text(), "8.7584");

    const Group& pin = cell.group("pin", "Y");
    EXPECT_EQ(pin.attribute("function").text(), "(!A)");
    ASSERT_EQ(pin.groups_of("timing").size(), 1u);
    const Group& timing = *pin.groups_of("timing")[0];
    EXPECT_TRUE(timing.args.empty());
    EXPECT_EQ(timing.name(), "");

    auto index = flowell::liberty::parse_list(timing.attribute("index_1").text(), "small.lib");
    EXPECT_EQ(index, (std::vector<double>{0.01, 0.02}));

    const Attribute& values = timing.attribute("values");
    ASSERT_EQ(values.values.size(), 2u);
    EXPECT_EQ(values.values[0].text, "0.1, 0.2");
    EXPECT_EQ(values.values[1].text, "0.3, 0.4");
    EXPECT_EQ(values.line, 16);
    EXPECT_EQ(timing.attribute("related_pin").line, 18);
}

TEST(Liberty, BareWordsOnOneLineJoin)
{
    Group library = flowell::liberty::parse("library (demo) {\n    function : A B;\n    mode : top\n}\n", "words.lib");
    EXPECT_EQ(library.name(), "demo");
    EXPECT_FALSE(library.args[0].quoted);
    EXPECT_EQ(library.attribute("function").text(), "A B");
    EXPECT_EQ(library.attribute("mode").text(), "top");
}

TEST(Liberty, MissingAttributeNamesItsGroup)
{
    Group library = flowell::liberty::parse(small_library, "small.lib");
    try {
        library.groups[0].attribute("cell_footprint");
        FAIL() << "no error";
    } catch (const flowell::Error& error) {
        std::string message = error.what();
        EXPECT_NE(message.find("line 9"), std::string::npos) << message;
        EXPECT_NE(message.find("cell_footprint"), std::string::npos) << message;
    }
}

TEST(Liberty, UnclosedGroupFails)
{
    std::string message = parse_error("library (demo) {\n    cell (a) {\n        area : 1;\n    }\n");
    EXPECT_NE(message.find("cases.lib:5:"), std::string::npos) << message;
    EXPECT_NE(message.find("not closed"), std::string::npos) << message;
}

TEST(Liberty, UnterminatedStringFails)
{
    std::string message = parse_error("library (demo) {\n    comment : \"open;\n    area : 1;\n}\n");
    EXPECT_NE(message.find("cases.lib:2:"), std::string::npos) << message;
    EXPECT_NE(message.find("unterminated string"), std::string::npos) << message;
}

TEST(Liberty, MissingValueFails)
{
    std::string message = parse_error("library (demo) {\n    revision : 1.0;\n    area : ;\n}\n");
    EXPECT_NE(message.find("cases.lib:3:"), std::string::npos) << message;
    EXPECT_NE(message.find("area"), std::string::npos) << message;
}

TEST(Liberty, MissingColonFails)
{
    std::string message = parse_error("library (demo) {\n    area 1;\n}\n");
    EXPECT_NE(message.find("cases.lib:2:"), std::string::npos) << message;
}

TEST(Liberty, UnterminatedCommentFails)
{
    std::string message = parse_error("library (demo) {\n    /* open\n    area : 1;\n}\n");
    EXPECT_NE(message.find("cases.lib:2:"), std::string::npos) << message;
    EXPECT_NE(message.find("comment"), std::string::npos) << message;
}

TEST(Liberty, TextAfterTheLibraryFails)
{
    std::string message = parse_error("library (demo) {\n}\nlibrary (again) {\n}\n");
    EXPECT_NE(message.find("cases.lib:3:"), std::string::npos) << message;
}

TEST(Liberty, EmptyTextFails)
{
    EXPECT_THROW(flowell::liberty::parse("", "cases.lib"), flowell::Error);
}

TEST(Liberty, FileErrorsNameThePath)
{
    try {
        flowell::liberty::parse_file("tests/cases/liberty/unterminated_string.lib");
        FAIL() << "no error";
    } catch (const flowell::Error& error) {
        std::string message = error.what();
        EXPECT_NE(message.find("tests/cases/liberty/unterminated_string.lib:7:"), std::string::npos) << message;
    }
}

TEST(Liberty, WriteThenParseRoundTrips)
{
    Group       library = flowell::liberty::parse(small_library, "small.lib");
    std::string text    = flowell::liberty::write(library);
    Group       back    = flowell::liberty::parse(text, "written.lib");
    expect_same(library, back);
    EXPECT_EQ(flowell::liberty::write(back), text);
}

TEST(Liberty, BuiltGroupRoundTrips)
{
    Group library;
    library.type = "library";
    library.args = {{"built", true}};
    library.add_simple("delay_model", "table_lookup", true);
    library.add_simple("nom_voltage", "1.8");
    library.add_complex("voltage_map", {{"VPB", true}, {"2.1", false}});
    Group cell;
    cell.type = "cell";
    cell.args = {{inverter, true}};
    cell.add_complex("values", {{"0.1, 0.2", true}, {"0.3, 0.4", true}, {"0.5, 0.6", true}});
    library.groups.push_back(cell);

    Group back = flowell::liberty::parse(flowell::liberty::write(library), "built.lib");
    expect_same(library, back);
}

// ----------------------------------------------------------------------------
// Kit header
// ----------------------------------------------------------------------------

TEST(Kit, Units)
{
    const auto& units = kit().units();
    EXPECT_DOUBLE_EQ(units.time, 1e-9);
    EXPECT_DOUBLE_EQ(units.capacitance, 1e-12);
    EXPECT_DOUBLE_EQ(units.power, 1e-9);
    EXPECT_DOUBLE_EQ(units.current, 1e-3);
    EXPECT_DOUBLE_EQ(units.voltage, 1.0);
}

TEST(Kit, Thresholds)
{
    const auto& t = kit().thresholds();
    EXPECT_DOUBLE_EQ(t.input_rise, 50);
    EXPECT_DOUBLE_EQ(t.input_fall, 50);
    EXPECT_DOUBLE_EQ(t.output_rise, 50);
    EXPECT_DOUBLE_EQ(t.output_fall, 50);
    EXPECT_DOUBLE_EQ(t.slew_lower_rise, 20);
    EXPECT_DOUBLE_EQ(t.slew_lower_fall, 20);
    EXPECT_DOUBLE_EQ(t.slew_upper_rise, 80);
    EXPECT_DOUBLE_EQ(t.slew_upper_fall, 80);
    EXPECT_DOUBLE_EQ(t.slew_derate, 1.0);
}

TEST(Kit, DriverWaveformIsARamp)
{
    const auto& waveform = kit().driver_waveform();
    EXPECT_EQ(waveform.name, "ramp");
    ASSERT_EQ(waveform.slews.size(), 8u);
    EXPECT_DOUBLE_EQ(waveform.slews.front(), 0.01);
    EXPECT_DOUBLE_EQ(waveform.slews.back(), 1.5);
    EXPECT_EQ(waveform.voltages, (std::vector<double>{0.0, 0.5, 1.0}));
}

// 0.5 is on the waveform's index
TEST(Kit, DriverEdgeOnAnIndexSlew)
{
    auto edge = kit().driver_waveform().edge(0.5);
    ASSERT_EQ(edge.size(), 3u);
    EXPECT_NEAR(edge[0].first, 0.0, 1e-9);
    EXPECT_NEAR(edge[1].first, 0.5 / 0.6 / 2, 1e-7);
    EXPECT_NEAR(edge[2].first, 0.5 / 0.6, 1e-7);
    EXPECT_DOUBLE_EQ(edge[0].second, 0.0);
    EXPECT_DOUBLE_EQ(edge[1].second, 0.5);
    EXPECT_DOUBLE_EQ(edge[2].second, 1.0);
}

// 0.4 lies between 0.2823108 and 0.5
TEST(Kit, DriverEdgeBetweenIndexSlews)
{
    auto edge = kit().driver_waveform().edge(0.4);
    ASSERT_EQ(edge.size(), 3u);
    EXPECT_NEAR(edge[1].first, 0.4 / 0.6 / 2, 1e-7);
    EXPECT_NEAR(edge[2].first, 0.4 / 0.6, 1e-7);
}

TEST(Kit, DriverEdgeAtBothEndSlews)
{
    EXPECT_NEAR(kit().driver_waveform().edge(0.01)[2].first, 0.01 / 0.6, 1e-7);
    EXPECT_NEAR(kit().driver_waveform().edge(1.5)[2].first, 1.5 / 0.6, 1e-7);
}

TEST(Kit, CornerNamesAboveZero)
{
    EXPECT_EQ(kit().corner_name("tt", 27, 1.8), "tt_027C_1v80");
    EXPECT_EQ(kit().corner_name("tt", 25, 1.8), "tt_025C_1v80");
    EXPECT_EQ(kit().corner_name("tt", 125, 1.8), "tt_125C_1v80");
    EXPECT_EQ(kit().corner_name("ss", 100, 1.28), "ss_100C_1v28");
}

// the kit writes a cold corner as n40C, as in sky130_fd_sc_hd__ff_n40C_1v95.lib
TEST(Kit, CornerNamesBelowZero)
{
    EXPECT_EQ(kit().corner_name("tt", -40, 1.6), "tt_n40C_1v60");
    EXPECT_EQ(kit().corner_name("ff", -40, 1.95), "ff_n40C_1v95");
}

TEST(Kit, ColdKitHeaderReads)
{
    std::string path = flowell::expand_environment(
        "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib");
    try {
        KitHeader cold = KitHeader::read(path);
        EXPECT_EQ(cold.header().name(), "sky130_fd_sc_hd__ff_n40C_1v95");
    } catch (const flowell::Error& error) {
        ADD_FAILURE() << error.what();
    }
}

TEST(Kit, HeaderHoldsNoCells)
{
    EXPECT_TRUE(kit().header().groups_of("cell").empty());
    EXPECT_EQ(kit().header().name(), "sky130_fd_sc_hd__tt_025C_1v80");
}

TEST(Kit, InverterPins)
{
    const auto& cell = kit().cell(inverter);
    EXPECT_EQ(cell.name, inverter);
    EXPECT_DOUBLE_EQ(cell.area, 8.7584);
    EXPECT_EQ(cell.attributes.at("always_on"), "true");
    EXPECT_EQ(cell.attributes.at("cell_footprint"), "sky130_fd_sc_hd__clkinvkapwr");

    ASSERT_EQ(cell.inputs().size(), 1u);
    ASSERT_EQ(cell.outputs().size(), 1u);
    const auto& a = cell.pin("A");
    EXPECT_EQ(a.direction, "input");
    EXPECT_EQ(a.related_power_pin, "KAPWR");
    EXPECT_EQ(a.related_ground_pin, "VGND");
    EXPECT_EQ(a.flags.at("clock"), "false");

    const auto& y = cell.pin("Y");
    EXPECT_EQ(y.direction, "output");
    EXPECT_EQ(y.function, "(!A)");
    EXPECT_EQ(y.related_power_pin, "KAPWR");
    EXPECT_EQ(y.related_ground_pin, "VGND");
    EXPECT_DOUBLE_EQ(y.max_capacitance, 0.784617);
    EXPECT_EQ(y.flags.at("power_down_function"), "(!KAPWR+VGND)");
}

TEST(Kit, InverterPgPins)
{
    const auto& cell = kit().cell(inverter);
    std::map<std::string, std::string> types;
    std::map<std::string, std::string> bias;
    for (const auto& pg : cell.pg_pins) {
        types[pg.name] = pg.pg_type;
        bias[pg.name]  = pg.related_bias_pin;
        EXPECT_EQ(pg.voltage_name, pg.name);
    }
    EXPECT_EQ(types, (std::map<std::string, std::string>{{"KAPWR", "backup_power"},
                                                          {"VGND", "primary_ground"},
                                                          {"VNB", "pwell"},
                                                          {"VPB", "nwell"},
                                                          {"VPWR", "primary_power"}}));
    EXPECT_EQ(bias["VPWR"], "VPB");
    EXPECT_EQ(bias["VGND"], "VNB");
    EXPECT_EQ(bias["KAPWR"], "");
}

TEST(Kit, InverterIndex)
{
    const auto& cell = kit().cell(inverter);
    EXPECT_EQ(cell.index_1, kit_slews);
    EXPECT_EQ(cell.index_2, kit_loads);
}

TEST(Kit, LatchGroupAndConstraintIndex)
{
    const auto& cell = kit().cell("sky130_fd_sc_hd__lpflow_inputisolatch_1");
    ASSERT_NE(cell.latch(), nullptr);
    EXPECT_EQ(cell.latch()->state, "IQ");
    EXPECT_EQ(cell.latch()->inverted, "IQ_N");
    EXPECT_EQ(cell.latch()->data_in, "D");
    EXPECT_EQ(cell.latch()->enable, "SLEEP_B");
    const std::vector<double> kit_constraint = {0.01, 0.5, 1.5};
    EXPECT_EQ(cell.constraints.related, kit_constraint);
    EXPECT_EQ(cell.constraints.constrained, kit_constraint);
    EXPECT_EQ(cell.constraints.pulse, kit_constraint);
    EXPECT_DOUBLE_EQ(cell.constraints.degrade_pct, 10.0);
    EXPECT_EQ(cell.pin("SLEEP_B").flags.at("clock"), "true");
    EXPECT_EQ(cell.pin("Q").flags.at("power_down_function"), "(!VPWR+VGND)");
}

TEST(Kit, CombinationalCellHasNoLatchOrConstraints)
{
    const auto& cell = kit().cell(inverter);
    EXPECT_EQ(cell.latch(), nullptr);
    EXPECT_TRUE(cell.constraints.related.empty());
    EXPECT_TRUE(cell.constraints.pulse.empty());
}

TEST(Kit, UnknownCellFails)
{
    EXPECT_THROW(kit().cell("nokit_fd_sc_hd__lpflow_clkinvkapwr_4"), flowell::Error);
    EXPECT_THROW(kit().cell(inverter).pin("B"), flowell::Error);
}

TEST(Kit, AbsentHeaderFails)
{
    EXPECT_THROW(KitHeader::read("tests/cases/liberty/nokit_tt_025C_1v80.lib"), flowell::Error);
}

// ----------------------------------------------------------------------------
// Writer
// ----------------------------------------------------------------------------

TEST(Writer, VoltageMapOfABiasedCorner)
{
    Group library = inverter_library(biased_corner());
    std::map<std::string, double> voltages;
    for (const auto& attribute : library.attributes)
        if (attribute.name == "voltage_map") {
            ASSERT_EQ(attribute.values.size(), 2u);
            voltages[attribute.values[0].text] = number(attribute.values[1].text);
        }
    ASSERT_EQ(voltages.size(), 6u);
    EXPECT_DOUBLE_EQ(voltages["VPWR"], 1.8);
    EXPECT_DOUBLE_EQ(voltages["KAPWR"], 1.8);
    EXPECT_DOUBLE_EQ(voltages["VGND"], 0.0);
    EXPECT_DOUBLE_EQ(voltages["VPB"], 2.1);
    EXPECT_DOUBLE_EQ(voltages["VNB"], -0.3);
    EXPECT_DOUBLE_EQ(voltages["VDD"], 1.8);
}

TEST(Writer, OperatingConditionsNamedAsTheCorner)
{
    Group library = inverter_library(biased_corner());
    EXPECT_EQ(library.name(), "sky130_fd_sc_hd_flowell__tt_027C_1v80_rbb0v30");
    EXPECT_EQ(library.attribute("default_operating_conditions").text(), "tt_027C_1v80_rbb0v30");
    const Group& conditions = library.group("operating_conditions", "tt_027C_1v80_rbb0v30");
    EXPECT_DOUBLE_EQ(number(conditions.attribute("temperature").text()), 27);
    EXPECT_DOUBLE_EQ(number(conditions.attribute("voltage").text()), 1.8);
    EXPECT_EQ(library.groups_of("operating_conditions").size(), 1u);
}

TEST(Writer, KitConventionsAreCopied)
{
    Group library = inverter_library(biased_corner());
    EXPECT_EQ(library.attribute("time_unit").text(), "1ns");
    EXPECT_EQ(library.attribute("slew_upper_threshold_pct_rise").text(), "80.00000000");
    EXPECT_EQ(library.attribute("capacitive_load_unit").values.size(), 2u);
    EXPECT_EQ(library.groups_of("normalized_driver_waveform").size(), 1u);
}

TEST(Writer, PgPinsCarryTheirBiasPins)
{
    Group library = inverter_library(biased_corner());
    const Group& cell = library.group("cell", inverter);
    std::map<std::string, std::string> bias;
    for (const Group* pg : cell.groups_of("pg_pin")) {
        const std::string type = pg->attribute("pg_type").text();
        if (type == "primary_power" || type == "backup_power" || type == "primary_ground")
            bias[pg->name()] = pg->attribute("related_bias_pin").text();
    }
    EXPECT_EQ(bias, (std::map<std::string, std::string>{{"KAPWR", "VPB"}, {"VGND", "VNB"}, {"VPWR", "VPB"}}));
    EXPECT_EQ(cell.groups_of("pg_pin").size(), 5u);
}

TEST(Writer, SignalPinsCarryTheirSupplies)
{
    Group library = inverter_library(biased_corner());
    const Group& cell = library.group("cell", inverter);
    ASSERT_EQ(cell.groups_of("pin").size(), 2u);
    for (const Group* pin : cell.groups_of("pin")) {
        EXPECT_EQ(pin->attribute("related_power_pin").text(), "KAPWR") << pin->name();
        EXPECT_EQ(pin->attribute("related_ground_pin").text(), "VGND") << pin->name();
    }
    EXPECT_EQ(cell.group("pin", "Y").attribute("function").text(), "(!A)");
}

TEST(Writer, TimingGroupCarriesSenseAndType)
{
    Group library = inverter_library(biased_corner());
    const Group& y = library.group("cell", inverter).group("pin", "Y");
    ASSERT_EQ(y.groups_of("timing").size(), 1u);
    const Group& timing = *y.groups_of("timing")[0];
    EXPECT_EQ(timing.attribute("related_pin").text(), "A");
    EXPECT_EQ(timing.attribute("timing_sense").text(), "negative_unate");
    EXPECT_EQ(timing.attribute("timing_type").text(), "combinational");
    for (const char* type : {"cell_rise", "cell_fall", "rise_transition", "fall_transition"})
        EXPECT_EQ(timing.groups_of(type).size(), 1u) << type;
}

TEST(Writer, InternalPowerOfEveryArc)
{
    Group library = inverter_library(biased_corner());
    const Group& y = library.group("cell", inverter).group("pin", "Y");
    ASSERT_EQ(y.groups_of("internal_power").size(), 1u);
    const Group& power = *y.groups_of("internal_power")[0];
    EXPECT_EQ(power.attribute("related_pin").text(), "A");
    EXPECT_EQ(power.find_attribute("when"), nullptr);

    // each edge's own table, a negative energy kept as it is
    const Group& rise = power.group("rise_power", "flowell_power");
    const Group& fall = power.group("fall_power", "flowell_power");
    EXPECT_EQ(rise.attribute("values").values[0].text, "0.006, 0.129457");
    EXPECT_EQ(fall.attribute("values").values[0].text, "-0.007, 0.116457");
    EXPECT_EQ(rise.attribute("index_1").text(), "0.01, 1.5");
    EXPECT_EQ(rise.attribute("index_2").text(), "0.0005, 0.784617");
}

TEST(Writer, PowerTemplateIsSlewByLoad)
{
    Group library = inverter_library(biased_corner());
    const Group& power = library.group("power_lut_template", "flowell_power");
    EXPECT_EQ(power.attribute("variable_1").text(), "input_transition_time");
    EXPECT_EQ(power.attribute("variable_2").text(), "total_output_net_capacitance");
}

TEST(Writer, ArcWithoutInternalPowerFails)
{
    CellData data = characterised(inverter, "Y", "negative_unate");
    data.pins[1].timings[0].fall_power = flowell::fit::Table();
    try {
        flowell::liberty::library_group(kit(), biased_corner(), "demo", {data}, "demo");
        FAIL() << "a library without the fall energy of A to Y was written";
    } catch (const flowell::Error& error) {
        EXPECT_NE(std::string(error.what()).find("A to Y has no internal power"), std::string::npos) << error.what();
    }
}

TEST(Writer, OutputCurrentOfEveryGridPoint)
{
    Group library = inverter_library(biased_corner());
    const Group& timing = *library.group("cell", inverter).group("pin", "Y").groups_of("timing")[0];
    ASSERT_EQ(timing.groups_of("output_current_rise").size(), 1u);
    ASSERT_EQ(timing.groups_of("output_current_fall").size(), 1u);

    const Group& rise = *timing.groups_of("output_current_rise")[0];
    auto rise_vectors = rise.groups_of("vector");
    ASSERT_EQ(rise_vectors.size(), 4u);
    const Group& last = *rise_vectors[3];
    EXPECT_EQ(last.name(), "flowell_current");
    EXPECT_EQ(last.attribute("reference_time").text(), "1.25123");
    EXPECT_EQ(last.attribute("index_1").text(), "1.5");
    EXPECT_EQ(last.attribute("index_2").text(), "0.784617");
    EXPECT_EQ(last.attribute("index_3").text(), "0.0123457, 0.02, 1.55");
    EXPECT_EQ(last.attribute("values").text(), "0.1, 0.4, 0.0123457");

    // the falling output's current leaves the load
    const Group& fall = *timing.groups_of("output_current_fall")[0];
    EXPECT_EQ(fall.groups_of("vector")[0]->attribute("values").text(), "-0.1, -0.4, -0.0123457");
}

TEST(Writer, CurrentTemplateIsSlewLoadAndTime)
{
    // OpenSTA looks a vector's template up among output_current_template groups only
    Group library = inverter_library(biased_corner());
    const Group& current = library.group("output_current_template", "flowell_current");
    EXPECT_EQ(current.attribute("variable_1").text(), "input_net_transition");
    EXPECT_EQ(current.attribute("variable_2").text(), "total_output_net_capacitance");
    EXPECT_EQ(current.attribute("variable_3").text(), "time");
    EXPECT_EQ(library.find_group("lu_table_template", "flowell_current"), nullptr);
}

TEST(Writer, ReceiverCapacitanceOfEveryInput)
{
    Group library = inverter_library(biased_corner());
    const Group& a = library.group("cell", inverter).group("pin", "A");
    const Group& receiver = *a.groups_of("receiver_capacitance").at(0);
    std::map<std::string, std::string> values;
    for (const auto& child : receiver.groups) {
        EXPECT_EQ(child.name(), "flowell_receiver") << child.type;
        EXPECT_EQ(child.attribute("index_1").text(), "0.01, 0.5, 1.5") << child.type;
        values[child.type] = child.attribute("values").text();
    }
    EXPECT_EQ(values, (std::map<std::string, std::string>{{"receiver_capacitance1_rise", "0.001, 0.0011, 0.00123457"},
                                                          {"receiver_capacitance1_fall", "0.002, 0.0021, 0.00223457"},
                                                          {"receiver_capacitance2_rise", "0.003, 0.0031, 0.00323457"},
                                                          {"receiver_capacitance2_fall", "0.004, 0.0041, 0.00423457"}}));
    const Group& slew = library.group("lu_table_template", "flowell_receiver");
    EXPECT_EQ(slew.attribute("variable_1").text(), "input_net_transition");
    EXPECT_EQ(slew.find_attribute("variable_2"), nullptr);
}

TEST(Writer, ReceiverCapacitanceLeftOutIsNotWritten)
{
    CellData data = characterised(inverter, "Y", "negative_unate");
    data.pins[0].receiver_left_out = true;
    data.pins[0].receiver_capacitance1_rise.values.clear();
    Group library = flowell::liberty::library_group(kit(), biased_corner(), "demo", {data}, "demo");
    const Group& a = library.group("cell", inverter).group("pin", "A");
    EXPECT_TRUE(a.groups_of("receiver_capacitance").empty());
    EXPECT_EQ(a.attribute("rise_capacitance").text(), "0.0109241");
}

TEST(Writer, ArcWithoutOutputCurrentFails)
{
    CellData data = characterised(inverter, "Y", "negative_unate");
    data.pins[1].timings[0].output_current_fall.clear();
    try {
        flowell::liberty::library_group(kit(), biased_corner(), "demo", {data}, "demo");
        FAIL() << "a library without the falling current of A to Y was written";
    } catch (const flowell::Error& error) {
        EXPECT_NE(std::string(error.what()).find("A to Y has no output_current_fall"), std::string::npos)
            << error.what();
    }
}

TEST(Writer, UnpairedCurrentVectorFails)
{
    CellData data = characterised(inverter, "Y", "negative_unate");
    data.pins[1].timings[0].output_current_rise[2].currents.pop_back();
    EXPECT_THROW(flowell::liberty::library_group(kit(), biased_corner(), "demo", {data}, "demo"), flowell::Error);
}

TEST(Writer, InputWithoutReceiverCapacitanceFails)
{
    CellData data = characterised(inverter, "Y", "negative_unate");
    data.pins[0].receiver_capacitance2_fall.values.pop_back();
    try {
        flowell::liberty::library_group(kit(), biased_corner(), "demo", {data}, "demo");
        FAIL() << "a library with a short receiver_capacitance2_fall was written";
    } catch (const flowell::Error& error) {
        EXPECT_NE(std::string(error.what()).find("pin A has no receiver_capacitance2_fall"), std::string::npos)
            << error.what();
    }
}

TEST(Writer, ValuesKeepSixSignificantDigits)
{
    Group library = inverter_library(biased_corner());
    const Group& cell = library.group("cell", inverter);
    const Group& a    = cell.group("pin", "A");
    EXPECT_EQ(a.attribute("rise_capacitance").text(), "0.0109241");
    EXPECT_EQ(a.attribute("fall_capacitance").text(), "0.00957612");
    EXPECT_EQ(a.attribute("capacitance").text(), "0.0102501");
    EXPECT_EQ(a.attribute("max_transition").text(), "1.5");

    const Group& timing = *cell.group("pin", "Y").groups_of("timing")[0];
    const Group& rise   = *timing.groups_of("cell_rise")[0];
    ASSERT_EQ(rise.attribute("values").values.size(), 2u);
    EXPECT_EQ(rise.attribute("values").values[0].text, "0.02, 0.143457");
    EXPECT_EQ(rise.attribute("index_2").text(), "0.0005, 0.784617");

    std::map<std::string, std::string> leakage;
    for (const Group* state : cell.groups_of("leakage_power"))
        leakage[state->attribute("when").text()] = state->attribute("value").text();
    EXPECT_EQ(leakage, (std::map<std::string, std::string>{{"A", "0.00634181"}, {"!A", "0.0018947"}}));
    EXPECT_EQ(cell.attribute("cell_leakage_power").text(), "0.00411826");
}

TEST(Writer, WrittenLibraryParses)
{
    Group library = inverter_library(biased_corner());
    Group back    = flowell::liberty::parse(flowell::liberty::write(library), "written.lib");
    expect_same(library, back);
}

namespace {

// The latch with both arcs, its constraints and six states; corners of every
// constraint table differ
CellData latch_data()
{
    CellData data;
    data.interface = &kit().cell("sky130_fd_sc_hd__lpflow_inputisolatch_1");
    data.max_slew  = 1.5;
    for (const char* name : {"D", "SLEEP_B"}) {
        PinData input;
        input.name             = name;
        input.rise_capacitance = 0.0017;
        input.fall_capacitance = 0.0016;
        input.receiver_left_out = true;
        data.pins.push_back(input);
    }
    flowell::liberty::ConstraintData setup;
    setup.related_pin = "SLEEP_B";
    setup.timing_type = "setup_falling";
    setup.related     = {0.01, 0.5, 1.5};
    setup.constrained = {0.01, 0.5, 1.5};
    setup.rise.resize(3, 3);
    setup.rise << 0.011, 0.012, 0.013, -0.021, -0.022, -0.023, 0.031, 0.032, 0.033;
    setup.fall = setup.rise * 2;
    flowell::liberty::ConstraintData pulse;
    pulse.related_pin = "SLEEP_B";
    pulse.timing_type = "min_pulse_width";
    pulse.related     = {0.01, 0.5, 1.5};
    pulse.rise.resize(3, 1);
    pulse.rise << 0.21, 0.32, 0.43;
    data.pins[0].constraints.push_back(setup);
    data.pins[1].constraints.push_back(pulse);

    PinData out;
    out.name = "Q";
    for (const char* related : {"D", "SLEEP_B"}) {
        TimingData timing;
        timing.related_pin     = related;
        timing.timing_sense    = std::string(related) == "D" ? "positive_unate" : "non_unate";
        timing.timing_type     = std::string(related) == "D" ? "combinational" : "rising_edge";
        timing.when            = std::string(related) == "D" ? "SLEEP_B" : "";
        timing.cell_rise       = table(0.02);
        timing.cell_fall       = table(0.03);
        timing.rise_transition = table(0.04);
        timing.fall_transition = table(0.05);
        timing.rise_power      = table(0.006);
        timing.fall_power      = table(0.007);
        timing.output_current_rise = vectors(1.0);
        timing.output_current_fall = vectors(-1.0);
        out.timings.push_back(timing);
    }
    data.pins.push_back(out);
    data.leakage = {{"!D&!SLEEP_B&!Q", 0.01}, {"!D&!SLEEP_B&Q", 0.003}, {"!D&SLEEP_B&!Q", 0.011},
                    {"D&!SLEEP_B&!Q", 0.012}, {"D&!SLEEP_B&Q", 0.004}, {"D&SLEEP_B&Q", 0.005}};
    return data;
}

Group latch_library()
{
    return flowell::liberty::library_group(kit(), biased_corner(), "sky130_fd_sc_hd_flowell__tt_027C_1v80_rbb0v30",
                                           {latch_data()}, "Generated for a test; do not edit.");
}

}  // namespace

TEST(Writer, LatchGroupAndIsolationPins)
{
    Group library = flowell::liberty::parse(flowell::liberty::write(latch_library()), "latch.lib");
    const Group& cell = library.group("cell", "sky130_fd_sc_hd__lpflow_inputisolatch_1");
    const Group& latch = cell.group("latch", "IQ");
    ASSERT_EQ(latch.args.size(), 2u);
    EXPECT_EQ(latch.args[1].text, "IQ_N");
    EXPECT_EQ(latch.attribute("enable").text(), "SLEEP_B");
    EXPECT_EQ(latch.attribute("data_in").text(), "D");
    EXPECT_EQ(cell.attribute("is_isolation_cell").text(), "true");
    EXPECT_EQ(cell.group("pin", "D").attribute("isolation_cell_data_pin").text(), "true");
    EXPECT_EQ(cell.group("pin", "SLEEP_B").attribute("isolation_cell_enable_pin").text(), "true");
    EXPECT_EQ(cell.group("pin", "SLEEP_B").attribute("clock").text(), "true");
    EXPECT_EQ(cell.group("pin", "Q").attribute("function").text(), "IQ");
    EXPECT_EQ(cell.group("pin", "Q").attribute("power_down_function").text(), "(!VPWR+VGND)");
    EXPECT_EQ(cell.groups_of("leakage_power").size(), 6u);
}

TEST(Writer, LatchArcsCarryTheirTypes)
{
    Group        library = latch_library();
    const Group& q = library.group("cell", "sky130_fd_sc_hd__lpflow_inputisolatch_1").group("pin", "Q");
    std::map<std::string, std::string> types, senses, whens;
    for (const Group* timing : q.groups_of("timing")) {
        std::string related = timing->attribute("related_pin").text();
        types[related]  = timing->attribute("timing_type").text();
        senses[related] = timing->attribute("timing_sense").text();
        whens[related]  = timing->find_attribute("when") ? timing->attribute("when").text() : "";
    }
    EXPECT_EQ(types, (std::map<std::string, std::string>{{"D", "combinational"}, {"SLEEP_B", "rising_edge"}}));
    EXPECT_EQ(senses, (std::map<std::string, std::string>{{"D", "positive_unate"}, {"SLEEP_B", "non_unate"}}));
    EXPECT_EQ(whens, (std::map<std::string, std::string>{{"D", "SLEEP_B"}, {"SLEEP_B", ""}}));
}

TEST(Writer, SetupTablesByRelatedAndConstrainedTransition)
{
    Group library = latch_library();
    const Group& d = library.group("cell", "sky130_fd_sc_hd__lpflow_inputisolatch_1").group("pin", "D");
    auto timings = d.groups_of("timing");
    ASSERT_EQ(timings.size(), 1u);
    EXPECT_EQ(timings[0]->attribute("timing_type").text(), "setup_falling");
    EXPECT_EQ(timings[0]->attribute("related_pin").text(), "SLEEP_B");
    const Group& rise = *timings[0]->groups_of("rise_constraint").front();
    EXPECT_EQ(rise.name(), "flowell_constraint");
    EXPECT_EQ(rise.attribute("index_1").text(), "0.01, 0.5, 1.5");
    ASSERT_EQ(rise.attribute("values").values.size(), 3u);
    EXPECT_EQ(rise.attribute("values").values[1].text, "-0.021, -0.022, -0.023");
    const Group& fall = *timings[0]->groups_of("fall_constraint").front();
    EXPECT_EQ(fall.attribute("values").values[2].text, "0.062, 0.064, 0.066");

    const Group& constraint = library.group("lu_table_template", "flowell_constraint");
    EXPECT_EQ(constraint.attribute("variable_1").text(), "related_pin_transition");
    EXPECT_EQ(constraint.attribute("variable_2").text(), "constrained_pin_transition");
}

TEST(Writer, PulseWidthByRelatedTransition)
{
    Group library = latch_library();
    const Group& sleep = library.group("cell", "sky130_fd_sc_hd__lpflow_inputisolatch_1").group("pin", "SLEEP_B");
    auto timings = sleep.groups_of("timing");
    ASSERT_EQ(timings.size(), 1u);
    EXPECT_EQ(timings[0]->attribute("timing_type").text(), "min_pulse_width");
    EXPECT_EQ(timings[0]->groups_of("fall_constraint").size(), 0u);
    const Group& rise = *timings[0]->groups_of("rise_constraint").front();
    EXPECT_EQ(rise.name(), "flowell_pulse");
    EXPECT_EQ(rise.find_attribute("index_2"), nullptr);
    ASSERT_EQ(rise.attribute("values").values.size(), 1u);
    EXPECT_EQ(rise.attribute("values").values[0].text, "0.21, 0.32, 0.43");
    EXPECT_EQ(library.group("lu_table_template", "flowell_pulse").attribute("variable_1").text(),
              "related_pin_transition");
}

TEST(Writer, ConstraintTableUnlikeItsIndexFails)
{
    CellData data = latch_data();
    data.pins[0].constraints[0].rise.resize(2, 3);
    EXPECT_THROW(flowell::liberty::library_group(kit(), biased_corner(), "demo", {data}, "test"), flowell::Error);
    data = latch_data();
    data.pins[0].constraints[0].rise.resize(0, 0);
    EXPECT_THROW(flowell::liberty::library_group(kit(), biased_corner(), "demo", {data}, "test"), flowell::Error);
}

TEST(Writer, PinWithoutDataFails)
{
    CellData data = characterised(inverter, "Y", "negative_unate");
    data.pins.pop_back();
    EXPECT_THROW(flowell::liberty::library_group(kit(), biased_corner(), "demo", {data}, "demo"), flowell::Error);
}

TEST(Writer, CellWithoutLeakageFails)
{
    CellData data = characterised(inverter, "Y", "negative_unate");
    data.leakage.clear();
    EXPECT_THROW(flowell::liberty::library_group(kit(), biased_corner(), "demo", {data}, "demo"), flowell::Error);
}

// ----------------------------------------------------------------------------
// Merge
// ----------------------------------------------------------------------------

TEST(Merge, TwoCellsIntoOneLibrary)
{
    TemporaryFolder folder;
    std::string     first  = folder.write("inverter.lib", inverter_library(biased_corner()));
    std::string     second = folder.write("buffer.lib", buffer_library(biased_corner()));

    std::string text   = flowell::liberty::merge_libraries({first, second}, "Merged for the test.");
    Group       merged = flowell::liberty::parse(text, "merged.lib");
    ASSERT_EQ(merged.groups_of("cell").size(), 2u);
    EXPECT_NE(merged.find_group("cell", inverter), nullptr);
    EXPECT_NE(merged.find_group("cell", buffer), nullptr);
    EXPECT_EQ(merged.attribute("comment").text(), "Merged for the test.");
    EXPECT_EQ(merged.name(), "sky130_fd_sc_hd_flowell__tt_027C_1v80_rbb0v30");
    EXPECT_EQ(merged.groups_of("operating_conditions").size(), 1u);
}

TEST(Merge, DifferentHeaderFails)
{
    TemporaryFolder folder;
    Corner          unbiased = biased_corner();
    unbiased.vrbb            = 0.0;
    std::string first  = folder.write("inverter.lib", inverter_library(biased_corner()));
    std::string second = folder.write("buffer.lib", buffer_library(unbiased));
    EXPECT_THROW(flowell::liberty::merge_libraries({first, second}, "merged"), flowell::Error);
}

TEST(Merge, CellGivenTwiceFails)
{
    TemporaryFolder folder;
    std::string     first  = folder.write("inverter.lib", inverter_library(biased_corner()));
    std::string     second = folder.write("inverter_again.lib", inverter_library(biased_corner()));
    EXPECT_THROW(flowell::liberty::merge_libraries({first, second}, "merged"), flowell::Error);
}

TEST(Merge, EmptyListFails)
{
    EXPECT_THROW(flowell::liberty::merge_libraries({}, "merged"), flowell::Error);
}

TEST(Merge, GarbledFileFails)
{
    TemporaryFolder folder;
    std::string     first = folder.write("inverter.lib", inverter_library(biased_corner()));
    EXPECT_THROW(flowell::liberty::merge_libraries({first, "tests/cases/liberty/unterminated_string.lib"}, "merged"),
                 flowell::Error);
}
