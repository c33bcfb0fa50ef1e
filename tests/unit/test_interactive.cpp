// ----------------------------------------------------------------------------
// test_interactive.cpp    ngspice in pipe mode, against a stand-in
// ----------------------------------------------------------------------------
#include <gtest/gtest.h>

#include <signal.h>
#include <unistd.h>

#include <chrono>
#include <filesystem>
#include <string>
#include <thread>

#include "common/error.hpp"
#include "common/files.hpp"
#include "spice/interactive.hpp"
#include "spice/runner.hpp"
#include "scratch.hpp"

namespace fs = std::filesystem;

using flowell::Error;
using flowell::spice::Exchange;
using flowell::spice::Interrupted;
using flowell::spice::PipedNgspice;
using flowell::spice::without_prompts;

namespace {

const fs::path stand_in = fs::absolute("tests/cases/constraint/standin/ngspice");

bool contains(const std::string& text, const std::string& part)
{
    return text.find(part) != std::string::npos;
}

std::string failure_of(const std::function<void()>& run)
{
    try {
        run();
    } catch (const std::exception& error) {
        return error.what();
    }
    return "no error";
}

// A death test's end: its exit code says whether it passed
[[noreturn]] void exit_with(bool passed)
{
    ::_exit(passed ? 0 : 1);
}

}  // namespace

TEST(InteractivePrompt, PromptsAreTakenOffALine)
{
    EXPECT_EQ(without_prompts("ngspice 12 -> tran 5e-12 4e-9"), "tran 5e-12 4e-9");
    EXPECT_EQ(without_prompts("ngspice 50 -> ngspice 51 -> Error: no such vector"), "Error: no such vector");
    EXPECT_EQ(without_prompts("flowell POINT block=b id=p status=ok"), "flowell POINT block=b id=p status=ok");
    EXPECT_EQ(without_prompts("> echo ngspice 3 -> x"), "> echo ngspice 3 -> x");
}

TEST(InteractiveStandIn, ExchangeGivesTheLinesBeforeTheMarkerAndTheirRecords)
{
    flowell::test::ScratchFolder scratch;
    PipedNgspice ngspice(scratch.path(), "standin", stand_in.string());
    Exchange first = ngspice.exchange("alter x\necho flowell POINT block=b id=p status=ok value=2.5", "first");
    EXPECT_TRUE(contains(first.text, "-> alter x")) << first.text;
    EXPECT_FALSE(contains(first.text, "flowell MARK")) << first.text;
    ASSERT_EQ(first.log.records.size(), 1u);
    EXPECT_EQ(first.log.records.front().value("value"), 2.5);

    // the next exchange holds none of the first's lines
    Exchange second = ngspice.exchange("alter y", "second");
    EXPECT_FALSE(contains(second.text, "alter x")) << second.text;
    EXPECT_TRUE(second.log.records.empty());
    ngspice.finish();

    EXPECT_TRUE(fs::exists(scratch.path() / ".spiceinit"));
    std::string commands = flowell::read_file(scratch.path() / "standin.commands");
    EXPECT_TRUE(contains(commands, "alter x\necho flowell POINT")) << commands;
    EXPECT_TRUE(contains(commands, "echo flowell MARK 2\nquit\n")) << commands;
    EXPECT_TRUE(contains(flowell::read_file(ngspice.transcript()), "flowell MARK 2"));
}

TEST(InteractiveStandIn, TwoHundredKilobytesOnStandardErrorAndALateMarkerDoNotHang)
{
    flowell::test::ScratchFolder scratch;
    fs::path                     folder = scratch.path();
    EXPECT_EXIT(
        {
            ::alarm(20);
            PipedNgspice ngspice(folder, "noise", stand_in.string());
            auto         start    = std::chrono::steady_clock::now();
            Exchange     exchange = ngspice.exchange("noise\necho done", "noise");
            double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
            ngspice.finish();
            exit_with(exchange.text.size() > 204800 && contains(exchange.text, "\ndone\n") && seconds >= 1.0);
        },
        ::testing::ExitedWithCode(0), "");
}

TEST(InteractiveStandIn, ManyCommandsWhileOutputFlowsDoNotHang)
{
    flowell::test::ScratchFolder scratch;
    fs::path                     folder = scratch.path();
    EXPECT_EXIT(
        {
            ::alarm(60);
            std::string commands;
            for (int k = 0; k < 20000; ++k)
                commands += "alter line " + std::to_string(k) + " of twenty thousand commands\n";
            PipedNgspice ngspice(folder, "many", stand_in.string());
            Exchange     exchange = ngspice.exchange(commands, "many");
            ngspice.finish();
            exit_with(contains(exchange.text, "alter line 19999 of twenty thousand commands"));
        },
        ::testing::ExitedWithCode(0), "");
}

TEST(InteractiveStandIn, ErrorLineFailsNamingWhatAndTheTranscript)
{
    flowell::test::ScratchFolder scratch;
    PipedNgspice ngspice(scratch.path(), "fail", stand_in.string());
    std::string why = failure_of([&] { ngspice.exchange("fail", "probe c/p_3"); });
    EXPECT_TRUE(contains(why, "probe c/p_3 failed")) << why;
    EXPECT_TRUE(contains(why, "Error: the stand-in was told to fail")) << why;
    EXPECT_TRUE(contains(why, (scratch.path() / "fail.transcript").string())) << why;

    // the marker was read, so the session goes on
    EXPECT_NO_THROW(ngspice.exchange("alter z", "after"));
    ngspice.finish();
}

TEST(InteractiveStandIn, EndBeforeTheMarkerIsASimulatorFault)
{
    flowell::test::ScratchFolder scratch;
    PipedNgspice ngspice(scratch.path(), "die", stand_in.string());
    std::string why = failure_of([&] { ngspice.exchange("die", "probe c/p_1"); });
    EXPECT_TRUE(contains(why, "ngspice ended (exit code 3) before flowell MARK 1, a simulator fault")) << why;
    EXPECT_TRUE(contains(why, "die.transcript")) << why;
    EXPECT_THROW(ngspice.exchange("alter z", "after"), Error);
}

TEST(InteractiveStandIn, MissingProgramIsASimulatorFault)
{
    flowell::test::ScratchFolder scratch;
    PipedNgspice ngspice(scratch.path(), "missing", (scratch.path() / "no-such-ngspice").string());
    std::string why = failure_of([&] { ngspice.exchange("alter z", "probe c/p_1"); });
    EXPECT_TRUE(contains(why, "a simulator fault")) << why;
}

TEST(InteractiveStandIn, SignalKillsTheProcessGroupAndThrowsInterrupted)
{
    flowell::test::ScratchFolder scratch;
    fs::path                     folder = scratch.path();
    EXPECT_EXIT(
        {
            ::alarm(20);
            flowell::spice::install_interrupt_handlers();
            PipedNgspice ngspice(folder, "hang", stand_in.string());
            std::thread  sender([] {
                std::this_thread::sleep_for(std::chrono::milliseconds(300));
                ::kill(::getpid(), SIGTERM);
            });
            auto start = std::chrono::steady_clock::now();
            bool caught = false;
            try {
                ngspice.exchange("hang", "probe c/p_1");
            } catch (const Interrupted& stop) {
                caught = stop.signal() == SIGTERM;
            }
            double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
            sender.join();
            exit_with(caught && seconds < 10);
        },
        ::testing::ExitedWithCode(0), "");
}
