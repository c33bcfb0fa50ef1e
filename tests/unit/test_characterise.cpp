// ----------------------------------------------------------------------------
// test_characterise.cpp    One cell at one corner through ngspice
// ----------------------------------------------------------------------------
#include <gtest/gtest.h>

#include <filesystem>
#include <iostream>
#include <sstream>
#include <string>
#include <vector>

#include "common/error.hpp"
#include "common/files.hpp"
#include "flow/characterise.hpp"
#include "liberty/kit.hpp"
#include "liberty/parser.hpp"
#include "one_corner_config.hpp"
#include "scratch.hpp"

namespace fs = std::filesystem;

using flowell::liberty::Group;
using flowell::liberty::parse_list;

namespace {

const std::string cell_name   = "sky130_fd_sc_hd__lpflow_clkinvkapwr_4";
const std::string corner_name = "tt_125C_1v80_rbb0v30";

const std::vector<double> slews = {0.0531329, 0.122474};
const std::vector<double> loads = {0.00581031, 0.0198068};

// the kit's own index of the cell, as in config/grids
const std::string kit_slews = "[0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5]";
const std::string kit_loads = "[0.0005, 0.00170445, 0.00581031, 0.0198068, 0.0675194, 0.230167, 0.784617]";

using Settings = flowell::test::MethodSettings;

// The input sessions take the last load of the 2 x 2 grid, the highest index it allows
Settings grid_settings()
{
    Settings settings;
    settings.input_load_index = "2";
    return settings;
}

std::string config_text(const Settings& settings = grid_settings())
{
    return flowell::test::one_corner_config(cell_name, corner_name, "125", "0.3", settings);
}

std::string grid_text(const std::string& kit_index_1, const std::string& bound_ratio)
{
    return "cell        = \"" + cell_name + "\"\n"
           "index_1     = [0.0531329, 0.122474]\n"
           "index_2     = [0.00581031, 0.0198068]\n"
           "kit_index_1 = " + kit_index_1 + "\n"
           "kit_index_2 = " + kit_loads + "\n"
           "rounds      = 1\n"
           "\n"
           "[[probe]]\n"
           "table       = \"" + corner_name + " A>Y cell_rise\"\n"
           "error_pct   = 2.5\n"
           "error_ps    = 1.6\n"
           "bound_ratio = " + bound_ratio + "\n"
           "slew_ns     = 0.0877035\n"
           "load_pf     = 0.0128086\n";
}

// std::cout or std::cerr into a string while in scope
class Capture {
public:
    explicit Capture(std::ostream& stream) : stream_(stream), saved_(stream.rdbuf(text_.rdbuf())) {}
    ~Capture() { stream_.rdbuf(saved_); }

    std::string text() const { return text_.str(); }

private:
    std::ostream&      stream_;
    std::ostringstream text_;
    std::streambuf*    saved_;
};

size_t files_in(const fs::path& folder, const std::string& extension)
{
    size_t count = 0;
    if (!fs::exists(folder))
        return 0;
    for (const auto& entry : fs::recursive_directory_iterator(folder))
        if (entry.is_regular_file() && entry.path().extension() == extension)
            ++count;
    return count;
}

std::vector<std::vector<double>> table_values(const Group& table, const std::string& where)
{
    std::vector<std::vector<double>> rows;
    for (const auto& row : table.attribute("values").values)
        rows.push_back(parse_list(row.text, where));
    return rows;
}

}  // namespace

// ----------------------------------------------------------------------------
// Fixture
// ----------------------------------------------------------------------------

class Characterise : public ::testing::Test {
protected:
    void SetUp() override
    {
        options_.config_path  = (folder_ / "flowell.toml").string();
        options_.decks_folder = "decks";
        options_.grids_folder = (folder_ / "grids").string();
        options_.out_folder   = (folder_ / "out").string();
        options_.run_folder   = (folder_ / "run").string();
        options_.cache_folder = (folder_ / "cache").string();
        options_.jobs         = 3;

        flowell::write_file_atomic(options_.config_path, config_text());
        write_grid(kit_slews, "0.8");
    }

    void write_grid(const std::string& kit_index_1, const std::string& bound_ratio)
    {
        flowell::write_file_atomic(grid_path(), grid_text(kit_index_1, bound_ratio));
    }

    std::string grid_path() const { return options_.grids_folder + "/" + cell_name + ".toml"; }

    fs::path library_path() const { return fs::path(options_.out_folder) / corner_name / (cell_name + ".lib"); }

    // A copy of decks/ in which one template has one line changed
    void use_decks_with(const std::string& file, const std::string& from, const std::string& to)
    {
        fs::path decks = folder_ / "decks";
        fs::copy("decks", decks, fs::copy_options::recursive);
        std::string text = flowell::read_file(decks / file);
        size_t      at   = text.find(from);
        ASSERT_NE(at, std::string::npos) << file << " has no " << from;
        text.replace(at, from.size(), to);
        flowell::write_file_atomic(decks / file, text);
        options_.decks_folder = decks.string();
    }

    void put_stale_library() const
    {
        flowell::write_file_atomic(library_path(), "library (stale) {\n}\n");
        ASSERT_TRUE(fs::exists(library_path()));
    }

    // A cell that can't be planned fails alone, with a message on stderr, and
    // the run returns non-zero
    std::string error_of_run() const
    {
        int         status = 0;
        std::string printed;
        {
            Capture error(std::cerr);
            Capture output(std::cout);
            status  = flowell::flow::characterise(options_, cell_name);
            printed = error.text();
        }
        return status == 0 ? "no error" : printed;
    }

    flowell::test::ScratchFolder scratch_;
    const fs::path&              folder_ = scratch_.path();
    flowell::flow::Options       options_;
};

// ----------------------------------------------------------------------------
// Passing runs
// ----------------------------------------------------------------------------

TEST_F(Characterise, PassingRunWritesTheLibrary)
{
    int         status = 0;
    std::string printed;
    {
        Capture output(std::cout);
        status  = flowell::flow::characterise(options_, cell_name);
        printed = output.text();
    }
    ASSERT_EQ(status, 0) << printed;
    ASSERT_TRUE(fs::exists(library_path()));
    EXPECT_EQ(files_in(options_.out_folder, ".lib"), 1u);

    std::string  where   = library_path().string();
    Group        library = flowell::liberty::parse_file(where);
    const Group& cell    = library.group("cell", cell_name);
    const Group& output  = cell.group("pin", "Y");
    ASSERT_EQ(output.groups_of("timing").size(), 1u);
    const Group& timing = *output.groups_of("timing")[0];

    ASSERT_EQ(timing.groups_of("cell_rise").size(), 1u);
    const Group& rise = *timing.groups_of("cell_rise")[0];
    EXPECT_EQ(parse_list(rise.attribute("index_1").text(), where), slews);
    EXPECT_EQ(parse_list(rise.attribute("index_2").text(), where), loads);

    // every table positive and growing with load
    for (const char* type : {"cell_rise", "cell_fall", "rise_transition", "fall_transition"}) {
        ASSERT_EQ(timing.groups_of(type).size(), 1u) << type;
        auto rows = table_values(*timing.groups_of(type)[0], where);
        ASSERT_EQ(rows.size(), 2u) << type;
        for (const auto& row : rows) {
            ASSERT_EQ(row.size(), 2u) << type;
            EXPECT_GT(row[0], 0.0) << type;
            EXPECT_GT(row[1], row[0]) << type;
        }
    }

    // one current vector a grid point, on the ramp's axis, of the edge's sign,
    // each load of a slew with the same reference time
    for (const char* type : {"output_current_rise", "output_current_fall"}) {
        ASSERT_EQ(timing.groups_of(type).size(), 1u) << type;
        auto vectors = timing.groups_of(type)[0]->groups_of("vector");
        ASSERT_EQ(vectors.size(), 4u) << type;
        for (size_t k = 0; k < vectors.size(); ++k) {
            const Group& vector = *vectors[k];
            EXPECT_EQ(std::stod(vector.attribute("index_1").text()), slews[k / 2]) << type;
            EXPECT_EQ(std::stod(vector.attribute("index_2").text()), loads[k % 2]) << type;
            EXPECT_EQ(vector.attribute("reference_time").text(), vectors[k - k % 2]->attribute("reference_time").text());
            auto times    = parse_list(vector.attribute("index_3").text(), where);
            auto currents = parse_list(vector.attribute("values").text(), where);
            ASSERT_EQ(times.size(), currents.size()) << type;
            EXPECT_LE(times.size(), 40u) << type;
            EXPECT_GT(times.front(), 0.0) << type;
            for (double current : currents)
                EXPECT_GT(type[15] == 'r' ? current : -current, 0.0) << type;
        }
    }

    const Group& input = cell.group("pin", "A");
    EXPECT_GT(std::stod(input.attribute("rise_capacitance").text()), 0.0);
    EXPECT_GT(std::stod(input.attribute("fall_capacitance").text()), 0.0);

    // this pin's tables miss the receiver check by more than 10%, so they are
    // left out, and the run says so with the errors
    EXPECT_TRUE(input.groups_of("receiver_capacitance").empty());
    EXPECT_NE(printed.find(cell_name + " pin A receiver capacitance left out at " + corner_name
                           + ": rise through 2 kohm from 0.0531329 ns: delay"),
              std::string::npos)
        << printed;
    EXPECT_NE(printed.find("(bound 3%)"), std::string::npos) << printed;
}

TEST_F(Characterise, SecondRunTakesEveryBlockFromTheCache)
{
    std::string first_output;
    {
        Capture output(std::cout);
        ASSERT_EQ(flowell::flow::characterise(options_, cell_name), 0);
        first_output = output.text();
    }
    EXPECT_NE(first_output.find("3 sessions of 1 cells, 3 blocks simulated"), std::string::npos) << first_output;
    // the three sessions' blocks and the receiver check's transistor and model blocks
    size_t entries = files_in(options_.cache_folder, ".rec");
    EXPECT_EQ(entries, 5u);

    fs::remove(library_path());
    std::string second_output;
    {
        Capture output(std::cout);
        ASSERT_EQ(flowell::flow::characterise(options_, cell_name), 0);
        second_output = output.text();
    }

    EXPECT_NE(second_output.find("3 sessions of 1 cells, 0 blocks simulated (0 points), 3 from the cache"), std::string::npos)
        << second_output;
    EXPECT_EQ(files_in(options_.cache_folder, ".rec"), entries);
    EXPECT_TRUE(fs::exists(library_path()));
}

// ----------------------------------------------------------------------------
// Failed points and left-out cells
// ----------------------------------------------------------------------------

TEST_F(Characterise, ReceiverCheckThatCantRunFailsTheCell)
{
    // the check's transistor deck asks for a vector ngspice does not have
    use_decks_with("receiver_check.sp", "meas tran t_source trig at={{offset}} targ v(drive)",
                   "meas tran t_source trig at={{offset}} targ v(nodrive)");
    put_stale_library();

    int         status = 0;
    std::string errors;
    {
        Capture output(std::cout);
        Capture error(std::cerr);
        status = flowell::flow::characterise(options_, cell_name);
        errors = error.text();
    }
    EXPECT_NE(status, 0);
    EXPECT_FALSE(fs::exists(library_path()));
    EXPECT_NE(errors.find(cell_name + " failed: the receiver check could not run"), std::string::npos) << errors;
}

TEST_F(Characterise, FailedPointRemovesTheCornerLibrary)
{
    // every point's output compared against a level it never reaches
    use_decks_with("timing.sp", "if v_end {{reach_compare}} {{reach_level}}", "if v_end gt 99");
    put_stale_library();

    // three windows a point, to keep the run short; the receiver check's
    // falling edge through 15 kohm needs the third before it settles here
    Settings settings = grid_settings();
    settings.window_tries = "3";
    flowell::write_file_atomic(options_.config_path, config_text(settings));

    int         status = 0;
    std::string errors;
    {
        Capture output(std::cout);
        Capture error(std::cerr);
        status = flowell::flow::characterise(options_, cell_name);
        errors = error.text();
    }
    EXPECT_NE(status, 0);
    EXPECT_FALSE(fs::exists(library_path()));
    EXPECT_EQ(files_in(options_.out_folder, ".lib"), 0u);

    // the inverter's output falls at the first point's rising input
    EXPECT_NE(errors.find(corner_name + "/p0_fall"), std::string::npos) << errors;
    EXPECT_NE(errors.find("failed"), std::string::npos) << errors;
    EXPECT_NE(errors.find(cell_name), std::string::npos) << errors;
}

TEST_F(Characterise, MissedGridLeavesTheCellOut)
{
    write_grid(kit_slews, "1.2");
    put_stale_library();

    int         status = 0;
    std::string text;
    {
        Capture output(std::cout);
        status = flowell::flow::characterise(options_, cell_name);
        text   = output.text();
    }
    EXPECT_EQ(status, 0);
    EXPECT_FALSE(fs::exists(library_path()));
    EXPECT_EQ(files_in(options_.out_folder, ".lib"), 0u);
    EXPECT_FALSE(fs::exists(options_.run_folder));
    EXPECT_NE(text.find(cell_name + " is left out"), std::string::npos) << text;
    EXPECT_NE(text.find("[" + corner_name + " A>Y cell_rise]"), std::string::npos) << text;
}

// ----------------------------------------------------------------------------
// Faulty grids and settings
// ----------------------------------------------------------------------------

TEST_F(Characterise, GridFromAnotherKitIndexFails)
{
    write_grid("[0.01, 0.0230507, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5]", "0.8");
    std::string message = error_of_run();
    EXPECT_NE(message.find(grid_path()), std::string::npos) << message;
    EXPECT_NE(message.find("make grids"), std::string::npos) << message;
    EXPECT_FALSE(fs::exists(options_.run_folder));
}

TEST_F(Characterise, MissingGridFails)
{
    fs::remove(grid_path());
    std::string message = error_of_run();
    EXPECT_NE(message.find(grid_path()), std::string::npos) << message;
    EXPECT_FALSE(fs::exists(options_.run_folder));
}

TEST_F(Characterise, InputLoadIndexPastTheGridFails)
{
    Settings settings = grid_settings();
    settings.input_load_index = "3";
    flowell::write_file_atomic(options_.config_path, config_text(settings));
    std::string message = error_of_run();
    EXPECT_NE(message.find(options_.config_path), std::string::npos) << message;
    EXPECT_NE(message.find("input_load_index"), std::string::npos) << message;
    EXPECT_FALSE(fs::exists(options_.run_folder));
}

TEST_F(Characterise, NoSlewBelowTheInputBoundFails)
{
    Settings settings = grid_settings();
    settings.input_slew_below_ns = "0.0531329";
    flowell::write_file_atomic(options_.config_path, config_text(settings));
    std::string message = error_of_run();
    EXPECT_NE(message.find("no slew of the grid lies below"), std::string::npos) << message;
    EXPECT_FALSE(fs::exists(options_.run_folder));
}
