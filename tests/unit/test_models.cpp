// ----------------------------------------------------------------------------
// test_models.cpp    Flattened model sections and the devices of a cell
// ----------------------------------------------------------------------------
#include <gtest/gtest.h>

#include <cstdlib>
#include <filesystem>
#include <optional>
#include <string>
#include <vector>

#include <unistd.h>

#include "common/error.hpp"
#include "common/files.hpp"
#include "common/text.hpp"
#include "config/config.hpp"
#include "flow/plan.hpp"
#include "liberty/kit.hpp"
#include "one_corner_config.hpp"
#include "spice/models.hpp"
#include "spice/records.hpp"
#include "spice/runner.hpp"

namespace fs = std::filesystem;

namespace {

const char* const demo_library   = "tests/cases/models/demo.lib.spice";
const char* const faults_library = "tests/cases/models/faults.lib.spice";
const char* const nokit_library  = "tests/cases/models/nokit.lib.spice";
const char* const nokit_netlist  = "tests/cases/models/nokit.spice";
const char* const kit_cell       = "sky130_fd_sc_hd__lpflow_clkbufkapwr_1";

bool contains(const std::string& text, const std::string& part)
{
    return text.find(part) != std::string::npos;
}

std::string error_of(const std::string& library, const std::string& section)
{
    try {
        flowell::spice::flattened_section(library, section);
    } catch (const flowell::Error& error) {
        return error.what();
    }
    return "";
}

std::string device_error(const std::string& netlist, const std::string& cell, const std::string& models)
{
    try {
        flowell::spice::check_cell_devices(netlist, cell, models);
    } catch (const flowell::Error& error) {
        return error.what();
    }
    return "";
}

// A folder of one test, removed when the test ends
class Scratch {
public:
    Scratch()
        : path_(fs::temp_directory_path()
                / ("flowell_test_models_" + std::to_string(::getpid()) + "_"
                   + ::testing::UnitTest::GetInstance()->current_test_info()->name()))
    {
        fs::create_directories(path_);
    }
    ~Scratch() { fs::remove_all(path_); }

    const fs::path& path() const { return path_; }

private:
    fs::path path_;
};

// A section of the made-up library, flattened into the test's folder
std::string nokit_models(const Scratch& scratch, const std::string& section)
{
    fs::path path = scratch.path() / (section + ".spice");
    flowell::write_file_atomic(path, flowell::spice::flattened_section(nokit_library, section));
    return path.string();
}

// The one record of a deck run in its own folder; a run that fails or prints
// no record is a failure of the test
std::optional<flowell::spice::Record> one_record(const Scratch& scratch, const std::string& name,
                                                 const std::string& deck)
{
    auto run = flowell::spice::run_ngspice(scratch.path() / name, name + ".sp", deck);
    auto log = flowell::spice::parse_log(run.log);
    EXPECT_TRUE(log.finished) << run.log;
    EXPECT_TRUE(log.errors.empty()) << run.log;
    if (log.records.size() != 1) {
        ADD_FAILURE() << "no record in " << run.log;
        return std::nullopt;
    }
    return log.records.front();
}

// The record line of a step into the demo library's load, its models loaded by the given line
std::string step_record(const Scratch& scratch, const std::string& name, const std::string& models_line)
{
    std::string deck = "demo library read by section: a resistor and a capacitor from a step\n" + models_line + "\n"
                       "v1 in 0 pwl(0 0 1n 0 1.01n 1)\n"
                       "x1 in out demo_load\n"
                       "c1 out 0 {cload}\n"
                       ".control\n"
                       "tran 10p 5n\n"
                       "meas tran t_half when v(out)=0.5 rise=1\n"
                       "echo flowell POINT block=demo id=p0 status=ok t_half=$&t_half\n"
                       "echo flowell DONE\n"
                       "quit\n"
                       ".endc\n"
                       ".end\n";
    auto record = one_record(scratch, name, deck);
    return record ? record->text() : "no record";
}

// The operating point of the kit's clock buffer, input low, its models loaded by the given line
flowell::spice::Record kit_cell_record(const Scratch& scratch, const std::string& name,
                                       const std::string& models_line, const std::string& netlist)
{
    std::string deck = "kit cell read by section: lpflow_clkbufkapwr_1 at its operating point, input low\n"
                       + models_line + "\n"
                       ".include \"" + netlist + "\"\n"
                       "vkapwr kapwr 0 1.8\n"
                       "vvpwr  vpwr  0 1.8\n"
                       "vvpb   vpb   0 1.8\n"
                       "vvgnd  vgnd  0 0\n"
                       "vvnb   vnb   0 0\n"
                       "va     a     0 0\n"
                       "xdut a kapwr vgnd vnb vpb vpwr x " + kit_cell + "\n"
                       "cload x 0 2f\n"
                       ".temp 25\n"
                       ".control\n"
                       "op\n"
                       "let v_x = v(x)\n"
                       "let i_kapwr = i(vkapwr)\n"
                       "let i_vgnd = i(vvgnd)\n"
                       "let i_vpb = i(vvpb)\n"
                       "echo flowell POINT block=tt id=p0 status=ok v_x=$&v_x i_kapwr=$&i_kapwr i_vgnd=$&i_vgnd"
                       " i_vpb=$&i_vpb\n"
                       "echo flowell DONE\n"
                       "quit\n"
                       ".endc\n"
                       ".end\n";
    auto record = one_record(scratch, name, deck);
    return record ? *record : flowell::spice::Record{};
}

}  // namespace

// ----------------------------------------------------------------------------
// Flattening
// ----------------------------------------------------------------------------

TEST(ModelSection, IncludesAndNestedSectionsAreExpandedInOrder)
{
    std::string text = flowell::spice::flattened_section(demo_library, "typical");
    size_t parameter = text.find(".param rload=1k");
    size_t resistor  = text.find(".subckt demo_load a b");
    size_t shared    = text.find(".param cload=1p");
    ASSERT_NE(parameter, std::string::npos) << text;
    ASSERT_NE(resistor, std::string::npos) << text;
    ASSERT_NE(shared, std::string::npos) << text;
    EXPECT_LT(parameter, resistor);
    EXPECT_LT(resistor, shared);
    for (const auto& line : flowell::split(text, '\n')) {
        EXPECT_NE(line.rfind(".include", 0), 0u) << line;
        EXPECT_NE(line.rfind(".lib", 0), 0u) << line;
    }
    EXPECT_FALSE(contains(text, "rload=2k")) << text;
}

TEST(ModelSection, UnquotedIncludeIsFollowed)
{
    std::string text = flowell::spice::flattened_section(demo_library, "slow");
    EXPECT_TRUE(contains(text, ".param rload=2k")) << text;
    EXPECT_TRUE(contains(text, "r1 a b {rload}")) << text;
}

TEST(ModelSection, MissingSectionFailsNamingIt)
{
    std::string message = error_of(demo_library, "nosection");
    EXPECT_TRUE(contains(message, "demo.lib.spice")) << message;
    EXPECT_TRUE(contains(message, "no section nosection")) << message;
}

TEST(ModelSection, MissingIncludeFailsNamingTheFile)
{
    std::string message = error_of(faults_library, "broken");
    EXPECT_TRUE(contains(message, "absent.spice")) << message;
}

TEST(ModelSection, SectionThatIncludesItselfFails)
{
    std::string message = error_of(faults_library, "looping");
    EXPECT_TRUE(contains(message, "includes itself")) << message;
}

TEST(ModelSection, FileIsNamedByItsTextAndWrittenOnce)
{
    Scratch     scratch;
    const char* saved = std::getenv("TMPDIR");
    std::string kept  = saved != nullptr ? saved : "";
    ::setenv("TMPDIR", scratch.path().c_str(), 1);
    std::string path = flowell::spice::section_file(demo_library, "slow");
    std::string again = flowell::spice::section_file(demo_library, "slow");
    if (saved != nullptr)
        ::setenv("TMPDIR", kept.c_str(), 1);
    else
        ::unsetenv("TMPDIR");

    EXPECT_EQ(path, again);
    EXPECT_EQ(fs::path(path).parent_path(), scratch.path() / "flowell-models");
    EXPECT_EQ(fs::path(path).filename().string().rfind("slow-", 0), 0u) << path;
    EXPECT_EQ(flowell::read_file(path), flowell::spice::flattened_section(demo_library, "slow"));
}

// ----------------------------------------------------------------------------
// Devices of a cell
// ----------------------------------------------------------------------------

TEST(ModelDevices, CellWhoseDevicesAreDefinedPasses)
{
    Scratch     scratch;
    std::string models  = nokit_models(scratch, "tt");
    std::string netlist = flowell::read_file(nokit_netlist);
    auto        devices = flowell::spice::subckt_devices(netlist, "nokit_inv_1", nokit_netlist);
    EXPECT_EQ(devices, (std::vector<std::string>{"nokit_nfet", "nokit_pmos"}));
    EXPECT_EQ(device_error(nokit_netlist, "nokit_inv_1", models), "");
}

TEST(ModelDevices, MissingDeviceFailsNamingItAndTheCell)
{
    Scratch     scratch;
    std::string models  = nokit_models(scratch, "tt");
    std::string message = device_error(nokit_netlist, "nokit_buf_1", models);
    EXPECT_TRUE(contains(message, "cell nokit_buf_1 uses device nokit_nfet_hvt,")) << message;
}

TEST(ModelDevices, ModelInsideASubcircuitIsNotDefinedOutsideIt)
{
    Scratch     scratch;
    std::string models  = nokit_models(scratch, "tt");
    std::string message = device_error(nokit_netlist, "nokit_local_1", models);
    EXPECT_TRUE(contains(message, "uses device nokit_nshort,")) << message;
}

TEST(ModelDevices, UnreadableNetlistFails)
{
    Scratch     scratch;
    std::string models  = nokit_models(scratch, "tt");
    std::string element = device_error(nokit_netlist, "nokit_resistor_1", models);
    std::string open    = device_error(nokit_netlist, "nokit_open_1", models);
    std::string absent  = device_error(nokit_netlist, "nokit_absent_1", models);
    std::string file    = device_error("tests/cases/models/absent.spice", "nokit_inv_1", models);
    EXPECT_TRUE(contains(element, "can't read 'R0 A Y 1k'")) << element;
    EXPECT_TRUE(contains(open, ".subckt nokit_open_1 has no .ends")) << open;
    EXPECT_TRUE(contains(absent, "no .subckt nokit_absent_1")) << absent;
    EXPECT_TRUE(contains(file, "absent.spice")) << file;
}

TEST(ModelDevices, UnreadableLibraryFails)
{
    Scratch     scratch;
    std::string unclosed_models = nokit_models(scratch, "unclosed");
    std::string empty_models    = nokit_models(scratch, "empty");
    std::string unclosed        = device_error(nokit_netlist, "nokit_inv_1", unclosed_models);
    std::string empty           = device_error(nokit_netlist, "nokit_inv_1", empty_models);
    std::string file            = device_error(nokit_netlist, "nokit_inv_1", "tests/cases/models/absent.lib.spice");
    EXPECT_TRUE(contains(unclosed, ".subckt without .ends")) << unclosed;
    EXPECT_TRUE(contains(empty, "no .subckt or .model is defined")) << empty;
    EXPECT_TRUE(contains(file, "absent.lib.spice")) << file;

    fs::path stray = scratch.path() / "stray.spice";
    flowell::write_file_atomic(stray, ".model nokit_nfet nmos\n.ends\n");
    std::string stray_error = device_error(nokit_netlist, "nokit_inv_1", stray.string());
    EXPECT_TRUE(contains(stray_error, "stray.spice:2:")) << stray_error;
    EXPECT_TRUE(contains(stray_error, ".ends outside every .subckt")) << stray_error;

    fs::path nameless = scratch.path() / "nameless.spice";
    flowell::write_file_atomic(nameless, "* nokit\n.model\n");
    std::string nameless_error = device_error(nokit_netlist, "nokit_inv_1", nameless.string());
    EXPECT_TRUE(contains(nameless_error, "nameless.spice:2:")) << nameless_error;
    EXPECT_TRUE(contains(nameless_error, ".model without a name")) << nameless_error;
}

TEST(ModelDevices, EveryConfiguredCellIsDefinedInTheKitSection)
{
    flowell::Config config  = flowell::read_config("config/flowell.toml");
    std::string     models  = flowell::spice::section_file(config.kit_models, config.corners.front().process);
    std::string     netlist = flowell::read_file(config.kit_netlist);
    auto            devices = flowell::spice::subckt_devices(netlist, kit_cell, config.kit_netlist);
    EXPECT_EQ(devices, (std::vector<std::string>{"sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt"}));
    for (const auto& cell : config.cells)
        EXPECT_EQ(device_error(config.kit_netlist, cell, models), "") << cell;
}

// make_context writes the section file into TMPDIR, here the test's folder
TEST(ModelDevices, ContextOfACellWhoseDevicesAreNotLoadedFails)
{
    Scratch     scratch;
    std::string text    = flowell::test::one_corner_config(kit_cell, "tt_025C_1v80", "25", "0.0");
    std::string library = "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice";
    size_t      at      = text.find(library);
    ASSERT_NE(at, std::string::npos);
    text.replace(at, library.size(), fs::absolute(nokit_library).string());
    flowell::write_file_atomic(scratch.path() / "flowell.toml", text);
    flowell::Config             config = flowell::read_config((scratch.path() / "flowell.toml").string());
    flowell::liberty::KitHeader kit    = flowell::liberty::KitHeader::read(config.kit_header);

    const char* saved = std::getenv("TMPDIR");
    std::string kept  = saved != nullptr ? saved : "";
    ::setenv("TMPDIR", scratch.path().c_str(), 1);
    std::string message;
    try {
        flowell::flow::make_context(config, kit, kit_cell, "decks");
    } catch (const flowell::Error& error) {
        message = error.what();
    }
    if (saved != nullptr)
        ::setenv("TMPDIR", kept.c_str(), 1);
    else
        ::unsetenv("TMPDIR");

    EXPECT_TRUE(contains(message, "cell " + std::string(kit_cell) + " uses device sky130_fd_pr__")) << message;
}

// ----------------------------------------------------------------------------
// Through ngspice
// ----------------------------------------------------------------------------

TEST(ModelSectionNgspice, FlattenedSectionGivesTheRecordOfTheLibStatement)
{
    Scratch     scratch;
    std::string library = fs::absolute(demo_library).string();
    fs::path    flat    = scratch.path() / "typical.spice";
    flowell::write_file_atomic(flat, flowell::spice::flattened_section(library, "typical"));

    std::string by_section = step_record(scratch, "lib", ".lib \"" + library + "\" typical");
    std::string flattened  = step_record(scratch, "include", ".include \"" + flat.string() + "\"");
    EXPECT_TRUE(contains(by_section, "t_half=")) << by_section;
    EXPECT_EQ(flattened, by_section);
}

TEST(ModelSectionNgspice, KitCellGivesTheSameRecordFromTheFlattenedSection)
{
    Scratch     scratch;
    std::string library = flowell::expand_environment("$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice");
    std::string netlist = flowell::expand_environment(
        "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice");

    auto by_section = kit_cell_record(scratch, "lib", ".lib \"" + library + "\" tt", netlist);
    auto flattened  = kit_cell_record(scratch, "include",
                                      ".include \"" + flowell::spice::section_file(library, "tt") + "\"", netlist);
    ASSERT_FALSE(by_section.values.empty());
    EXPECT_LT(by_section.value("v_x"), 0.01) << by_section.text();
    EXPECT_NE(by_section.value("i_kapwr"), 0.0) << by_section.text();
    EXPECT_EQ(flattened.text(), by_section.text());
}
