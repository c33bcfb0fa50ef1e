// ----------------------------------------------------------------------------
// test_check_energy.cpp    Energy check of written internal_power tables
// ----------------------------------------------------------------------------
#include <gtest/gtest.h>

#include <cmath>
#include <cstdlib>
#include <filesystem>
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
#include "flow/characterise.hpp"
#include "flow/plan.hpp"
#include "liberty/kit.hpp"
#include "liberty/parser.hpp"
#include "one_corner_config.hpp"
#include "scratch.hpp"
#include "spice/records.hpp"
#include "spice/session.hpp"

namespace fs = std::filesystem;

using flowell::Config;
using flowell::Error;
using flowell::check::CheckOptions;
using flowell::check::CheckRow;
using flowell::check::EdgeEnergies;
using flowell::check::EdgeLevels;
using flowell::check::PowerPoint;
using flowell::liberty::Group;
using flowell::spice::Record;

namespace {

const std::string cell_name   = "sky130_fd_sc_hd__lpflow_clkbufkapwr_1";
const std::string corner_name = "tt_027C_1v80_rbb0v60";
const std::string library     = "sky130_fd_sc_hd_flowell__" + corner_name;

// ----------------------------------------------------------------------------
// Liberty texts
// ----------------------------------------------------------------------------

// 3 slews by 4 loads; neighbouring entries differ by more than 2%, and the
// middle point is row 1, column 2 (0.2 ns, 0.05 pF)
const std::string case_slews     = "0.01, 0.2, 1.5";
const std::string case_loads     = "0.001, 0.01, 0.05, 0.13";
const std::string case_rise_rows = R"("0.011, 0.012, 0.013, 0.014", "0.021, 0.022, 0.023, 0.024", "0.031, 0.032, 0.033, 0.034")";
const std::string case_fall_rows = R"("0.0165, 0.018, 0.0195, 0.021", "0.0315, 0.033, 0.0345, 0.036", "0.0465, 0.048, 0.0495, 0.051")";
const double      rise_middle    = 0.023;
const double      fall_middle    = 0.0345;

struct LibraryParts {
    std::string slews     = case_slews;
    std::string loads     = case_loads;
    std::string rise_rows = case_rise_rows;
    std::string fall_rows = case_fall_rows;
};

std::string table_text(const std::string& type, const std::string& index_1, const std::string& index_2,
                       const std::string& rows)
{
    return "                " + type + " (\"flowell_power\") {\n"
           "                    index_1 (\"" + index_1 + "\");\n"
           "                    index_2 (\"" + index_2 + "\");\n"
           "                    values (" + rows + ");\n"
           "                }\n";
}

std::string library_text(const LibraryParts& parts = LibraryParts())
{
    return "library (\"" + library + "\") {\n"
           "    capacitive_load_unit (1.0, \"pf\");\n"
           "    power_lut_template (\"flowell_power\") {\n"
           "        variable_1 : input_transition_time;\n"
           "        variable_2 : total_output_net_capacitance;\n"
           "    }\n"
           "    cell (\"" + cell_name + "\") {\n"
           "        pin (\"A\") {\n"
           "            direction : input;\n"
           "        }\n"
           "        pin (\"X\") {\n"
           "            direction : output;\n"
           "            internal_power () {\n"
           "                related_pin : \"A\";\n"
           + table_text("rise_power", parts.slews, parts.loads, parts.rise_rows)
           + table_text("fall_power", parts.slews, parts.loads, parts.fall_rows)
           + "            }\n"
             "        }\n"
             "    }\n"
             "}\n";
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

Group cell_of(const std::string& text)
{
    Group parsed = flowell::liberty::parse(text, "energy_case.lib");
    return parsed.group("cell", cell_name);
}

std::vector<CheckRow> rows_of(const std::string& text, const EdgeEnergies& simulated)
{
    return flowell::check::energy_rows(cell_of(text), corner_name, "A", "X", simulated);
}

std::string rows_error(const std::string& text)
{
    try {
        rows_of(text, {rise_middle, fall_middle});
    } catch (const Error& error) {
        return error.what();
    }
    return "no error";
}

bool contains(const std::string& text, const std::string& part)
{
    return text.find(part) != std::string::npos;
}

// ----------------------------------------------------------------------------
// Configuration of one corner
// ----------------------------------------------------------------------------

std::string config_text()
{
    return flowell::test::one_corner_config(cell_name, corner_name, "27", "0.6");
}

// A scratch folder holding the configuration, and the library once written
class CheckFolder {
public:
    CheckFolder()
    {
        options.config_path    = (scratch_.path() / "flowell.toml").string();
        options.decks_folder   = "decks";
        options.library_folder = (scratch_.path() / "lib").string();
        options.run_folder     = (scratch_.path() / "run").string();
        flowell::write_file_atomic(options.config_path, config_text());
    }

    fs::path library_path() const { return fs::path(options.library_folder) / corner_name / (library + ".lib"); }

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

    CheckOptions options;

private:
    flowell::test::ScratchFolder scratch_;
};

// ----------------------------------------------------------------------------
// Records
// ----------------------------------------------------------------------------

// Levels of a rising output at 1.8 V rails, the input falling
EdgeLevels rising_levels()
{
    EdgeLevels levels;
    levels.input_start  = 1.8;
    levels.input_end    = 0.0;
    levels.input_swing  = 1.8;
    levels.output_start = 0.0;
    levels.output_end   = 1.8;
    levels.output_swing = 1.8;
    return levels;
}

Record settled_record()
{
    Record record;
    record.block  = corner_name;
    record.id     = "rise";
    record.status = "ok";
    record.values = {{"e_internal", 2.0e-15}, {"t50", 4.0e-10}, {"window", 1.5e-9}, {"p_start", 8e-12},
                     {"p_end", 8e-12}, {"v_start", 0.0}, {"v_end", 1.8}, {"v_in_start", 1.8}, {"v_in_end", 0.0},
                     {"end_off", 1e-5}, {"tail_off", 0.0}, {"t_settled", 1.5e-9}, {"e_tail", 0.0},
                     {"v_final", 1.8}, {"start_off", 0.0}, {"start_node", 0.0}, {"hold_drift", 0.0}};
    return record;
}

// A node 0.4 V from its static level at the window's end, and its tail to 1 ms
Record tail_record()
{
    Record record = settled_record();
    record.values["end_off"]   = 0.4;
    record.values["tail_off"]  = 3e-6;
    record.values["t_settled"] = 1e-3;
    record.values["e_tail"]    = 0.5e-15;
    return record;
}

std::string record_error(const Record& record)
{
    try {
        flowell::check::edge_energy(record, rising_levels());
    } catch (const Error& error) {
        return error.what();
    }
    return "no error";
}

// ----------------------------------------------------------------------------
// Logs in place of ngspice
// ----------------------------------------------------------------------------

// A record line of a settled edge at 1.8 V rails, with its energy in joules
std::string record_line(const std::string& id, double energy)
{
    bool rising = id == "rise";
    return fmt::format("flowell POINT block={} id={} status=ok e_internal={:g} e_supplies=1e-13 e_leakage=1e-20 "
                       "e_tail=0 e_load=0 p_start=8e-12 p_end=8e-12 t50=4e-10 window=2.5e-09 v_start={} v_end={} "
                       "v_in_start={} v_in_end={} end_off=1e-05 tail_off=0 t_settled=2.5e-09 v_final={} start_off=0 "
                       "start_node=0 hold_drift=0\n",
                       corner_name, id, energy, rising ? 0 : 1.8, rising ? 1.8 : 0, rising ? 0 : 1.8,
                       rising ? 1.8 : 0, rising ? 1.8 : 0);
}

std::string settled_log()
{
    return "Circuit: flowell energy check\n" + record_line("rise", rise_middle * 1e-12)
           + record_line("fall", fall_middle * 1e-12) + "flowell DONE\n";
}

// While in scope, the runner's LAUNCH prefix replaces ngspice with a command
// that prints the log
class FakeNgspice {
public:
    FakeNgspice(const CheckFolder& folder, const std::string& log)
    {
        if (const char* value = std::getenv("LAUNCH"))
            saved_ = value;
        fs::path path = fs::path(folder.options.run_folder).parent_path() / "canned.log";
        flowell::write_file_atomic(path, log);
        ::setenv("LAUNCH", ("sh -c 'cat " + path.string() + "'").c_str(), 1);
    }

    ~FakeNgspice()
    {
        if (saved_.empty())
            ::unsetenv("LAUNCH");
        else
            ::setenv("LAUNCH", saved_.c_str(), 1);
    }

    FakeNgspice(const FakeNgspice&)            = delete;
    FakeNgspice& operator=(const FakeNgspice&) = delete;

private:
    std::string saved_;
};

}  // namespace

// ----------------------------------------------------------------------------
// Rows against the written tables
// ----------------------------------------------------------------------------

TEST(CheckEnergyRows, AgreeingValuesPass)
{
    auto rows = rows_of(library_text(), {rise_middle, fall_middle});
    ASSERT_EQ(rows.size(), 2u);
    EXPECT_EQ(rows[0].item, "A>X rise_power");
    EXPECT_EQ(rows[1].item, "A>X fall_power");
    for (const auto& row : rows) {
        EXPECT_EQ(row.figure, "energy");
        EXPECT_EQ(row.cell, cell_name);
        EXPECT_EQ(row.corner, corner_name);
        EXPECT_DOUBLE_EQ(row.bound_pct, 2.0);
        EXPECT_TRUE(row.pass) << row.item << " " << row.error_pct;
    }
}

TEST(CheckEnergyRows, OffByMoreThanTwoPercentFailsAndLessPasses)
{
    // liberty = ngspice * (1 + share) gives an error of exactly |share|
    for (double share : {0.021, -0.021, 0.019, -0.019}) {
        bool should_pass = std::abs(share) < 0.02;
        auto rows = rows_of(library_text(), {rise_middle / (1 + share), fall_middle});
        EXPECT_EQ(rows[0].pass, should_pass) << "rise_power " << share << ": " << rows[0].error_pct;
        EXPECT_TRUE(rows[1].pass);
        EXPECT_NEAR(rows[0].error_pct, 100 * std::abs(share), 1e-9);

        rows = rows_of(library_text(), {rise_middle, fall_middle / (1 + share)});
        EXPECT_TRUE(rows[0].pass);
        EXPECT_EQ(rows[1].pass, should_pass) << "fall_power " << share << ": " << rows[1].error_pct;
    }
}

TEST(CheckEnergyRows, SwappedEdgesFail)
{
    LibraryParts swapped;
    swapped.rise_rows = case_fall_rows;
    swapped.fall_rows = case_rise_rows;
    ASSERT_GT(std::abs(fall_middle - rise_middle) / rise_middle, 0.02);
    auto rows = rows_of(library_text(swapped), {rise_middle, fall_middle});
    ASSERT_EQ(rows.size(), 2u);
    EXPECT_FALSE(rows[0].pass);
    EXPECT_FALSE(rows[1].pass);
}

TEST(CheckEnergyRows, DoubledRisePowerFails)
{
    auto rows = rows_of(library_text(), {rise_middle / 2, fall_middle});
    EXPECT_FALSE(rows[0].pass);
    EXPECT_NEAR(rows[0].error_pct, 100.0, 1e-9);
    EXPECT_TRUE(rows[1].pass);
}

TEST(CheckEnergyRows, DoubledFallPowerFails)
{
    auto rows = rows_of(library_text(), {rise_middle, fall_middle / 2});
    EXPECT_TRUE(rows[0].pass);
    EXPECT_FALSE(rows[1].pass);
    EXPECT_NEAR(rows[1].error_pct, 100.0, 1e-9);
}

TEST(CheckEnergyRows, NegativeEnergiesCompareBySign)
{
    LibraryParts negative;
    negative.fall_rows = R"("-0.0165, -0.018, -0.0195, -0.021", "-0.0315, -0.033, -0.0345, -0.036", "-0.0465, -0.048, -0.0495, -0.051")";
    auto rows = rows_of(library_text(negative), {rise_middle, -fall_middle});
    EXPECT_TRUE(rows[1].pass);
    rows = rows_of(library_text(negative), {rise_middle, fall_middle});
    EXPECT_FALSE(rows[1].pass);
}

TEST(CheckEnergyRows, ZeroSimulatedEnergyCannotBeCompared)
{
    EXPECT_THROW(rows_of(library_text(), {0.0, fall_middle}), Error);
}

// ----------------------------------------------------------------------------
// The chosen point
// ----------------------------------------------------------------------------

TEST(CheckEnergyPoint, MiddleGridPointIsChosen)
{
    auto tables = flowell::check::power_tables(cell_of(library_text()), "A", "X");
    PowerPoint point = flowell::check::middle_point(tables, "case");
    EXPECT_EQ(point.row, 1u);
    EXPECT_EQ(point.column, 2u);
    EXPECT_DOUBLE_EQ(point.slew, 0.2);
    EXPECT_DOUBLE_EQ(point.load, 0.05);

    auto rows = rows_of(library_text(), {rise_middle, fall_middle});
    EXPECT_DOUBLE_EQ(rows[0].liberty, rise_middle);
    EXPECT_DOUBLE_EQ(rows[1].liberty, fall_middle);
}

TEST(CheckEnergyPoint, EveryOtherEntryFailsAgainstTheMiddleOne)
{
    auto tables = flowell::check::power_tables(cell_of(library_text()), "A", "X");
    for (Eigen::Index i = 0; i < tables.rise.values.rows(); ++i)
        for (Eigen::Index j = 0; j < tables.rise.values.cols(); ++j) {
            if (i == 1 && j == 2)
                continue;
            auto rows = rows_of(library_text(), {tables.rise.values(i, j), tables.fall.values(i, j)});
            EXPECT_FALSE(rows[0].pass) << i << ", " << j;
            EXPECT_FALSE(rows[1].pass) << i << ", " << j;
        }
}

TEST(CheckEnergyPoint, EvenAxesTakeTheUpperMiddle)
{
    LibraryParts parts;
    parts.slews     = "0.01, 0.2";
    parts.loads     = "0.001, 0.01";
    parts.rise_rows = R"("0.011, 0.012", "0.021, 0.022")";
    parts.fall_rows = R"("0.031, 0.032", "0.041, 0.042")";
    auto rows = rows_of(library_text(parts), {0.022, 0.042});
    EXPECT_DOUBLE_EQ(rows[0].liberty, 0.022);
    EXPECT_DOUBLE_EQ(rows[1].liberty, 0.042);
}

TEST(CheckEnergyPoint, UnequalIndexesAreAnError)
{
    std::string text = replaced(library_text(),
                                "fall_power (\"flowell_power\") {\n                    index_1 (\"0.01, 0.2, 1.5\")",
                                "fall_power (\"flowell_power\") {\n                    index_1 (\"0.01, 0.3, 1.5\")");
    EXPECT_TRUE(contains(rows_error(text), "different indexes")) << rows_error(text);

    text = replaced(library_text(),
                    "fall_power (\"flowell_power\") {\n                    index_1 (\"0.01, 0.2, 1.5\");\n"
                    "                    index_2 (\"0.001, 0.01, 0.05, 0.13\")",
                    "fall_power (\"flowell_power\") {\n                    index_1 (\"0.01, 0.2, 1.5\");\n"
                    "                    index_2 (\"0.001, 0.02, 0.05, 0.13\")");
    EXPECT_TRUE(contains(rows_error(text), "different indexes")) << rows_error(text);
}

// ----------------------------------------------------------------------------
// Missing and garbled groups
// ----------------------------------------------------------------------------

TEST(CheckEnergyLibrary, MissingInternalPowerThrows)
{
    std::string text = replaced(library_text(), "internal_power ()", "timing ()");
    std::string error = rows_error(text);
    EXPECT_TRUE(contains(error, "no internal_power group with related_pin A")) << error;
}

TEST(CheckEnergyLibrary, InternalPowerOfAnotherPinThrows)
{
    std::string text = replaced(library_text(), "related_pin : \"A\";", "related_pin : \"B\";");
    EXPECT_TRUE(contains(rows_error(text), "no internal_power group with related_pin A")) << rows_error(text);
}

TEST(CheckEnergyLibrary, InternalPowerWithoutRelatedPinThrows)
{
    std::string text = replaced(library_text(), "related_pin : \"A\";", "");
    EXPECT_TRUE(contains(rows_error(text), "has no related_pin")) << rows_error(text);
}

TEST(CheckEnergyLibrary, TwoGroupsOfOneArcThrow)
{
    std::string power = "            internal_power () {\n                related_pin : \"A\";\n"
                        + table_text("rise_power", case_slews, case_loads, case_rise_rows)
                        + table_text("fall_power", case_slews, case_loads, case_fall_rows) + "            }\n";
    std::string text = replaced(library_text(), "            internal_power () {\n", power + "            internal_power () {\n");
    EXPECT_TRUE(contains(rows_error(text), "two internal_power groups")) << rows_error(text);
}

TEST(CheckEnergyLibrary, MissingOutputPinThrows)
{
    std::string text = replaced(library_text(), "pin (\"X\")", "pin (\"Q\")");
    EXPECT_TRUE(contains(rows_error(text), "has no pin X")) << rows_error(text);
}

TEST(CheckEnergyLibrary, MissingRisePowerThrows)
{
    std::string text = replaced(library_text(), "rise_power (", "rise_energy (");
    EXPECT_TRUE(contains(rows_error(text), "has no rise_power")) << rows_error(text);
}

TEST(CheckEnergyLibrary, MissingFallPowerThrows)
{
    std::string text = replaced(library_text(), "fall_power (", "fall_energy (");
    EXPECT_TRUE(contains(rows_error(text), "has no fall_power")) << rows_error(text);
}

TEST(CheckEnergyLibrary, MissingValuesThrow)
{
    LibraryParts parts;
    std::string  text = replaced(library_text(parts), "values (" + case_fall_rows + ");\n", "");
    EXPECT_TRUE(contains(rows_error(text), "values")) << rows_error(text);
}

TEST(CheckEnergyLibrary, WordInAValuesRowThrows)
{
    LibraryParts parts;
    parts.fall_rows = R"("0.0165, 0.018, 0.0195, 0.021", "0.0315, 0.033, high, 0.036", "0.0465, 0.048, 0.0495, 0.051")";
    std::string error = rows_error(library_text(parts));
    EXPECT_TRUE(contains(error, "'high' is not a number")) << error;
}

TEST(CheckEnergyLibrary, ShortValuesRowThrows)
{
    LibraryParts parts;
    parts.rise_rows = R"("0.011, 0.012, 0.013, 0.014", "0.021, 0.022, 0.023", "0.031, 0.032, 0.033, 0.034")";
    std::string error = rows_error(library_text(parts));
    EXPECT_TRUE(contains(error, "row 2 has 3 values for 4 loads")) << error;
}

TEST(CheckEnergyLibrary, MissingRowThrows)
{
    LibraryParts parts;
    parts.rise_rows = R"("0.011, 0.012, 0.013, 0.014", "0.021, 0.022, 0.023, 0.024")";
    std::string error = rows_error(library_text(parts));
    EXPECT_TRUE(contains(error, "2 rows of values for 3 slews")) << error;
}

TEST(CheckEnergyLibrary, TemplateMustExistWithSlewFirst)
{
    Group lib = flowell::liberty::parse(library_text(), "energy_case.lib");
    const Group& power = flowell::check::internal_power(lib.group("cell", cell_name), "A", "X");
    EXPECT_NO_THROW(flowell::check::check_power_templates(lib, power));

    std::string text = replaced(library_text(), "power_lut_template (\"flowell_power\")",
                                "power_lut_template (\"other_power\")");
    Group missing = flowell::liberty::parse(text, "energy_case.lib");
    EXPECT_THROW(flowell::check::check_power_templates(
                     missing, flowell::check::internal_power(missing.group("cell", cell_name), "A", "X")),
                 Error);

    text = replaced(library_text(), "variable_1 : input_transition_time;\n        variable_2 : total_output_net_capacitance;",
                    "variable_1 : total_output_net_capacitance;\n        variable_2 : input_transition_time;");
    Group swapped = flowell::liberty::parse(text, "energy_case.lib");
    EXPECT_THROW(flowell::check::check_power_templates(
                     swapped, flowell::check::internal_power(swapped.group("cell", cell_name), "A", "X")),
                 Error);
}

// The check reads every library before it simulates, so these fail without ngspice
TEST(CheckEnergyLibrary, MissingLibraryThrows)
{
    CheckFolder folder;
    std::string error = folder.check_error();
    EXPECT_TRUE(contains(error, "no library " + folder.library_path().string())) << error;
}

TEST(CheckEnergyLibrary, MissingCellThrows)
{
    CheckFolder folder;
    folder.write_library(replaced(library_text(), "cell (\"" + cell_name + "\")",
                                  "cell (\"sky130_fd_sc_hd__lpflow_clkbufkapwr_2\")"));
    std::string error = folder.check_error();
    EXPECT_TRUE(contains(error, "has no cell " + cell_name)) << error;
    EXPECT_TRUE(contains(error, folder.library_path().string())) << error;
}

TEST(CheckEnergyLibrary, MissingGroupInTheLibraryNamesTheFile)
{
    CheckFolder folder;
    folder.write_library(replaced(library_text(), "fall_power (", "fall_energy ("));
    std::string error = folder.check_error();
    EXPECT_TRUE(contains(error, "has no fall_power")) << error;
    EXPECT_TRUE(contains(error, folder.library_path().string())) << error;
}

TEST(CheckEnergyLibrary, UnreadableLibraryThrows)
{
    CheckFolder folder;
    folder.write_library("library (\"" + library + "\") {\n    cell (\"" + cell_name + "\") {\n");
    EXPECT_NE(folder.check_error(), "no error");
}

// ----------------------------------------------------------------------------
// Records of one edge
// ----------------------------------------------------------------------------

TEST(CheckEnergyRecord, SettledRecordGivesItsEnergy)
{
    EXPECT_DOUBLE_EQ(flowell::check::edge_energy(settled_record(), rising_levels()), 2.0e-15);
}

TEST(CheckEnergyRecord, OutputShortOfItsRailFails)
{
    // 0.5% of 1.8 V is 9 mV
    for (const char* key : {"v_end", "v_start", "v_in_start", "v_in_end"})
        for (double offset : {0.0085, -0.0085, 0.0095, -0.0095}) {
            Record record = settled_record();
            record.values[key] += offset;
            bool   settled = std::abs(offset) < 0.009;
            EXPECT_EQ(record_error(record) == "no error", settled) << key << " " << offset << ": " << record_error(record);
        }
}

TEST(CheckEnergyRecord, CrossingOutsideTheWindowFails)
{
    Record record = settled_record();
    record.values["t50"] = 1.6e-9;
    EXPECT_TRUE(contains(record_error(record), "outside the window")) << record_error(record);
    record.values["t50"] = -1e-12;
    EXPECT_TRUE(contains(record_error(record), "outside the window")) << record_error(record);
}

TEST(CheckEnergyRecord, CellDeliveringPowerFails)
{
    for (const char* key : {"p_start", "p_end"}) {
        Record record = settled_record();
        record.values[key] = -1e-12;
        EXPECT_TRUE(contains(record_error(record), "delivers power")) << record_error(record);
    }
}

TEST(CheckEnergyRecord, MissingValueFails)
{
    for (const char* key : {"e_internal", "t50", "v_end", "p_end"}) {
        Record record = settled_record();
        record.values.erase(key);
        EXPECT_TRUE(contains(record_error(record), std::string("has no value ") + key)) << record_error(record);
    }
}

TEST(CheckEnergyRecord, NonFiniteEnergyFails)
{
    Record record = settled_record();
    record.values["e_internal"] = std::nan("");
    EXPECT_TRUE(contains(record_error(record), "not a number")) << record_error(record);
}

TEST(CheckEnergyRecord, TailRecordGivesItsEnergy)
{
    // e_internal already holds the tail; the record's other values are checked
    EXPECT_DOUBLE_EQ(flowell::check::edge_energy(tail_record(), rising_levels()), 2.0e-15);
}

TEST(CheckEnergyRecord, NodeJustOutsideItsStaticLevelWithoutATailFails)
{
    // 0.5% of 1.8 V is 9 mV
    Record record = settled_record();
    record.values["end_off"] = 0.00899;
    EXPECT_EQ(record_error(record), "no error");
    record.values["end_off"] = 0.00901;
    EXPECT_TRUE(contains(record_error(record), "no tail runs past the window")) << record_error(record);
}

TEST(CheckEnergyRecord, TailJustOffTheWindowsEndLevelsFails)
{
    Record record = tail_record();
    record.values["tail_off"] = 0.00899;
    EXPECT_EQ(record_error(record), "no error");
    record.values["tail_off"] = 0.00901;
    EXPECT_TRUE(contains(record_error(record), "not the same edge")) << record_error(record);
}

TEST(CheckEnergyRecord, TailEndJustShortOfTheFinalRailFails)
{
    Record record = tail_record();
    record.values["v_final"] = 1.8 - 0.0085;
    EXPECT_EQ(record_error(record), "no error");
    record.values["v_final"] = 1.8 - 0.0095;
    EXPECT_TRUE(contains(record_error(record), "v_final = 1.7905 V")) << record_error(record);
}

TEST(CheckEnergyRecord, TailEndingOnTheWindowFails)
{
    Record record = tail_record();
    record.values["t_settled"] = 1.5e-9;
    EXPECT_TRUE(contains(record_error(record), "no tail runs past the window")) << record_error(record);
}

TEST(CheckEnergyRecord, TailWithoutAMovingNodeFails)
{
    for (const auto& [key, value] : {std::pair{"e_tail", 1e-18}, {"t_settled", 1e-3}, {"tail_off", 1e-6}}) {
        Record record = settled_record();
        record.values[key] = value;
        EXPECT_TRUE(contains(record_error(record), "yet the record holds a tail")) << key << ": " << record_error(record);
    }
}

TEST(CheckEnergyRecord, MissingOrNegativeTailValueFails)
{
    for (const char* key : {"end_off", "tail_off", "t_settled", "e_tail", "v_final"}) {
        Record record = tail_record();
        record.values.erase(key);
        EXPECT_TRUE(contains(record_error(record), std::string("has no value ") + key)) << record_error(record);
    }
    for (const char* key : {"end_off", "tail_off"}) {
        Record record = tail_record();
        record.values[key] = -1e-6;
        EXPECT_TRUE(contains(record_error(record), "is negative")) << key << ": " << record_error(record);
    }
}

// ----------------------------------------------------------------------------
// Records of a written latch output
// ----------------------------------------------------------------------------

namespace {

// A rising output written low before its edge, 10% of the swing allowed at the offset
EdgeLevels written_levels()
{
    EdgeLevels levels  = rising_levels();
    levels.input_start = 0.0;
    levels.input_end   = 1.8;
    levels.written     = true;
    levels.held_share  = 0.1;
    levels.nodes       = {"xdut.a_381_47#", "xdut.a_381_369#", "q"};
    return levels;
}

// Every node within 1 mV of its held level at the offset
Record written_record()
{
    Record record = settled_record();
    record.values["v_in_start"] = 0.0;
    record.values["v_in_end"]   = 1.8;
    record.values["start_off"]  = 0.001;
    record.values["start_node"] = 1;
    record.values["hold_drift"] = 2e-6;
    return record;
}

std::string written_error(const Record& record, const EdgeLevels& levels = written_levels())
{
    try {
        flowell::check::edge_energy(record, levels);
    } catch (const Error& error) {
        return error.what();
    }
    return "no error";
}

}  // namespace

TEST(CheckEnergyWritten, SettledHeldStateGivesItsEnergy)
{
    EXPECT_DOUBLE_EQ(flowell::check::edge_energy(written_record(), written_levels()), 2.0e-15);
}

TEST(CheckEnergyWritten, OutputJustPastTheHeldShareOfItsWrittenRailFails)
{
    // 10% of 1.8 V is 0.18 V, on either side of the rail
    for (double v_start : {0.179, -0.179, 0.181, -0.181}) {
        Record record = written_record();
        record.values["v_start"] = v_start;
        bool held = std::abs(v_start) < 0.18;
        EXPECT_EQ(written_error(record) == "no error", held) << v_start << ": " << written_error(record);
        if (!held) {
            EXPECT_TRUE(contains(written_error(record), "more than 10% of 1.8 V from it")) << written_error(record);
        }
    }
}

TEST(CheckEnergyWritten, OperatingPointOutputKeepsItsOwnBand)
{
    // an edge from an operating point has no held share: 9 mV is its band
    Record record = settled_record();
    record.values["v_start"] = 0.0095;
    EXPECT_TRUE(contains(record_error(record), "v_start = 0.0095 V")) << record_error(record);
}

TEST(CheckEnergyWritten, NodeJustPastItsHeldLevelAtTheOffsetFails)
{
    // 0.5% of 1.8 V is 9 mV
    Record record = written_record();
    record.values["start_off"] = 0.00899;
    EXPECT_EQ(written_error(record), "no error");
    record.values["start_off"] = 0.00901;
    std::string error = written_error(record);
    EXPECT_TRUE(contains(error, "node xdut.a_381_369# lies 0.00901 V from its held level at the offset")) << error;
    EXPECT_TRUE(contains(error, "still moving when the edge starts")) << error;
}

TEST(CheckEnergyWritten, FurthestNodeOutsideTheListIsStillAFailure)
{
    for (double index : {3.0, -1.0, 0.5}) {
        Record record = written_record();
        record.values["start_off"]  = 0.44;
        record.values["start_node"] = index;
        std::string error = written_error(record);
        EXPECT_TRUE(contains(error, "a node lies 0.44 V from its held level")) << index << ": " << error;
    }
}

TEST(CheckEnergyWritten, HoldStillMovingInItsLastDecadeFails)
{
    Record record = written_record();
    record.values["hold_drift"] = 0.00899;
    EXPECT_EQ(written_error(record), "no error");
    record.values["hold_drift"] = 0.00901;
    EXPECT_TRUE(contains(written_error(record), "still moves 0.00901 V over the last decade of the hold"))
        << written_error(record);
}

TEST(CheckEnergyWritten, HoldRunOnAnOperatingPointEdgeFails)
{
    for (const char* key : {"start_off", "hold_drift"}) {
        Record record = settled_record();
        record.values[key] = 1e-6;
        EXPECT_TRUE(contains(record_error(record), "yet the record holds a hold run")) << key << ": "
                                                                                       << record_error(record);
    }
}

TEST(CheckEnergyWritten, MissingOrNegativeHoldValueFails)
{
    for (const char* key : {"start_off", "hold_drift"}) {
        Record record = written_record();
        record.values.erase(key);
        EXPECT_TRUE(contains(written_error(record), std::string("has no value ") + key)) << written_error(record);
        record.values[key] = -1e-6;
        EXPECT_TRUE(contains(written_error(record), "distance from the held levels is negative"))
            << key << ": " << written_error(record);
    }
    Record record = written_record();
    record.values["start_off"] = 0.44;
    record.values.erase("start_node");
    EXPECT_TRUE(contains(written_error(record), "has no value start_node")) << written_error(record);
}

TEST(CheckEnergyWritten, NegativeStaticPowerAtTheOffsetFails)
{
    Record record = written_record();
    record.values["p_start"] = -2.1e-8;
    EXPECT_TRUE(contains(written_error(record), "delivers power")) << written_error(record);
}

// ----------------------------------------------------------------------------
// Session logs
// ----------------------------------------------------------------------------

TEST(CheckEnergyLog, SettledLogGivesRowsInPicojoules)
{
    CheckFolder folder;
    folder.write_library(library_text());
    FakeNgspice fake(folder, settled_log());
    auto rows = flowell::check::energy_check(folder.options, cell_name);
    ASSERT_EQ(rows.size(), 2u);
    EXPECT_NEAR(rows[0].ngspice, rise_middle, 1e-12);
    EXPECT_NEAR(rows[1].ngspice, fall_middle, 1e-12);
    EXPECT_TRUE(rows[0].pass);
    EXPECT_TRUE(rows[1].pass);
}

TEST(CheckEnergyLog, ErrorLineFailsNamingTheLog)
{
    CheckFolder folder;
    folder.write_library(library_text());
    std::string log = settled_log();
    log.insert(0, "Error: measure  t50  when(WHEN) : out of interval\n");
    FakeNgspice fake(folder, log);
    std::string error = folder.check_error();
    EXPECT_TRUE(contains(error, "failed")) << error;
    EXPECT_TRUE(contains(error, "__energy__A_X.log")) << error;
}

TEST(CheckEnergyLog, LogWithoutItsLastLineFails)
{
    CheckFolder folder;
    folder.write_library(library_text());
    std::string log = settled_log();
    FakeNgspice fake(folder, log.substr(0, log.find("flowell DONE")));
    std::string error = folder.check_error();
    EXPECT_TRUE(contains(error, "did not finish")) << error;
    EXPECT_TRUE(contains(error, "__energy__A_X.log")) << error;
}

TEST(CheckEnergyLog, UnsettledWindowFails)
{
    CheckFolder folder;
    folder.write_library(library_text());
    std::string log = "flowell POINT block=" + corner_name + " id=rise status=window window=1e-08 v_end=1.7\n"
                      + record_line("fall", fall_middle * 1e-12) + "flowell DONE\n";
    FakeNgspice fake(folder, log);
    std::string error = folder.check_error();
    EXPECT_TRUE(contains(error, "rise: failed (window)")) << error;
    EXPECT_TRUE(contains(error, "__energy__A_X.log")) << error;
}

TEST(CheckEnergyLog, TailThatNeverSettlesFails)
{
    CheckFolder folder;
    folder.write_library(library_text());
    std::string log = "flowell POINT block=" + corner_name + " id=rise status=tail window=2.5e-09 end_off=0.4\n"
                      + record_line("fall", fall_middle * 1e-12) + "flowell DONE\n";
    FakeNgspice fake(folder, log);
    std::string error = folder.check_error();
    EXPECT_TRUE(contains(error, "rise: failed (tail)")) << error;
    EXPECT_TRUE(contains(error, "__energy__A_X.log")) << error;
}

TEST(CheckEnergyLog, MissingRecordFails)
{
    CheckFolder folder;
    folder.write_library(library_text());
    FakeNgspice fake(folder, record_line("rise", rise_middle * 1e-12) + "flowell DONE\n");
    std::string error = folder.check_error();
    EXPECT_TRUE(contains(error, "fall: no record")) << error;
    EXPECT_TRUE(contains(error, "__energy__A_X.log")) << error;
}

TEST(CheckEnergyLog, OutputShortOfItsRailFails)
{
    CheckFolder folder;
    folder.write_library(library_text());
    std::string log = settled_log();
    std::string line = record_line("rise", rise_middle * 1e-12);
    log.replace(log.find(line), line.size(), replaced(line, "v_end=1.8", "v_end=1.79"));
    FakeNgspice fake(folder, log);
    std::string error = folder.check_error();
    EXPECT_TRUE(contains(error, "v_end = 1.79 V")) << error;
    EXPECT_TRUE(contains(error, "__energy__A_X.log")) << error;
}

// ----------------------------------------------------------------------------
// Session deck
// ----------------------------------------------------------------------------

class CheckEnergySession : public ::testing::Test {
protected:
    static void SetUpTestSuite()
    {
        config  = std::make_unique<Config>(flowell::read_config("config/flowell.toml"));
        kit     = std::make_unique<flowell::liberty::KitHeader>(flowell::liberty::KitHeader::read(config->kit_header));
        context = std::make_unique<flowell::flow::CellContext>(
            flowell::flow::make_context(*config, *kit, "sky130_fd_sc_hd__lpflow_clkinvkapwr_4", "decks"));
        arc = std::make_unique<flowell::flow::Arc>(flowell::flow::combinational_arcs(context->cell).front());
    }

    static void TearDownTestSuite()
    {
        arc.reset();
        context.reset();
        kit.reset();
        config.reset();
    }

    // A point of its own at each corner: the k-th corner at load 0.01 * (k + 1) pF
    static std::map<std::string, PowerPoint> points()
    {
        std::map<std::string, PowerPoint> result;
        for (size_t k = 0; k < config->corners.size(); ++k)
            result[config->corners[k].name] = {1, 1, 0.2, 0.01 * static_cast<double>(k + 1)};
        return result;
    }

    static std::unique_ptr<Config>                      config;
    static std::unique_ptr<flowell::liberty::KitHeader> kit;
    static std::unique_ptr<flowell::flow::CellContext>  context;
    static std::unique_ptr<flowell::flow::Arc>          arc;
};

std::unique_ptr<Config>                      CheckEnergySession::config;
std::unique_ptr<flowell::liberty::KitHeader> CheckEnergySession::kit;
std::unique_ptr<flowell::flow::CellContext>  CheckEnergySession::context;
std::unique_ptr<flowell::flow::Arc>          CheckEnergySession::arc;

TEST_F(CheckEnergySession, OneBlockACornerAndBothEdges)
{
    auto plan = flowell::check::energy_session(*context, *arc, points());
    ASSERT_EQ(plan.blocks.size(), config->corners.size());
    for (size_t k = 0; k < plan.blocks.size(); ++k) {
        const auto& block = plan.blocks[k];
        EXPECT_EQ(block.name, config->corners[k].name);
        ASSERT_EQ(block.points.size(), 2u);
        EXPECT_EQ(block.points[0].id, "fall");    // input rising on the inverter
        EXPECT_EQ(block.points[1].id, "rise");
        EXPECT_EQ(block.fields.at("gmin"), "1e-18");
        for (const auto& point : block.points) {
            double load = flowell::parse_number(point.fields.at("load")).value();
            EXPECT_NEAR(load, 0.01e-12 * static_cast<double>(k + 1), 1e-20);
        }
    }
}

TEST_F(CheckEnergySession, WindowSettlesAndStepIsFine)
{
    auto plan = flowell::check::energy_session(*context, *arc, points());
    const auto& method = config->method;
    for (size_t k = 0; k < plan.blocks.size(); ++k)
        for (const auto& point : plan.blocks[k].points) {
            double window = flowell::parse_number(point.fields.at("window")).value();
            double step   = flowell::parse_number(point.fields.at("step")).value();
            double ramp_end = 0;
            flowell::flow::pwl_text(*context, config->corners[k], "A", 0.2, point.id == "fall", ramp_end);
            double load_pf   = 0.01 * static_cast<double>(k + 1);
            double last_load = context->cell.index_2.back();
            double settle    = (method.settle_ns + method.settle_ns_at_last_load * load_pf / last_load) * 1e-9;
            EXPECT_NEAR(window - ramp_end, 2 * settle, 1e-15);
            EXPECT_LE(step, window / 2000 * (1 + 1e-9));
        }
}

TEST_F(CheckEnergySession, LoadEnergyOnlyOnARisingOutput)
{
    auto plan = flowell::check::energy_session(*context, *arc, points());
    for (const auto& block : plan.blocks)
        for (const auto& point : block.points) {
            EXPECT_EQ(point.fields.at("output_rising"), point.id == "rise" ? "1" : "0");
            EXPECT_EQ(point.fields.at("output_edge"), point.id);
            EXPECT_EQ(point.fields.at("rail"), "1.8");
            EXPECT_EQ(point.fields.at("output_half"), "0.9");
            EXPECT_EQ(point.fields.at("input_end"), point.id == "fall" ? "1.8" : "0");
        }
}

TEST_F(CheckEnergySession, DeckRendersEveryFieldWithARecordAPoint)
{
    auto plan = flowell::check::energy_session(*context, *arc, points());
    auto text = flowell::spice::render_session(plan);
    ASSERT_EQ(text.blocks.size(), config->corners.size());
    EXPECT_EQ(text.preamble.rfind("flowell energy check sky130_fd_sc_hd__lpflow_clkinvkapwr_4 A to Y\n", 0), 0u);
    for (size_t k = 0; k < text.blocks.size(); ++k) {
        const std::string& block = text.blocks[k];
        EXPECT_FALSE(contains(block, "{{"));
        for (const char* id : {"rise", "fall"})
            EXPECT_TRUE(contains(block, "echo flowell POINT block=" + config->corners[k].name + " id=" + id + " status=ok"));
        EXPECT_TRUE(contains(block, "option gmin=1e-18"));
    }
    EXPECT_TRUE(contains(text.end, "echo flowell DONE"));
}

TEST_F(CheckEnergySession, PointWithoutAWriteRunsFromZero)
{
    auto plan = flowell::check::energy_session(*context, *arc, points());
    auto text = flowell::spice::render_session(plan);
    for (size_t k = 0; k < text.blocks.size(); ++k) {
        const std::string& block = text.blocks[k];
        for (const auto& point : plan.blocks[k].points) {
            EXPECT_EQ(point.fields.at("offset"), "0");
            EXPECT_EQ(point.fields.at("written"), "0");
            EXPECT_EQ(point.fields.at("write_stops"), "\"0\" \"0\" \"0\" \"0\"");
            EXPECT_EQ(point.fields.at("rest_from"), "0");
        }
        EXPECT_TRUE(contains(block, "let offset = 0\n"));
        EXPECT_TRUE(contains(block, "meas tran t50 trig at=0 targ v(y) val=0.9 rise=last\n")) << block;
        EXPECT_TRUE(contains(block, "meas tran t50 trig at=0 targ v(y) val=0.9 fall=last\n")) << block;
        EXPECT_TRUE(contains(block, "meas tran q_vgnd  integ i(vvgnd) from=0 to=$window_end\n")) << block;
        EXPECT_TRUE(contains(block, "set window_end = \"$&window\"\n    tran $&step $window_end 0 $&step\n"))
            << block;
    }
}

TEST_F(CheckEnergySession, SettleNodesAreTheInnerNodesAndTheOutput)
{
    // every node of the inverter is a port, so only its output is named
    auto plan = flowell::check::energy_session(*context, *arc, points());
    EXPECT_EQ(plan.fields.at("settle_nodes"), "y");

    auto iso  = flowell::flow::make_context(*config, *kit, "sky130_fd_sc_hd__lpflow_isobufsrc_2", "decks");
    auto arcs = flowell::flow::combinational_arcs(iso.cell);
    ASSERT_EQ(arcs.size(), 2u);
    for (const auto& iso_arc : arcs) {
        auto iso_plan = flowell::check::energy_session(iso, iso_arc, points());
        EXPECT_EQ(iso_plan.fields.at("settle_nodes"), "xdut.a_251_21# xdut.a_27_297# x") << iso_arc.name();
    }
}

TEST_F(CheckEnergySession, TailBreakpointsDifferFromTheCharacterisers)
{
    auto plan = flowell::check::energy_session(*context, *arc, points());
    const auto& method = config->method;
    for (const auto& block : plan.blocks)
        for (const auto& point : block.points) {
            double steps = flowell::parse_number(point.fields.at("tail_steps")).value();
            double ratio = flowell::parse_number(point.fields.at("tail_ratio")).value();
            double end   = flowell::parse_number(point.fields.at("tail_end")).value();
            EXPECT_LT(steps, method.steps_per_window);
            EXPECT_GT(ratio, 1.0);
            EXPECT_LT(ratio, method.tail_ratio);
            EXPECT_DOUBLE_EQ(end, method.tail_end_ms * 1e-3);
            EXPECT_EQ(point.fields.at("settle_band"), "0.009");
        }
}

TEST_F(CheckEnergySession, InverterLevelsFollowItsSense)
{
    const auto& corner = config->corners.back();
    auto        edges  = flowell::flow::arc_edges(*arc);
    EdgeLevels  rising = flowell::check::edge_levels(*context, corner, *arc,
                                                     flowell::check::output_edge(edges, true, *arc));
    EXPECT_DOUBLE_EQ(rising.input_start, 1.8);
    EXPECT_DOUBLE_EQ(rising.input_end, 0.0);
    EXPECT_DOUBLE_EQ(rising.output_start, 0.0);
    EXPECT_DOUBLE_EQ(rising.output_end, 1.8);
    EXPECT_DOUBLE_EQ(rising.output_swing, 1.8);

    EdgeLevels falling = flowell::check::edge_levels(*context, corner, *arc,
                                                     flowell::check::output_edge(edges, false, *arc));
    EXPECT_FALSE(rising.written);
    EXPECT_FALSE(falling.written);
    EXPECT_DOUBLE_EQ(falling.input_start, 0.0);
    EXPECT_DOUBLE_EQ(falling.input_end, 1.8);
    EXPECT_DOUBLE_EQ(falling.output_start, 1.8);
    EXPECT_DOUBLE_EQ(falling.output_end, 0.0);
}

TEST_F(CheckEnergySession, CornerWithoutAPointThrows)
{
    auto some = points();
    some.erase(config->corners.back().name);
    EXPECT_THROW(flowell::check::energy_session(*context, *arc, some), Error);
}

// ----------------------------------------------------------------------------
// Through ngspice: one corner of lpflow_clkbufkapwr_1
// ----------------------------------------------------------------------------

// The first run compares placeholder values and gives the simulated energies
// at 0.0517641 pF, a large load for the cell (the sixth of the kit's index).
// The second run reads a library holding those energies with rise_power doubled.
TEST(CheckEnergyNgspice, DoubledRisePowerFailsAndTheSameFallPowerPasses)
{
    CheckFolder  folder;
    LibraryParts parts;
    parts.slews     = "0.01, 0.282311, 1.5";
    parts.loads     = "0.0005, 0.0517641, 0.13093";
    parts.rise_rows = R"("1, 1, 1", "1, 1, 1", "1, 1, 1")";
    parts.fall_rows = parts.rise_rows;
    folder.write_library(library_text(parts));

    auto first = flowell::check::energy_check(folder.options, cell_name);
    ASSERT_EQ(first.size(), 2u);
    EXPECT_EQ(first[0].item, "A>X rise_power");
    EXPECT_EQ(first[1].item, "A>X fall_power");
    double rise = first[0].ngspice;
    double fall = first[1].ngspice;

    // At the rising output the supplies deliver C V^2 to the load, and
    // E_internal is positive and small against it
    double load_energy = 0.0517641e-12 * 1.8 * 1.8;
    auto   log = flowell::spice::parse_log(flowell::read_file(
        fs::path(folder.options.run_folder) / cell_name / (cell_name + "__energy__A_X.log")));
    const Record* rising = nullptr;
    for (const auto& record : log.records)
        if (record.id == "rise")
            rising = &record;
    ASSERT_NE(rising, nullptr);
    EXPECT_NEAR(rising->value("e_load") / load_energy, 1.0, 0.01);
    EXPECT_GT(rising->value("e_supplies") / load_energy, 1.0);
    EXPECT_LT(rising->value("e_supplies") / load_energy, 1.25);
    EXPECT_GT(rise * 1e-12, 0.0);
    EXPECT_LT(rise * 1e-12, 0.25 * load_energy);
    EXPECT_NEAR(rising->value("e_internal") * 1e12, rise, 1e-9 * std::abs(rise));

    parts.rise_rows = fmt::format(R"("1, 1, 1", "1, {:.6g}, 1", "1, 1, 1")", 2 * rise);
    parts.fall_rows = fmt::format(R"("1, 1, 1", "1, {:.6g}, 1", "1, 1, 1")", fall);
    folder.write_library(library_text(parts));
    auto second = flowell::check::energy_check(folder.options, cell_name);
    ASSERT_EQ(second.size(), 2u);
    EXPECT_FALSE(second[0].pass);
    EXPECT_NEAR(second[0].error_pct, 100.0, 0.01);
    EXPECT_TRUE(second[1].pass);
    EXPECT_LT(second[1].error_pct, 0.01);
}

// ----------------------------------------------------------------------------
// Through ngspice: the stack node of lpflow_isobufsrc_2 at tt_125C_1v80
// ----------------------------------------------------------------------------

// The characteriser writes a 2 x 2 grid whose middle point is the check's
// (0.282311 ns, 0.0150691 pF), the point of the issue; its library is then
// checked. When SLEEP rises, X falls and a_27_297# is left between the off
// SLEEP pfets and the A pfets, which pass it only to near their threshold;
// it reaches its static level microseconds after X has settled.
TEST(CheckEnergyNgspice, StackNodeTailIsInBothRunsAndTheyAgree)
{
    const std::string iso    = "sky130_fd_sc_hd__lpflow_isobufsrc_2";
    const std::string corner = "tt_125C_1v80";
    flowell::test::ScratchFolder scratch;
    const fs::path&              folder = scratch.path();

    flowell::test::MethodSettings settings;
    settings.input_load_index = "2";
    flowell::flow::Options characterise;
    characterise.config_path  = (folder / "flowell.toml").string();
    characterise.grids_folder = (folder / "grids").string();
    characterise.out_folder   = (folder / "cells").string();
    characterise.run_folder   = (folder / "run").string();
    characterise.cache_folder = (folder / "cache").string();
    characterise.jobs         = 2;
    flowell::write_file_atomic(characterise.config_path,
                               flowell::test::one_corner_config(iso, corner, "125", "0.0", settings));
    flowell::write_file_atomic(
        folder / "grids" / (iso + ".toml"),
        "cell        = \"" + iso + "\"\n"
        "index_1     = [0.0531329, 0.282311]\n"
        "index_2     = [0.00329298, 0.0150691]\n"
        "kit_index_1 = [0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5]\n"
        "kit_index_2 = [0.0005, 0.00128316, 0.00329298, 0.00845081, 0.0216874, 0.0556566, 0.142832]\n"
        "rounds      = 1\n"
        "\n"
        "[[probe]]\n"
        "table       = \"" + corner + " SLEEP>X cell_fall\"\n"
        "error_pct   = 2.5\n"
        "error_ps    = 1.6\n"
        "bound_ratio = 0.8\n"
        "slew_ns     = 0.16772\n"
        "load_pf     = 0.00918104\n");
    ASSERT_EQ(flowell::flow::characterise(characterise, iso), 0);

    // the characteriser's record of the middle point, the fourth of the grid
    const Record* written = nullptr;
    flowell::spice::Log timing;
    for (const auto& entry : fs::recursive_directory_iterator(characterise.run_folder))
        if (entry.path().filename().string().find("__timing__SLEEP_X") != std::string::npos
            && entry.path().extension() == ".log")
            timing = flowell::spice::parse_log(flowell::read_file(entry.path()));
    for (const auto& record : timing.records)
        if (record.id == "p3_fall")
            written = &record;
    ASSERT_NE(written, nullptr);
    EXPECT_GT(written->value("end_off"), 0.1);
    EXPECT_GT(written->value("t_settled"), 1e-6);
    EXPECT_GT(written->value("e_tail"), 0.0);

    CheckOptions check;
    check.config_path    = characterise.config_path;
    check.decks_folder   = "decks";
    check.library_folder = (folder / "lib").string();
    check.run_folder     = (folder / "check").string();
    fs::create_directories(folder / "lib" / corner);
    fs::copy_file(folder / "cells" / corner / (iso + ".lib"),
                  folder / "lib" / corner / ("sky130_fd_sc_hd_flowell__" + corner + ".lib"));
    auto rows = flowell::check::energy_check(check, iso);
    ASSERT_EQ(rows.size(), 4u);
    for (const auto& row : rows)
        EXPECT_TRUE(row.pass) << row.item << ": liberty " << row.liberty << " ngspice " << row.ngspice << " error "
                              << row.error_pct << "%";
    EXPECT_EQ(rows[3].item, "SLEEP>X fall_power");

    // the check's falling edge ran its tail, which holds more than the whole
    // edge's energy: a tenth of a volt and more from the static level at the
    // window's end, settled within microseconds
    auto log = flowell::spice::parse_log(flowell::read_file(fs::path(check.run_folder) / iso
                                                             / (iso + "__energy__SLEEP_X.log")));
    const Record* falling = nullptr;
    for (const auto& record : log.records)
        if (record.id == "fall")
            falling = &record;
    ASSERT_NE(falling, nullptr);
    EXPECT_GT(falling->value("end_off"), 0.1);
    EXPECT_LT(falling->value("tail_off"), 0.009);
    EXPECT_GT(falling->value("t_settled"), 1e-6);
    EXPECT_LT(falling->value("t_settled"), 1e-3);
    EXPECT_GT(falling->value("e_tail"), std::abs(falling->value("e_internal")));
    EXPECT_NEAR(falling->value("e_internal") * 1e12, rows[3].ngspice, 1e-9 * std::abs(rows[3].ngspice));
}
