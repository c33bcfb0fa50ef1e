// ----------------------------------------------------------------------------
// test_models.cpp    Flattened sections of a model library
// ----------------------------------------------------------------------------
#include <gtest/gtest.h>

#include <cstdlib>
#include <filesystem>
#include <string>

#include <unistd.h>

#include "common/error.hpp"
#include "common/files.hpp"
#include "common/text.hpp"
#include "spice/models.hpp"
#include "spice/records.hpp"
#include "spice/runner.hpp"

namespace fs = std::filesystem;

namespace {

const char* const demo_library   = "tests/cases/models/demo.lib.spice";
const char* const faults_library = "tests/cases/models/faults.lib.spice";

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
    auto run = flowell::spice::run_ngspice(scratch.path() / name, name + ".sp", deck);
    auto log = flowell::spice::parse_log(run.log);
    EXPECT_TRUE(log.finished) << run.log;
    EXPECT_TRUE(log.errors.empty()) << run.log;
    if (log.records.size() != 1)
        return "no record in " + run.log;
    return log.records.front().text();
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
