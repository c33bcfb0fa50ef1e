// ----------------------------------------------------------------------------
// test_interrupt.cpp    Interrupted runs and the blocks they keep
// ----------------------------------------------------------------------------
#include <gtest/gtest.h>

#include <fcntl.h>
#include <signal.h>
#include <sys/prctl.h>
#include <sys/wait.h>
#include <unistd.h>

#include <atomic>
#include <cerrno>
#include <chrono>
#include <cstdlib>
#include <filesystem>
#include <functional>
#include <map>
#include <optional>
#include <string>
#include <thread>
#include <type_traits>
#include <vector>

#include "common/error.hpp"
#include "common/files.hpp"
#include "common/text.hpp"
#include "spice/cache.hpp"
#include "spice/records.hpp"
#include "spice/runner.hpp"
#include "spice/session.hpp"
#include "scratch.hpp"

namespace fs = std::filesystem;

using flowell::Error;
using flowell::read_file;
using flowell::write_file_atomic;
using flowell::spice::BlockPlan;
using flowell::spice::BlockResult;
using flowell::spice::Cache;
using flowell::spice::IncludeDigest;
using flowell::spice::Interrupted;
using flowell::spice::Log;
using flowell::spice::PointPlan;
using flowell::spice::SessionPlan;
using flowell::spice::SessionStats;
using flowell::spice::install_interrupt_handlers;
using flowell::spice::interrupted;
using flowell::spice::parse_log;
using flowell::spice::run_command;
using flowell::spice::run_session;
using flowell::spice::run_uncached;
using flowell::spice::signal_name;

namespace {

// ----------------------------------------------------------------------------
// Stand-ins, polls and cache entries
// ----------------------------------------------------------------------------

const fs::path cases = fs::absolute("tests/cases/interrupt");

// Sets an environment variable while in scope
class ScopedVariable {
public:
    ScopedVariable(std::string name, const std::string& value) : name_(std::move(name))
    {
        if (const char* saved = std::getenv(name_.c_str()))
            saved_ = saved;
        ::setenv(name_.c_str(), value.c_str(), 1);
    }

    ~ScopedVariable()
    {
        if (saved_)
            ::setenv(name_.c_str(), saved_->c_str(), 1);
        else
            ::unsetenv(name_.c_str());
    }

    ScopedVariable(const ScopedVariable&)            = delete;
    ScopedVariable& operator=(const ScopedVariable&) = delete;

private:
    std::string                name_;
    std::optional<std::string> saved_;
};

std::string path_with(const fs::path& folder)
{
    const char* path = std::getenv("PATH");
    return folder.string() + ":" + (path != nullptr ? path : "/usr/bin:/bin");
}

// Asks up to count times, 50 ms apart
bool poll(int count, const std::function<bool()>& done)
{
    for (int k = 0; k < count; ++k) {
        if (done())
            return true;
        std::this_thread::sleep_for(std::chrono::milliseconds(50));
    }
    return done();
}

bool running(pid_t pid)
{
    return ::kill(pid, 0) == 0 || errno != ESRCH;
}

// The pids that the stand-ins wrote as file names into the folder
std::vector<pid_t> recorded_pids(const fs::path& folder)
{
    std::vector<pid_t> pids;
    if (!fs::exists(folder))
        return pids;
    for (const auto& item : fs::directory_iterator(folder)) {
        std::string name = item.path().filename().string();
        if (!name.empty() && name.find_first_not_of("0123456789") == std::string::npos)
            pids.push_back(static_cast<pid_t>(std::stol(name)));
    }
    return pids;
}

// The command a handler test runs: it records its pid, which is also its
// process group, and sleeps
std::string recording_sleeper(const fs::path& marker)
{
    return "echo $$ > '" + marker.string() + ".part' && mv '" + marker.string() + ".part' '" + marker.string()
           + "' && exec sleep 30";
}

pid_t pid_in(const fs::path& marker)
{
    return static_cast<pid_t>(std::stol(flowell::trim(read_file(marker))));
}

// The cache entries of a folder, by the block each holds
std::map<std::string, fs::path> entries_by_block(const fs::path& folder)
{
    std::map<std::string, fs::path> entries;
    if (!fs::exists(folder))
        return entries;
    for (const auto& item : fs::recursive_directory_iterator(folder)) {
        if (!item.is_regular_file() || item.path().extension() != ".rec")
            continue;
        Log log = parse_log(read_file(item.path()));
        entries[log.records.empty() ? "" : log.records.front().block] = item.path();
    }
    return entries;
}

std::string names_of(const std::map<std::string, fs::path>& entries)
{
    std::string names;
    for (const auto& [block, path] : entries)
        names += " " + block;
    return names;
}

bool contains(const std::string& text, const std::string& part)
{
    return text.find(part) != std::string::npos;
}

// ----------------------------------------------------------------------------
// A session of three blocks
// ----------------------------------------------------------------------------

// Blocks b1, b2 and b3 of points p0 and p1, on the rc deck
SessionPlan three_blocks(const fs::path& work)
{
    write_file_atomic(work / "models" / "models.lib", "* rc models\n.lib tt\n.include \"values.inc\"\n.endl tt\n");
    write_file_atomic(work / "models" / "values.inc", ".param rvalue=100\n");

    SessionPlan session;
    session.name          = "rc";
    session.template_path = "tests/cases/decks/rc.sp";
    session.fields        = {{"name", "rc"}, {"library", (work / "models" / "models.lib").string()}};
    for (const auto& [name, temp] : std::vector<std::pair<std::string, std::string>>{
             {"b1", "27"}, {"b2", "60"}, {"b3", "100"}}) {
        BlockPlan block;
        block.name   = name;
        block.fields = {{"block", name}, {"temp", temp}};
        block.points = {PointPlan{"p0", {{"id", "p0"}, {"load", "0.5p"}}},
                        PointPlan{"p1", {{"id", "p1"}, {"load", "2p"}}}};
        session.blocks.push_back(block);
    }
    return session;
}

// The printing stand-in on PATH, told which log to print and how to end
class PrintingStandIn {
public:
    PrintingStandIn(const std::string& log, const std::string& end)
        : path_("PATH", path_with(cases / "printing")),
          log_("FLOWELL_STANDIN_LOG", (cases / log).string()),
          end_("FLOWELL_STANDIN_END", end),
          target_("FLOWELL_STANDIN_TARGET", std::to_string(::getpid()))
    {
    }

private:
    ScopedVariable path_;
    ScopedVariable log_;
    ScopedVariable end_;
    ScopedVariable target_;
};

}  // namespace

// ----------------------------------------------------------------------------
// Signal names and the exception type
// ----------------------------------------------------------------------------

TEST(InterruptSignal, NamesTheStoppingSignals)
{
    EXPECT_EQ(signal_name(SIGINT), "SIGINT");
    EXPECT_EQ(signal_name(SIGTERM), "SIGTERM");
    EXPECT_EQ(signal_name(SIGHUP), "SIGHUP");
    EXPECT_EQ(signal_name(SIGUSR1), "signal " + std::to_string(SIGUSR1));
}

TEST(InterruptSignal, InterruptedIsNotAnError)
{
    static_assert(!std::is_base_of_v<Error, Interrupted>, "a failed session handler would take it");
    std::string caught;
    try {
        throw Interrupted(SIGTERM);
    } catch (const Error&) {
        caught = "Error";
    } catch (const Interrupted& stop) {
        caught = std::string("Interrupted ") + stop.what();
        EXPECT_EQ(stop.signal(), SIGTERM);
    }
    EXPECT_EQ(caught, "Interrupted interrupted by SIGTERM");
}

TEST(InterruptSignal, NoSignalBeforeAny)
{
    EXPECT_EQ(interrupted(), 0);
}

TEST(InterruptSignal, CommandGivesItsExitCodeOrSignal)
{
    EXPECT_EQ(run_command("exit 0"), 0);
    EXPECT_EQ(run_command("exit 3"), 3);
    EXPECT_EQ(run_command("kill -KILL $$"), 128 + SIGKILL);
}

TEST(InterruptSignal, CommandRunsInAGroupOfItsOwn)
{
    flowell::test::ScratchFolder scratch;
    fs::path                     out = scratch.path() / "ids";
    ASSERT_EQ(run_command("echo $$ $(ps -o pgid= -p $$) > '" + out.string() + "'"), 0);
    auto words = flowell::split_whitespace(read_file(out));
    ASSERT_EQ(words.size(), 2u) << read_file(out);
    EXPECT_EQ(words[0], words[1]);
    EXPECT_NE(words[1], std::to_string(::getpgrp()));
}

// ----------------------------------------------------------------------------
// Records: the last line of each point
// ----------------------------------------------------------------------------

TEST(InterruptRecords, SeriesLinesMoveTheLastLineOfTheirPoint)
{
    Log log = parse_log("flowell POINT block=b1 id=p0 status=ok t_mid=1\n"
                        "flowell SERIES block=b1 id=p0 name=wt 0 1\n"
                        "flowell POINT block=b1 id=p1 status=ok t_mid=2\n"
                        "flowell SERIES block=b1 id=p0 name=wv 0 1\n"
                        "flowell DONE\n");
    ASSERT_EQ(log.records.size(), 2u);
    EXPECT_EQ(log.records[0].line, 1);
    EXPECT_EQ(log.records[0].last_line, 4);
    EXPECT_EQ(log.records[1].line, 3);
    EXPECT_EQ(log.records[1].last_line, 3);
    EXPECT_EQ(log.done_line, 5);
}

TEST(InterruptRecords, LogWithoutDoneHasNoDoneLine)
{
    Log log = parse_log("flowell POINT block=b1 id=p0 status=ok t_mid=1\n");
    EXPECT_FALSE(log.finished);
    EXPECT_EQ(log.done_line, 0);
}

// ----------------------------------------------------------------------------
// Sessions that did not finish
// ----------------------------------------------------------------------------

class InterruptSession : public ::testing::Test {
protected:
    void SetUp() override
    {
        work = scratch.path();
        plan = three_blocks(work);
        cache.emplace(work / "cache", [this](const std::string& message) { messages.push_back(message); });
    }

    // The session's failure, or empty when it finished
    std::string run()
    {
        IncludeDigest digest;
        messages.clear();
        stats = SessionStats();
        try {
            results = run_session(plan, *cache, digest, work / "run", stats);
        } catch (const Error& error) {
            return error.what();
        }
        return "";
    }

    std::string kept_lines() const
    {
        std::string lines;
        for (const auto& message : messages)
            if (contains(message, "cache: kept block"))
                lines += message + "\n";
        return lines;
    }

    flowell::test::ScratchFolder       scratch;
    fs::path                           work;
    SessionPlan                        plan;
    std::vector<std::string>           messages;
    std::optional<Cache>               cache;
    SessionStats                       stats;
    std::map<std::string, BlockResult> results;
};

TEST_F(InterruptSession, KilledAfterTheSecondBlockKeepsExactlyTwo)
{
    std::string failure;
    {
        PrintingStandIn standin("killed_after_block2.log", "kill");
        failure = run();
    }
    EXPECT_TRUE(contains(failure, "session rc did not finish (exit code 137)")) << failure;

    auto entries = entries_by_block(work / "cache");
    EXPECT_EQ(names_of(entries), " b1 b2");
    ASSERT_EQ(messages.size(), 2u) << kept_lines();
    EXPECT_TRUE(contains(messages[0], "cache: kept block b1 of session rc from ")) << messages[0];
    EXPECT_TRUE(contains(messages[1], "cache: kept block b2 of session rc from ")) << messages[1];
    EXPECT_TRUE(contains(messages[1], (work / "run" / "rc.log").string())) << messages[1];

    // the next run takes b1 and b2 from the cache and simulates b3 alone
    {
        PrintingStandIn standin("block3.log", "0");
        failure = run();
    }
    EXPECT_EQ(failure, "");
    EXPECT_EQ(stats.blocks_cached, 2);
    EXPECT_EQ(stats.blocks_simulated, 1);
    std::string deck = read_file(work / "run" / "rc.sp");
    EXPECT_TRUE(contains(deck, "* corner b3"));
    EXPECT_FALSE(contains(deck, "* corner b1"));
    EXPECT_FALSE(contains(deck, "* corner b2"));
    ASSERT_EQ(results.size(), 3u);
    for (const auto& [name, block] : results)
        EXPECT_TRUE(block.ok()) << name << ": " << block.failure;
    EXPECT_DOUBLE_EQ(results.at("b1").points.at("p1").value("t_mid"), 3.1e-10);
    EXPECT_EQ(results.at("b2").points.at("p1").values_of("wv"), (std::vector<double>{0, 0.5, 1}));
}

TEST_F(InterruptSession, CutInsideTheLastPointOfBlockTwoKeepsOne)
{
    PrintingStandIn standin("cut_in_series.log", "kill");
    std::string     failure = run();
    EXPECT_TRUE(contains(failure, "did not finish (exit code 137)")) << failure;
    EXPECT_EQ(names_of(entries_by_block(work / "cache")), " b1");
    EXPECT_EQ(messages.size(), 1u) << kept_lines();
}

TEST_F(InterruptSession, ErrorLineKeepsNone)
{
    PrintingStandIn standin("error_line.log", "kill");
    std::string     failure = run();
    EXPECT_TRUE(contains(failure, "session rc failed, ")) << failure;
    EXPECT_TRUE(contains(failure, "Error: measure  t_mid  when(WHEN) : out of interval")) << failure;
    EXPECT_EQ(names_of(entries_by_block(work / "cache")), "");
    EXPECT_TRUE(messages.empty()) << kept_lines();
}

TEST_F(InterruptSession, GarbledRecordLosesOnlyItsBlock)
{
    PrintingStandIn standin("garbled_block1.log", "kill");
    std::string     failure = run();
    EXPECT_TRUE(contains(failure, "did not finish (exit code 137)")) << failure;
    EXPECT_EQ(names_of(entries_by_block(work / "cache")), " b2");
}

TEST_F(InterruptSession, UnfinishedLogWithExitZeroKeepsTwo)
{
    PrintingStandIn standin("killed_after_block2.log", "0");
    std::string     failure = run();
    EXPECT_TRUE(contains(failure, "did not finish (exit code 0)")) << failure;
    EXPECT_EQ(names_of(entries_by_block(work / "cache")), " b1 b2");
}

TEST_F(InterruptSession, NonZeroExitAfterTheClosingLineKeepsAll)
{
    PrintingStandIn standin("all_blocks.log", "1");
    std::string     failure = run();
    EXPECT_TRUE(contains(failure, "did not finish (exit code 1)")) << failure;
    EXPECT_EQ(names_of(entries_by_block(work / "cache")), " b1 b2 b3");
    EXPECT_EQ(messages.size(), 3u) << kept_lines();
}

TEST_F(InterruptSession, FinishedRunKeepsAll)
{
    PrintingStandIn standin("all_blocks.log", "0");
    EXPECT_EQ(run(), "");
    EXPECT_EQ(names_of(entries_by_block(work / "cache")), " b1 b2 b3");
    EXPECT_EQ(stats.blocks_simulated, 3);
    EXPECT_TRUE(messages.empty()) << kept_lines();
}

TEST_F(InterruptSession, FinishedNgspiceRunKeepsAll)
{
    EXPECT_EQ(run(), "");
    EXPECT_EQ(names_of(entries_by_block(work / "cache")), " b1 b2 b3");
    EXPECT_EQ(stats.blocks_simulated, 3);
    EXPECT_TRUE(messages.empty()) << kept_lines();
    for (const auto& [name, block] : results)
        EXPECT_TRUE(block.ok()) << name << ": " << block.failure;
}

// ----------------------------------------------------------------------------
// Handlers, each in a child process of its own
// ----------------------------------------------------------------------------

namespace {

// A command run on a thread of its own, so the test can bound its wait
class Background {
public:
    explicit Background(std::function<void()> body)
        : thread_([this, body] {
              body();
              done_ = true;
          })
    {
    }

    ~Background()
    {
        if (thread_.joinable())
            thread_.detach();
    }

    Background(const Background&)            = delete;
    Background& operator=(const Background&) = delete;

    // Within count polls of 50 ms
    bool ended(int count)
    {
        if (!poll(count, [this] { return done_.load(); }))
            return false;
        thread_.join();
        return true;
    }

private:
    std::atomic<bool> done_{false};
    std::thread       thread_;
};

// Ends the child with the check's verdict: code 0 and no text for a pass
[[noreturn]] void exit_with(const std::string& failure)
{
    std::fputs(failure.c_str(), stderr);
    std::fflush(stderr);
    ::_exit(failure.empty() ? 0 : 1);
}

std::string handler_kills_a_registered_group(const fs::path& work)
{
    install_interrupt_handlers();
    fs::path marker = work / "pid";
    int      status = -1;
    Background command([&] { status = run_command(recording_sleeper(marker)); });
    if (!poll(100, [&] { return fs::exists(marker); }))
        return "the command wrote no pid within 5 s";
    pid_t group = pid_in(marker);

    ::kill(::getpid(), SIGTERM);
    if (!command.ended(100)) {
        ::kill(-group, SIGKILL);
        return "the command outlived SIGTERM to its parent by 5 s";
    }
    if (status != 128 + SIGKILL)
        return "the command ended with " + std::to_string(status);
    if (interrupted() != SIGTERM)
        return "interrupted() gives " + std::to_string(interrupted());
    if (running(group))
        return "process " + std::to_string(group) + " is still there";
    return "";
}

std::string child_started_after_the_signal_is_killed(const fs::path& work)
{
    install_interrupt_handlers();
    ::kill(::getpid(), SIGINT);
    if (interrupted() != SIGINT)
        return "interrupted() gives " + std::to_string(interrupted());

    fs::path marker = work / "pid";
    int      status = -1;
    Background command([&] { status = run_command(recording_sleeper(marker)); });
    if (!command.ended(40)) {
        if (fs::exists(marker))
            ::kill(-pid_in(marker), SIGKILL);
        return "the command started after SIGINT still ran after 2 s";
    }
    if (status != 128 + SIGKILL)
        return "the command ended with " + std::to_string(status);
    if (fs::exists(marker) && running(pid_in(marker)))
        return "process " + std::to_string(pid_in(marker)) + " is still there";
    return "";
}

// The stand-in prints two whole blocks and the first point of b3, sends
// SIGTERM to this process and sleeps
std::string signal_during_a_session_throws_interrupted(const fs::path& work)
{
    install_interrupt_handlers();
    SessionPlan              plan = three_blocks(work);
    std::vector<std::string> messages;
    Cache                    cache(work / "cache", [&](const std::string& message) { messages.push_back(message); });
    PrintingStandIn          standin("killed_after_block2.log", "signal");

    std::string outcome = "no exception";
    Background  session([&] {
        IncludeDigest digest;
        SessionStats  stats;
        try {
            run_session(plan, cache, digest, work / "run", stats);
        } catch (const Error& error) {
            outcome = std::string("ordinary failure: ") + error.what();
        } catch (const Interrupted& stop) {
            outcome = stop.signal() == SIGTERM ? "Interrupted" : "Interrupted by " + signal_name(stop.signal());
        }
    });
    if (!session.ended(200))
        return "the session ran on 10 s after the stand-in sent SIGTERM";
    if (outcome != "Interrupted")
        return outcome;
    if (interrupted() != SIGTERM)
        return "interrupted() gives " + std::to_string(interrupted());
    std::string names = names_of(entries_by_block(work / "cache"));
    if (names != " b1 b2")
        return "the cache holds blocks" + names + " in place of b1 b2";
    if (messages.size() != 2)
        return std::to_string(messages.size()) + " lines logged in place of 2";
    return "";
}

std::string uncached_run_after_the_signal_throws_interrupted(const fs::path& work)
{
    install_interrupt_handlers();
    SessionPlan plan = three_blocks(work);
    ::kill(::getpid(), SIGHUP);

    std::string log_path;
    try {
        run_uncached(plan, work / "run", log_path);
        return "no exception";
    } catch (const Error& error) {
        return std::string("ordinary failure: ") + error.what();
    } catch (const Interrupted& stop) {
        if (stop.signal() != SIGHUP)
            return "Interrupted by " + signal_name(stop.signal());
    }
    if (fs::exists(work / "run" / "rc.sp") || fs::exists(work / "run" / "rc.log"))
        return "a run was started after SIGHUP";
    return "";
}

}  // namespace

TEST(InterruptHandler, KillsARegisteredGroup)
{
    flowell::test::ScratchFolder scratch;
    EXPECT_EXIT(exit_with(handler_kills_a_registered_group(scratch.path())), ::testing::ExitedWithCode(0), "");
}

TEST(InterruptHandler, ChildStartedAfterTheSignalIsKilledAtOnce)
{
    flowell::test::ScratchFolder scratch;
    EXPECT_EXIT(exit_with(child_started_after_the_signal_is_killed(scratch.path())), ::testing::ExitedWithCode(0),
                "");
}

TEST(InterruptHandler, SignalDuringASessionThrowsInterruptedAndKeepsTwoBlocks)
{
    flowell::test::ScratchFolder scratch;
    EXPECT_EXIT(exit_with(signal_during_a_session_throws_interrupted(scratch.path())), ::testing::ExitedWithCode(0),
                "");
}

TEST(InterruptHandler, UncachedRunAfterTheSignalThrowsInterrupted)
{
    flowell::test::ScratchFolder scratch;
    EXPECT_EXIT(exit_with(uncached_run_after_the_signal_throws_interrupted(scratch.path())),
                ::testing::ExitedWithCode(0), "");
}

// ----------------------------------------------------------------------------
// flowell characterise stopped by a signal
// ----------------------------------------------------------------------------

namespace {

// While in scope, orphans of this process's children become its own. The
// machine's init may leave killed orphans as zombies, which kill(pid, 0)
// still finds, so the test reaps the dead ones itself; a stand-in that still
// runs is not reaped.
class OrphanReaper {
public:
    OrphanReaper() { ::prctl(PR_SET_CHILD_SUBREAPER, 1); }
    ~OrphanReaper()
    {
        reap();
        ::prctl(PR_SET_CHILD_SUBREAPER, 0);
    }

    OrphanReaper(const OrphanReaper&)            = delete;
    OrphanReaper& operator=(const OrphanReaper&) = delete;

    void reap()
    {
        int status;
        while (::waitpid(-1, &status, WNOHANG) > 0) {
        }
    }
};

struct Stopped {
    int                exit_code = -1;    // -1 when flowell did not end in time
    std::string        errors;
    std::vector<pid_t> left;    // stand-ins still running
    int                libraries = 0;
    std::string        failure;    // a step of the test that could not run
};

// Runs flowell characterise with the sleeping stand-in on two workers, sends
// it the signal once both stand-ins have started and waits up to 5 s
Stopped stop_characterise(const fs::path& work, int signal, bool sigint_ignored)
{
    fs::path markers = work / "markers";
    fs::create_directories(markers);

    std::vector<std::string> arguments = {FLOWELL_BINARY, "characterise",
                                          "--cell",       "sky130_fd_sc_hd__lpflow_clkbufkapwr_1",
                                          "--jobs",       "2",
                                          "--out",        (work / "out").string(),
                                          "--run",        (work / "run").string(),
                                          "--cache",      (work / "cache").string()};
    std::vector<char*> argv;
    for (auto& argument : arguments)
        argv.push_back(argument.data());
    argv.push_back(nullptr);
    std::string path        = path_with(cases / "sleeping");
    std::string output_path = (work / "stdout").string();
    std::string errors_path = (work / "stderr").string();

    Stopped stopped;
    pid_t   flowell = ::fork();
    if (flowell == 0) {
        struct sigaction action = {};
        action.sa_handler = SIG_DFL;
        for (int each : {SIGINT, SIGTERM, SIGHUP})
            ::sigaction(each, &action, nullptr);
        if (sigint_ignored) {
            action.sa_handler = SIG_IGN;
            ::sigaction(SIGINT, &action, nullptr);
        }
        sigset_t none;
        sigemptyset(&none);
        ::sigprocmask(SIG_SETMASK, &none, nullptr);
        ::setenv("PATH", path.c_str(), 1);
        ::setenv("FLOWELL_STANDIN_MARKERS", markers.c_str(), 1);
        int out = ::open(output_path.c_str(), O_WRONLY | O_CREAT | O_TRUNC, 0644);
        int err = ::open(errors_path.c_str(), O_WRONLY | O_CREAT | O_TRUNC, 0644);
        ::dup2(out, STDOUT_FILENO);
        ::dup2(err, STDERR_FILENO);
        ::execv(FLOWELL_BINARY, argv.data());
        ::_exit(127);
    }
    if (flowell < 0) {
        stopped.failure = "cannot fork";
        return stopped;
    }

    // the kit is read and hashed before the first session starts
    int status = 0;
    if (!poll(600, [&] { return recorded_pids(markers).size() >= 2 || ::waitpid(flowell, &status, WNOHANG) != 0; })
        || recorded_pids(markers).size() < 2) {
        ::kill(flowell, SIGKILL);
        ::waitpid(flowell, &status, 0);
        stopped.failure = "the stand-ins did not both start within 30 s; flowell printed: " + read_file(errors_path);
        for (pid_t pid : recorded_pids(markers))
            ::kill(pid, SIGKILL);
        return stopped;
    }

    ::kill(flowell, signal);
    if (poll(100, [&] { return ::waitpid(flowell, &status, WNOHANG) == flowell; }))
        stopped.exit_code = WIFEXITED(status) ? WEXITSTATUS(status) : 128 + WTERMSIG(status);
    else {
        ::kill(flowell, SIGKILL);
        ::waitpid(flowell, &status, 0);
    }
    stopped.errors = read_file(errors_path);
    return stopped;
}

Stopped stop_and_look(const fs::path& work, int signal, bool sigint_ignored)
{
    OrphanReaper reaper;
    Stopped      stopped = stop_characterise(work, signal, sigint_ignored);

    std::vector<pid_t> pids = recorded_pids(work / "markers");
    poll(40, [&] {
        reaper.reap();
        for (pid_t pid : pids)
            if (running(pid))
                return false;
        return true;
    });
    for (pid_t pid : pids)
        if (running(pid)) {
            stopped.left.push_back(pid);
            ::kill(pid, SIGKILL);
        }

    if (fs::exists(work / "out"))
        for (const auto& item : fs::recursive_directory_iterator(work / "out"))
            if (item.path().extension() == ".lib")
                ++stopped.libraries;
    return stopped;
}

std::string pid_list(const std::vector<pid_t>& pids)
{
    std::string text;
    for (pid_t pid : pids)
        text += " " + std::to_string(pid);
    return text;
}

}  // namespace

TEST(InterruptFlowell, SigintStopsEveryRunAndWritesNoLibrary)
{
    flowell::test::ScratchFolder scratch;
    Stopped stopped = stop_and_look(scratch.path(), SIGINT, false);
    ASSERT_EQ(stopped.failure, "");
    EXPECT_EQ(stopped.exit_code, 128 + SIGINT);
    EXPECT_EQ(stopped.errors, "flowell: stopped by SIGINT\n");
    EXPECT_TRUE(stopped.left.empty()) << "stand-ins still running:" << pid_list(stopped.left);
    EXPECT_EQ(stopped.libraries, 0);
}

TEST(InterruptFlowell, SigtermStopsEveryRunAndWritesNoLibrary)
{
    flowell::test::ScratchFolder scratch;
    Stopped stopped = stop_and_look(scratch.path(), SIGTERM, false);
    ASSERT_EQ(stopped.failure, "");
    EXPECT_EQ(stopped.exit_code, 128 + SIGTERM);
    EXPECT_EQ(stopped.errors, "flowell: stopped by SIGTERM\n");
    EXPECT_TRUE(stopped.left.empty()) << "stand-ins still running:" << pid_list(stopped.left);
    EXPECT_EQ(stopped.libraries, 0);
}

TEST(InterruptFlowell, SigintIgnoredAtStartStillStops)
{
    flowell::test::ScratchFolder scratch;
    Stopped stopped = stop_and_look(scratch.path(), SIGINT, true);
    ASSERT_EQ(stopped.failure, "");
    EXPECT_EQ(stopped.exit_code, 128 + SIGINT);
    EXPECT_TRUE(stopped.left.empty()) << "stand-ins still running:" << pid_list(stopped.left);
    EXPECT_EQ(stopped.libraries, 0);
}
