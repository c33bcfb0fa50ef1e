// ----------------------------------------------------------------------------
// test_config.cpp    Configuration reading and its errors
// ----------------------------------------------------------------------------
#include <gtest/gtest.h>

#include <cstdlib>
#include <filesystem>
#include <string>
#include <vector>

#include "common/error.hpp"
#include "common/files.hpp"
#include "config/config.hpp"
#include "scratch.hpp"

namespace fs = std::filesystem;

using flowell::Corner;
using flowell::read_config;

namespace {

const std::string cases     = "tests/cases/config/";
const std::string base_file = cases + "two_corners.toml";

std::string error_of(const std::string& path)
{
    try {
        read_config(path);
    } catch (const flowell::Error& error) {
        return error.what();
    }
    return "no error";
}

// 1-based line of the given occurrence of a text, or 0
int line_holding(const std::string& text, const std::string& part, int occurrence = 1)
{
    size_t at = std::string::npos;
    for (int k = 0; k < occurrence; ++k) {
        at = text.find(part, at == std::string::npos ? 0 : at + 1);
        if (at == std::string::npos)
            return 0;
    }
    int line = 1;
    for (size_t i = 0; i < at; ++i)
        if (text[i] == '\n')
            ++line;
    return line;
}

}  // namespace

// ----------------------------------------------------------------------------
// Variants of the small file
// ----------------------------------------------------------------------------

class ConfigFaults : public ::testing::Test {
protected:
    void SetUp() override
    {
        text_ = flowell::read_file(base_file);
    }

    // The first occurrence of a text replaced; the file is written to the work folder
    void replace(const std::string& from, const std::string& to)
    {
        size_t at = text_.find(from);
        ASSERT_NE(at, std::string::npos) << "the small file holds no '" << from << "'";
        text_.replace(at, from.size(), to);
    }

    // The whole line of a method setting replaced
    void set_method(const std::string& key, const std::string& value)
    {
        size_t start = text_.find("\n" + key + " ");
        ASSERT_NE(start, std::string::npos) << "the small file sets no " << key;
        size_t end = text_.find('\n', start + 1);
        text_.replace(start + 1, end - start - 1, key + " = " + value);
    }

    std::string path() const
    {
        std::string file = (folder_ / "flowell.toml").string();
        flowell::write_file_atomic(file, text_);
        return file;
    }

    // "FILE:LINE:" of the line holding a text
    std::string place(const std::string& part, int occurrence = 1) const
    {
        return (folder_ / "flowell.toml").string() + ":" + std::to_string(line_holding(text_, part, occurrence))
               + ":";
    }

    std::string error() const { return error_of(path()); }

    // the error names the setting's own line and the setting
    void expect_out_of_range(const std::string& key, const std::string& value)
    {
        set_method(key, value);
        std::string message = error();
        EXPECT_NE(message.find(place(key + " ")), std::string::npos) << message;
        EXPECT_NE(message.find("method." + key + " must be"), std::string::npos) << message;
    }

    flowell::test::ScratchFolder scratch_;
    const fs::path&              folder_ = scratch_.path();
    std::string                  text_;
};

class ConfigLimits : public ConfigFaults {};

// ----------------------------------------------------------------------------
// Valid files
// ----------------------------------------------------------------------------

TEST(Config, ProjectFileReads)
{
    flowell::Config config = read_config("config/flowell.toml");
    EXPECT_EQ(config.path, "config/flowell.toml");
    EXPECT_EQ(config.library_name, "sky130_fd_sc_hd_flowell");
    EXPECT_EQ(config.cells, (std::vector<std::string>{"sky130_fd_sc_hd__lpflow_clkbufkapwr_1",
                                                      "sky130_fd_sc_hd__lpflow_clkbufkapwr_8",
                                                      "sky130_fd_sc_hd__lpflow_clkinvkapwr_4",
                                                      "sky130_fd_sc_hd__lpflow_isobufsrc_2",
                                                      "sky130_fd_sc_hd__lpflow_inputiso1p_1",
                                                      "sky130_fd_sc_hd__lpflow_inputisolatch_1"}));

    std::vector<std::string> names;
    for (const auto& corner : config.corners)
        names.push_back(corner.name);
    EXPECT_EQ(names, (std::vector<std::string>{"tt_027C_1v80", "tt_027C_1v80_rbb0v30", "tt_027C_1v80_rbb0v35",
                                               "tt_125C_1v80", "tt_125C_1v80_rbb0v30", "tt_125C_1v80_rbb0v35"}));

    // temperature and reverse bias as the names give them
    const std::vector<double> temperatures = {27, 27, 27, 125, 125, 125};
    const std::vector<double> biases       = {0.0, 0.3, 0.35, 0.0, 0.3, 0.35};
    ASSERT_EQ(config.corners.size(), biases.size());
    for (size_t i = 0; i < config.corners.size(); ++i) {
        const Corner& corner = config.corners[i];
        EXPECT_EQ(corner.process, "tt") << corner.name;
        EXPECT_DOUBLE_EQ(corner.temperature, temperatures[i]) << corner.name;
        EXPECT_DOUBLE_EQ(corner.vpwr, 1.8) << corner.name;
        EXPECT_DOUBLE_EQ(corner.vrbb, biases[i]) << corner.name;
    }

    // the kit's model range of each device model of the cells
    ASSERT_EQ(config.device_ranges.size(), 3u);
    EXPECT_EQ(config.device_ranges[0].model, "sky130_fd_pr__nfet_01v8");
    EXPECT_DOUBLE_EQ(config.device_ranges[0].vbs_least, -1.95);
    EXPECT_DOUBLE_EQ(config.device_ranges[0].vbs_greatest, 0.3);
    EXPECT_EQ(config.device_ranges[1].model, "sky130_fd_pr__special_nfet_01v8");
    EXPECT_EQ(config.device_ranges[2].model, "sky130_fd_pr__pfet_01v8_hvt");
    EXPECT_DOUBLE_EQ(config.device_ranges[2].vbs_least, -0.1);
    EXPECT_DOUBLE_EQ(config.device_ranges[2].vbs_greatest, 1.95);
    for (const auto& range : config.device_ranges) {
        EXPECT_DOUBLE_EQ(range.vds, 1.95) << range.model;
        EXPECT_DOUBLE_EQ(range.vgs, 1.95) << range.model;
    }

    const flowell::Method& method = config.method;
    EXPECT_EQ(method.window_tries, 4);
    EXPECT_DOUBLE_EQ(method.start_ns, 0.01);
    EXPECT_DOUBLE_EQ(method.settle_ns, 0.3);
    EXPECT_DOUBLE_EQ(method.settle_ns_at_last_load, 6.0);
    EXPECT_DOUBLE_EQ(method.final_rail_pct, 0.5);
    EXPECT_EQ(method.steps_per_window, 1000);
    EXPECT_DOUBLE_EQ(method.max_step_ps, 10.0);
    EXPECT_DOUBLE_EQ(method.leakage_gmin, 1e-18);
    EXPECT_DOUBLE_EQ(method.tail_ratio, 1.1);
    EXPECT_DOUBLE_EQ(method.tail_end_ms, 1000.0);
    EXPECT_DOUBLE_EQ(method.end_tail_ratio, 1.5);
    EXPECT_EQ(method.input_load_index, 4);
    EXPECT_DOUBLE_EQ(method.input_slew_below_ns, 0.1);

    // kit paths with PDK_ROOT expanded
    for (const std::string* path : {&config.kit_header, &config.kit_netlist, &config.kit_models})
        EXPECT_EQ(path->find('$'), std::string::npos) << *path;
    EXPECT_NE(config.kit_header.find("/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"),
              std::string::npos);
}

TEST(Config, CornerLinesAreTheirHeaders)
{
    flowell::Config config = read_config(base_file);
    std::string     text   = flowell::read_file(base_file);
    ASSERT_EQ(config.corners.size(), 2u);
    EXPECT_EQ(config.corners[0].line, line_holding(text, "[[corner]]", 1));
    EXPECT_EQ(config.corners[1].line, line_holding(text, "[[corner]]", 2));
}

TEST(Config, WellBiasFollowsReverseBias)
{
    flowell::Config config = read_config(base_file);
    const Corner&   biased = config.corner("tt_125C_1v80_rbb0v30");
    EXPECT_NEAR(biased.vpb(), 2.1, 1e-12);
    EXPECT_NEAR(biased.vnb(), -0.3, 1e-12);
    EXPECT_DOUBLE_EQ(biased.kapwr(), 1.8);
    EXPECT_DOUBLE_EQ(biased.vgnd(), 0.0);

    const Corner& unbiased = config.corner("tt_027C_1v80");
    EXPECT_DOUBLE_EQ(unbiased.vpb(), 1.8);
    EXPECT_DOUBLE_EQ(unbiased.vnb(), 0.0);
}

TEST(Config, UnknownCornerNameFails)
{
    flowell::Config config = read_config(base_file);
    try {
        config.corner("ff_n40C_1v95");
        FAIL() << "no error";
    } catch (const flowell::Error& error) {
        std::string message = error.what();
        EXPECT_NE(message.find(base_file), std::string::npos) << message;
        EXPECT_NE(message.find("ff_n40C_1v95"), std::string::npos) << message;
    }
}

// ----------------------------------------------------------------------------
// Missing and garbled files
// ----------------------------------------------------------------------------

TEST(Config, MissingFileFails)
{
    std::string message = error_of(cases + "absent.toml");
    EXPECT_NE(message.find(cases + "absent.toml"), std::string::npos) << message;
}

TEST(Config, GarbledFileFails)
{
    std::string path    = cases + "unclosed_string.toml";
    std::string message = error_of(path);
    int         line    = line_holding(flowell::read_file(path), "name  = ");
    EXPECT_NE(message.find(path + ":" + std::to_string(line) + ":"), std::string::npos) << message;
}

// ----------------------------------------------------------------------------
// Unknown keys
// ----------------------------------------------------------------------------

TEST_F(ConfigFaults, UnknownTopLevelKeyFails)
{
    replace("[kit]\n", "flavour = \"lp\"\n\n[kit]\n");
    std::string message = error();
    EXPECT_NE(message.find(place("flavour")), std::string::npos) << message;
    EXPECT_NE(message.find("unknown key flavour"), std::string::npos) << message;
}

TEST_F(ConfigFaults, UnknownKitKeyFails)
{
    replace("[kit]\n", "[kit]\nliberty = \"/opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/lib/all.lib\"\n");
    std::string message = error();
    EXPECT_NE(message.find(place("liberty =")), std::string::npos) << message;
    EXPECT_NE(message.find("kit has an unknown key liberty"), std::string::npos) << message;
}

TEST_F(ConfigFaults, UnknownLibraryKeyFails)
{
    replace("[library]\n", "[library]\nprefix = \"sky130_fd_sc_hd__\"\n");
    std::string message = error();
    EXPECT_NE(message.find(place("prefix =")), std::string::npos) << message;
    EXPECT_NE(message.find("library has an unknown key prefix"), std::string::npos) << message;
}

TEST_F(ConfigFaults, UnknownMethodKeyFails)
{
    replace("[method]\n", "[method]\nwindow_retries = 3\n");
    std::string message = error();
    EXPECT_NE(message.find(place("window_retries")), std::string::npos) << message;
    EXPECT_NE(message.find("method has an unknown key window_retries"), std::string::npos) << message;
}

TEST_F(ConfigFaults, UnknownCornerKeyFails)
{
    replace("vrbb    = 0.3\n", "vrbb    = 0.3\nvnb     = -0.3\n");
    std::string message = error();
    EXPECT_NE(message.find(place("vnb     =")), std::string::npos) << message;
    EXPECT_NE(message.find("corner has an unknown key vnb"), std::string::npos) << message;
}

// ----------------------------------------------------------------------------
// Missing keys
// ----------------------------------------------------------------------------

TEST_F(ConfigFaults, MissingKitKeyFails)
{
    replace("models  = \"/opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice\"\n", "");
    std::string message = error();
    EXPECT_NE(message.find(place("[kit]")), std::string::npos) << message;
    EXPECT_NE(message.find("kit has no key models"), std::string::npos) << message;
}

TEST_F(ConfigFaults, MissingMethodKeyFails)
{
    replace("leakage_gmin           = 1e-15\n", "");
    std::string message = error();
    EXPECT_NE(message.find(place("[method]")), std::string::npos) << message;
    EXPECT_NE(message.find("method has no key leakage_gmin"), std::string::npos) << message;
}

TEST_F(ConfigFaults, MissingTailKeyFails)
{
    for (const char* line : {"tail_ratio             = 1.1\n", "tail_end_ms            = 1000.0\n",
                             "end_tail_ratio         = 1.5\n"}) {
        SetUp();
        replace(line, "");
        std::string key     = std::string(line).substr(0, std::string(line).find(' '));
        std::string message = error();
        EXPECT_NE(message.find(place("[method]")), std::string::npos) << message;
        EXPECT_NE(message.find("method has no key " + key), std::string::npos) << message;
    }
}

TEST_F(ConfigFaults, TextForTailRatioFails)
{
    set_method("tail_ratio", "\"1.1\"");
    std::string message = error();
    EXPECT_NE(message.find(place("tail_ratio")), std::string::npos) << message;
    EXPECT_NE(message.find("method.tail_ratio must be a number"), std::string::npos) << message;
}

TEST_F(ConfigFaults, MissingCornerKeyFails)
{
    replace("vrbb    = 0.3\n", "");
    std::string message = error();
    EXPECT_NE(message.find(place("[[corner]]", 2)), std::string::npos) << message;
    EXPECT_NE(message.find("corner has no key vrbb"), std::string::npos) << message;
}

TEST_F(ConfigFaults, MissingLibraryTableFails)
{
    replace("[library]\nname  = \"sky130_fd_sc_hd_flowell\"\ncells = [\"sky130_fd_sc_hd__lpflow_clkinvkapwr_4\"]\n",
            "");
    std::string message = error();
    EXPECT_NE(message.find(path() + ":"), std::string::npos) << message;
    EXPECT_NE(message.find("no key library"), std::string::npos) << message;
}

TEST_F(ConfigFaults, NoCornerTablesFail)
{
    text_.erase(text_.find("[[corner]]"));
    std::string message = error();
    EXPECT_NE(message.find(path()), std::string::npos) << message;
    EXPECT_NE(message.find("[[corner]]"), std::string::npos) << message;
}

// ----------------------------------------------------------------------------
// Value types
// ----------------------------------------------------------------------------

TEST_F(ConfigFaults, TextForCornerNumberFails)
{
    replace("temp    = 125", "temp    = \"125\"");
    std::string message = error();
    EXPECT_NE(message.find(place("temp    = \"125\"")), std::string::npos) << message;
    EXPECT_NE(message.find("corner.temp must be a number"), std::string::npos) << message;
}

TEST_F(ConfigFaults, TextForMethodNumberFails)
{
    set_method("window_tries", "\"3\"");
    std::string message = error();
    EXPECT_NE(message.find(place("window_tries")), std::string::npos) << message;
    EXPECT_NE(message.find("method.window_tries must be a number"), std::string::npos) << message;
}

TEST_F(ConfigFaults, NumberForCornerNameFails)
{
    replace("name    = \"tt_125C_1v80_rbb0v30\"", "name    = 125");
    std::string message = error();
    EXPECT_NE(message.find(place("name    = 125")), std::string::npos) << message;
    EXPECT_NE(message.find("corner.name must be a string"), std::string::npos) << message;
}

TEST_F(ConfigFaults, NumberForKitPathFails)
{
    replace("netlist = \"/opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice\"", "netlist = 130");
    std::string message = error();
    EXPECT_NE(message.find(place("netlist = 130")), std::string::npos) << message;
    EXPECT_NE(message.find("kit.netlist must be a string"), std::string::npos) << message;
}

TEST_F(ConfigFaults, NumberForLibraryNameFails)
{
    replace("name  = \"sky130_fd_sc_hd_flowell\"", "name  = 130");
    std::string message = error();
    EXPECT_NE(message.find(place("name  = 130")), std::string::npos) << message;
    EXPECT_NE(message.find("library.name must be a string"), std::string::npos) << message;
}

TEST_F(ConfigFaults, NumberInCellListFails)
{
    replace("cells = [\"sky130_fd_sc_hd__lpflow_clkinvkapwr_4\"]",
            "cells = [\"sky130_fd_sc_hd__lpflow_clkinvkapwr_4\", 4]");
    std::string message = error();
    EXPECT_NE(message.find(place("cells =")), std::string::npos) << message;
    EXPECT_NE(message.find("library.cells"), std::string::npos) << message;
}

TEST_F(ConfigFaults, CellNameForCellListFails)
{
    replace("cells = [\"sky130_fd_sc_hd__lpflow_clkinvkapwr_4\"]", "cells = \"sky130_fd_sc_hd__lpflow_clkinvkapwr_4\"");
    std::string message = error();
    EXPECT_NE(message.find(place("cells =")), std::string::npos) << message;
    EXPECT_NE(message.find("library.cells must be a list"), std::string::npos) << message;
}

// ----------------------------------------------------------------------------
// Corners and kit paths
// ----------------------------------------------------------------------------

TEST_F(ConfigFaults, CornerNamedTwiceFails)
{
    replace("name    = \"tt_125C_1v80_rbb0v30\"", "name    = \"tt_027C_1v80\"");
    std::string message = error();
    EXPECT_NE(message.find(place("[[corner]]", 2)), std::string::npos) << message;
    EXPECT_NE(message.find("corner tt_027C_1v80 is named twice"), std::string::npos) << message;
}

TEST_F(ConfigFaults, UnsetVariableInKitPathFails)
{
    ::unsetenv("NOKIT_ROOT");
    replace("header  = \"/opt/pdk", "header  = \"$NOKIT_ROOT");
    std::string message = error();
    EXPECT_NE(message.find(place("header  =")), std::string::npos) << message;
    EXPECT_NE(message.find("NOKIT_ROOT"), std::string::npos) << message;
}

TEST_F(ConfigFaults, SetVariableInKitPathExpands)
{
    ::setenv("FLOWELL_TEST_KIT_ROOT", "/opt/pdk", 1);
    replace("models  = \"/opt/pdk", "models  = \"${FLOWELL_TEST_KIT_ROOT}");
    flowell::Config config = read_config(path());
    ::unsetenv("FLOWELL_TEST_KIT_ROOT");
    EXPECT_EQ(config.kit_models, "/opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice");
}

// ----------------------------------------------------------------------------
// Method limits
// ----------------------------------------------------------------------------

TEST_F(ConfigLimits, WindowTriesOfZeroFails)
{
    expect_out_of_range("window_tries", "0");
}

TEST_F(ConfigLimits, WindowTriesOfOnePasses)
{
    set_method("window_tries", "1");
    EXPECT_EQ(read_config(path()).method.window_tries, 1);
}

TEST_F(ConfigLimits, StepsPerWindowOfNineFails)
{
    expect_out_of_range("steps_per_window", "9");
}

TEST_F(ConfigLimits, StepsPerWindowOfTenPasses)
{
    set_method("steps_per_window", "10");
    EXPECT_EQ(read_config(path()).method.steps_per_window, 10);
}

TEST_F(ConfigLimits, SettleOfZeroFails)
{
    expect_out_of_range("settle_ns", "0");
}

TEST_F(ConfigLimits, SettleOfOneFemtosecondPasses)
{
    set_method("settle_ns", "1e-6");
    EXPECT_DOUBLE_EQ(read_config(path()).method.settle_ns, 1e-6);
}

TEST_F(ConfigLimits, MaxStepOfZeroFails)
{
    expect_out_of_range("max_step_ps", "0");
}

TEST_F(ConfigLimits, MaxStepOfOneFemtosecondPasses)
{
    set_method("max_step_ps", "1e-3");
    EXPECT_DOUBLE_EQ(read_config(path()).method.max_step_ps, 1e-3);
}

TEST_F(ConfigLimits, LeakageGminOfZeroFails)
{
    expect_out_of_range("leakage_gmin", "0");
}

TEST_F(ConfigLimits, SmallLeakageGminPasses)
{
    set_method("leakage_gmin", "1e-30");
    EXPECT_DOUBLE_EQ(read_config(path()).method.leakage_gmin, 1e-30);
}

TEST_F(ConfigLimits, InputLoadIndexOfZeroFails)
{
    expect_out_of_range("input_load_index", "0");
}

TEST_F(ConfigLimits, InputLoadIndexOfOnePasses)
{
    set_method("input_load_index", "1");
    EXPECT_EQ(read_config(path()).method.input_load_index, 1);
}

TEST_F(ConfigLimits, InputSlewBoundOfZeroFails)
{
    expect_out_of_range("input_slew_below_ns", "0");
}

TEST_F(ConfigLimits, SmallInputSlewBoundPasses)
{
    set_method("input_slew_below_ns", "1e-6");
    EXPECT_DOUBLE_EQ(read_config(path()).method.input_slew_below_ns, 1e-6);
}

TEST_F(ConfigLimits, StartOfZeroFails)
{
    expect_out_of_range("start_ns", "0");
}

TEST_F(ConfigLimits, SmallStartPasses)
{
    set_method("start_ns", "1e-6");
    EXPECT_DOUBLE_EQ(read_config(path()).method.start_ns, 1e-6);
}

TEST_F(ConfigLimits, NegativeSettleAtLastLoadFails)
{
    expect_out_of_range("settle_ns_at_last_load", "-0.001");
}

TEST_F(ConfigLimits, SettleAtLastLoadOfZeroPasses)
{
    set_method("settle_ns_at_last_load", "0.0");
    EXPECT_DOUBLE_EQ(read_config(path()).method.settle_ns_at_last_load, 0.0);
}

TEST_F(ConfigLimits, FinalRailOfZeroFails)
{
    expect_out_of_range("final_rail_pct", "0");
}

TEST_F(ConfigLimits, SmallFinalRailPasses)
{
    set_method("final_rail_pct", "1e-6");
    EXPECT_DOUBLE_EQ(read_config(path()).method.final_rail_pct, 1e-6);
}

TEST_F(ConfigLimits, FinalRailAtTheSlewThresholdFails)
{
    expect_out_of_range("final_rail_pct", "20");
}

TEST_F(ConfigLimits, FinalRailJustInsideTheSlewThresholdPasses)
{
    set_method("final_rail_pct", "19.99");
    EXPECT_DOUBLE_EQ(read_config(path()).method.final_rail_pct, 19.99);
}

TEST_F(ConfigLimits, FractionalWindowTriesFails)
{
    expect_out_of_range("window_tries", "1.5");
}

TEST_F(ConfigLimits, FractionalLoadIndexFails)
{
    expect_out_of_range("input_load_index", "2.5");
}

TEST_F(ConfigLimits, FractionalStepsPerWindowFails)
{
    expect_out_of_range("steps_per_window", "1000.5");
}

TEST_F(ConfigLimits, TailRatioOfOneFails)
{
    expect_out_of_range("tail_ratio", "1.0");
}

TEST_F(ConfigLimits, TailRatioJustAboveOnePasses)
{
    set_method("tail_ratio", "1.001");
    EXPECT_DOUBLE_EQ(read_config(path()).method.tail_ratio, 1.001);
}

TEST_F(ConfigLimits, TailRatioOfTwoFails)
{
    expect_out_of_range("tail_ratio", "2.0");
}

TEST_F(ConfigLimits, TailRatioJustBelowTwoPasses)
{
    set_method("tail_ratio", "1.999");
    EXPECT_DOUBLE_EQ(read_config(path()).method.tail_ratio, 1.999);
}

TEST_F(ConfigLimits, EndTailRatioOfOneFails)
{
    expect_out_of_range("end_tail_ratio", "1.0");
}

TEST_F(ConfigLimits, EndTailRatioJustAboveOnePasses)
{
    set_method("end_tail_ratio", "1.001");
    EXPECT_DOUBLE_EQ(read_config(path()).method.end_tail_ratio, 1.001);
}

TEST_F(ConfigLimits, EndTailRatioOfTenFails)
{
    expect_out_of_range("end_tail_ratio", "10.0");
}

TEST_F(ConfigLimits, EndTailRatioJustBelowTenPasses)
{
    set_method("end_tail_ratio", "9.999");
    EXPECT_DOUBLE_EQ(read_config(path()).method.end_tail_ratio, 9.999);
}

TEST_F(ConfigLimits, TailEndOfZeroFails)
{
    expect_out_of_range("tail_end_ms", "0");
}

TEST_F(ConfigLimits, SmallTailEndPasses)
{
    set_method("tail_end_ms", "1e-6");
    EXPECT_DOUBLE_EQ(read_config(path()).method.tail_end_ms, 1e-6);
}

// ----------------------------------------------------------------------------
// Device ranges
// ----------------------------------------------------------------------------

class ConfigRanges : public ConfigFaults {
protected:
    void add_range(const std::string& body)
    {
        text_ += "\n[[device_range]]\n" + body;
    }

    // the error names the line of a text and says why
    void expect_error(const std::string& part, const std::string& why)
    {
        std::string message = error();
        EXPECT_NE(message.find(place(part)), std::string::npos) << message;
        EXPECT_NE(message.find(why), std::string::npos) << message;
    }

    const std::string nfet = "model = \"sky130_fd_pr__nfet_01v8\"\n";
};

TEST_F(ConfigRanges, NoRangeGivenReadsAsNone)
{
    EXPECT_TRUE(read_config(path()).device_ranges.empty());
}

TEST_F(ConfigRanges, RangeReads)
{
    add_range(nfet + "vbs = [-1.95, 0.3]\nvds = 1.95\nvgs = 1.9\n");
    auto ranges = read_config(path()).device_ranges;
    ASSERT_EQ(ranges.size(), 1u);
    EXPECT_EQ(ranges[0].model, "sky130_fd_pr__nfet_01v8");
    EXPECT_DOUBLE_EQ(ranges[0].vbs_least, -1.95);
    EXPECT_DOUBLE_EQ(ranges[0].vbs_greatest, 0.3);
    EXPECT_DOUBLE_EQ(ranges[0].vds, 1.95);
    EXPECT_DOUBLE_EQ(ranges[0].vgs, 1.9);
}

TEST_F(ConfigRanges, GreatestVbsFirstFails)
{
    add_range(nfet + "vbs = [0.3, -1.95]\nvds = 1.95\nvgs = 1.95\n");
    expect_error("vbs = [0.3", "must give its least value first");
}

TEST_F(ConfigRanges, OneVbsValueFails)
{
    add_range(nfet + "vbs = [-1.95]\nvds = 1.95\nvgs = 1.95\n");
    expect_error("vbs = [-1.95]", "a list of two numbers");
}

TEST_F(ConfigRanges, TextInVbsFails)
{
    add_range(nfet + "vbs = [\"-1.95\", 0.3]\nvds = 1.95\nvgs = 1.95\n");
    expect_error("vbs = [\"", "a list of two numbers");
}

TEST_F(ConfigRanges, ZeroVdsFails)
{
    add_range(nfet + "vbs = [-1.95, 0.3]\nvds = 0\nvgs = 1.95\n");
    expect_error("vds = 0", "device_range.vds of sky130_fd_pr__nfet_01v8 must be a magnitude above 0");
}

TEST_F(ConfigRanges, NegativeVgsFails)
{
    add_range(nfet + "vbs = [-1.95, 0.3]\nvds = 1.95\nvgs = -1.95\n");
    expect_error("vgs = -1.95", "device_range.vgs of sky130_fd_pr__nfet_01v8 must be a magnitude above 0");
}

TEST_F(ConfigRanges, MissingVgsFails)
{
    add_range(nfet + "vbs = [-1.95, 0.3]\nvds = 1.95\n");
    EXPECT_NE(error().find("device_range has no key vgs"), std::string::npos) << error();
}

TEST_F(ConfigRanges, UnknownKeyFails)
{
    add_range(nfet + "vbs = [-1.95, 0.3]\nvds = 1.95\nvgs = 1.95\nvsb = 1\n");
    expect_error("vsb = 1", "device_range has an unknown key vsb");
}

TEST_F(ConfigRanges, ModelGivenTwiceFails)
{
    add_range(nfet + "vbs = [-1.95, 0.3]\nvds = 1.95\nvgs = 1.95\n");
    add_range(nfet + "vbs = [-1.9, 0.3]\nvds = 1.95\nvgs = 1.95\n");
    std::string message = error();
    EXPECT_NE(message.find(place("[[device_range]]", 2)), std::string::npos) << message;
    EXPECT_NE(message.find("device_range of sky130_fd_pr__nfet_01v8 is given twice"), std::string::npos) << message;
}

TEST_F(ConfigRanges, PlainTableFails)
{
    text_ += "\n[device_range]\n" + nfet;
    expect_error("[device_range]", "must be a list of [[device_range]] tables");
}
