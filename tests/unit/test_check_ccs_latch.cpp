// ----------------------------------------------------------------------------
// test_check_ccs_latch.cpp    CCS readback and playback of the latch
// ----------------------------------------------------------------------------
#include <gtest/gtest.h>

#include <filesystem>
#include <sstream>
#include <string>

#include "check/ccs.hpp"
#include "check/playback.hpp"
#include "common/error.hpp"
#include "common/files.hpp"
#include "liberty/parser.hpp"
#include "one_corner_config.hpp"
#include "scratch.hpp"

namespace fs = std::filesystem;

using flowell::Error;
using flowell::liberty::Group;

namespace {

const std::string cell_name   = "sky130_fd_sc_hd__lpflow_inputisolatch_1";
const std::string corner_name = "tt_027C_1v80";
const std::string fixture     = "tests/cases/check/ccs_inputisolatch_1.lib";

// The enable arc's group kind
const std::string enable_kind = "related_pin : \"SLEEP_B\";\n"
                                "                timing_sense : \"non_unate\";\n"
                                "                timing_type : \"rising_edge\";\n";

bool contains(const std::string& text, const std::string& part)
{
    return text.find(part) != std::string::npos;
}

std::string fixture_text()
{
    return flowell::read_file(fixture);
}

// The text with its one occurrence of from replaced
std::string replaced(const std::string& text, const std::string& from, const std::string& to)
{
    size_t at = text.find(from);
    EXPECT_NE(at, std::string::npos) << from;
    EXPECT_EQ(text.find(from, at + 1), std::string::npos) << from;
    if (at == std::string::npos)
        return text;
    return text.substr(0, at) + to + text.substr(at + from.size());
}

// The text with the enable arc's output_current_rise and _fall groups swapped
std::string enable_edges_swapped(const std::string& text)
{
    size_t      at   = text.find("related_pin : \"SLEEP_B\";");
    std::string head = text.substr(0, at), tail = text.substr(at);
    tail = replaced(tail, "output_current_rise", "output_current_swap");
    tail = replaced(tail, "output_current_fall", "output_current_rise");
    tail = replaced(tail, "output_current_swap", "output_current_fall");
    return head + tail;
}

Group library_of(const std::string& text)
{
    return flowell::liberty::parse(text, fixture);
}

std::string kind_error(const std::string& text, const std::string& related_pin, const std::string& type,
                       const std::string& sense)
{
    Group library = library_of(text);
    try {
        flowell::check::check_timing_kind(
            flowell::check::timing_group(library.group("cell", cell_name), related_pin, "Q"), type, sense, "case");
    } catch (const Error& error) {
        return error.what();
    }
    return "no error";
}

class LatchPlaybackFolder {
public:
    LatchPlaybackFolder()
    {
        options.config_path    = (scratch_.path() / "flowell.toml").string();
        options.decks_folder   = "decks";
        options.library_folder = (scratch_.path() / "lib").string();
        options.run_folder     = (scratch_.path() / "run").string();
        options.pending_path   = (scratch_.path() / "pending").string();
        flowell::write_file_atomic(options.config_path,
                                   flowell::test::one_corner_config(cell_name, corner_name, "27", "0.0"));
        flowell::write_file_atomic(options.pending_path,
                                   "ccs:receiver_capacitance:" + cell_name + "/*    left out in the test\n");
    }

    fs::path library_path() const
    {
        return fs::path(options.library_folder) / corner_name / ("sky130_fd_sc_hd_flowell__" + corner_name + ".lib");
    }

    void write_library(const std::string& text) const { flowell::write_file_atomic(library_path(), text); }

    std::string check_error() const
    {
        try {
            flowell::check::playback_check(options, cell_name);
        } catch (const Error& error) {
            return error.what();
        }
        return "no error";
    }

    flowell::check::CheckOptions options;

private:
    flowell::test::ScratchFolder scratch_;
};

}  // namespace

// ----------------------------------------------------------------------------
// Reading the enable arc
// ----------------------------------------------------------------------------

TEST(LatchCcsRead, EnableArcIsReadAsRisingEdgeAndNonUnate)
{
    Group library = library_of(fixture_text());
    const Group& cell = library.group("cell", cell_name);
    EXPECT_NO_THROW(flowell::check::check_timing_kind(flowell::check::timing_group(cell, "SLEEP_B", "Q"),
                                                      "rising_edge", "non_unate", "case"));
    EXPECT_NO_THROW(flowell::check::check_timing_kind(flowell::check::timing_group(cell, "D", "Q"),
                                                      "combinational", "positive_unate", "case"));
}

TEST(LatchCcsRead, EachEdgeReadsItsOwnGroupBesideItsOwnDelays)
{
    Group library = library_of(fixture_text());
    const Group& cell = library.group("cell", cell_name);
    for (bool rising : {true, false}) {
        auto edge = flowell::check::read_edge_currents(library, cell, "SLEEP_B", "Q", rising, corner_name);
        EXPECT_EQ(edge.arc, "SLEEP_B>Q");
        EXPECT_EQ(edge.rising, rising);
        ASSERT_EQ(edge.vectors.size(), 3u);
        EXPECT_DOUBLE_EQ(edge.delay.values(0, 2), rising ? 1.33722 : 0.809641);
        for (const auto& vector : edge.vectors)
            for (double current : vector.currents)
                EXPECT_EQ(current > 0, rising) << "load " << vector.load << " current " << current;
    }
}

TEST(LatchCcsRead, EnableGroupOfAnotherKindFails)
{
    std::string text = fixture_text();
    std::string combinational = replaced(text, "timing_type : \"rising_edge\";", "timing_type : \"combinational\";");
    std::string error = kind_error(combinational, "SLEEP_B", "rising_edge", "non_unate");
    EXPECT_TRUE(contains(error, "has timing_type combinational, but the arc is rising_edge")) << error;

    std::string falling = replaced(text, "timing_type : \"rising_edge\";", "timing_type : \"falling_edge\";");
    error = kind_error(falling, "SLEEP_B", "rising_edge", "non_unate");
    EXPECT_TRUE(contains(error, "has timing_type falling_edge")) << error;

    std::string unate = replaced(text, "timing_sense : \"non_unate\";", "timing_sense : \"positive_unate\";");
    error = kind_error(unate, "SLEEP_B", "rising_edge", "non_unate");
    EXPECT_TRUE(contains(error, "has timing_sense positive_unate, but the arc is non_unate")) << error;

    // the data arc is no enable arc
    error = kind_error(text, "D", "rising_edge", "non_unate");
    EXPECT_TRUE(contains(error, "has timing_type combinational, but the arc is rising_edge")) << error;
}

TEST(LatchCcsRead, MissingOrRepeatedKindFails)
{
    std::string text    = fixture_text();
    std::string missing = replaced(text, enable_kind, "related_pin : \"SLEEP_B\";\n"
                                                      "                timing_type : \"rising_edge\";\n");
    EXPECT_TRUE(contains(kind_error(missing, "SLEEP_B", "rising_edge", "non_unate"), "has no timing_sense"));

    std::string twice = replaced(text, enable_kind, enable_kind + "                timing_type : \"rising_edge\";\n");
    EXPECT_TRUE(contains(kind_error(twice, "SLEEP_B", "rising_edge", "non_unate"), "has timing_type twice"));

    std::string empty = replaced(text, enable_kind, "related_pin : \"SLEEP_B\";\n"
                                                    "                timing_sense : \"non_unate\";\n"
                                                    "                timing_type : \"\";\n");
    EXPECT_TRUE(contains(kind_error(empty, "SLEEP_B", "rising_edge", "non_unate"), "but the arc is rising_edge"));
}

// The library is read before any simulation, so this fails without ngspice
TEST(LatchPlaybackLibrary, EnableArcWrittenAsCombinationalFailsNamingTheFile)
{
    LatchPlaybackFolder folder;
    folder.write_library(replaced(fixture_text(), "timing_type : \"rising_edge\";", "timing_type : \"combinational\";"));
    std::string error = folder.check_error();
    EXPECT_TRUE(contains(error, folder.library_path().string())) << error;
    EXPECT_TRUE(contains(error, "arc SLEEP_B>Q corner tt_027C_1v80")) << error;
    EXPECT_TRUE(contains(error, "has timing_type combinational, but the arc is rising_edge")) << error;
}

TEST(LatchPlaybackLibrary, PinWithoutReceiverGroupOrPendingRowFails)
{
    LatchPlaybackFolder folder;
    flowell::write_file_atomic(folder.options.pending_path,
                               "ccs:receiver_capacitance:" + cell_name + "/D/*    left out in the test\n");
    folder.write_library(fixture_text());
    std::string error = folder.check_error();
    EXPECT_TRUE(contains(error, "pin SLEEP_B has no receiver_capacitance")) << error;
}

// ----------------------------------------------------------------------------
// Through ngspice
// ----------------------------------------------------------------------------

// Both arcs' vectors play back; the enable arc's two edges both have SLEEP_B
// rising, and each vector must stand in the group of its own output edge
TEST(LatchPlaybackNgspice, EveryVectorOfBothArcsPlaysBack)
{
    LatchPlaybackFolder folder;
    folder.write_library(fixture_text());
    auto report = flowell::check::playback_check(folder.options, cell_name);
    ASSERT_EQ(report.vectors.size(), 12u);
    for (const auto& result : report.vectors)
        EXPECT_TRUE(result.pass()) << result.place.arc << (result.place.rising ? " rise" : " fall") << " load "
                                   << result.place.load << ": delay error " << result.delay_error() * 1e12
                                   << " ps, charge error " << result.charge_error_pct << "%";
    EXPECT_EQ(report.left_out.size(), 2u);
    std::ostringstream out;
    EXPECT_TRUE(flowell::check::print_report(report, out)) << out.str();
}

TEST(LatchPlaybackNgspice, EnableEdgesSwappedNeverCrossTheirThreshold)
{
    LatchPlaybackFolder folder;
    folder.write_library(enable_edges_swapped(fixture_text()));
    auto report = flowell::check::playback_check(folder.options, cell_name);
    ASSERT_EQ(report.vectors.size(), 12u);
    for (const auto& result : report.vectors) {
        bool enable = result.place.arc == "SLEEP_B>Q";
        EXPECT_EQ(result.pass(), !enable) << result.place.arc << " load " << result.place.load;
        if (enable) {
            EXPECT_FALSE(result.crossed) << result.place.load;
        }
    }
    std::ostringstream out;
    EXPECT_FALSE(flowell::check::print_report(report, out));
    EXPECT_TRUE(contains(out.str(), "SLEEP_B>Q rise: 3 vectors, no vector crossed its threshold")) << out.str();
}
