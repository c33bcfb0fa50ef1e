// ----------------------------------------------------------------------------
// runner.cpp    ngspice batch runs in a worker's folder
// ----------------------------------------------------------------------------
#include "spice/runner.hpp"

#include <atomic>
#include <cerrno>
#include <csignal>
#include <cstdio>
#include <cstdlib>
#include <cstring>
#include <mutex>

#include <fcntl.h>
#include <sys/socket.h>
#include <sys/types.h>
#include <sys/wait.h>
#include <unistd.h>

#include "common/error.hpp"
#include "common/files.hpp"
#include "common/text.hpp"

namespace flowell::spice {

namespace fs = std::filesystem;

// ----------------------------------------------------------------------------
// Running process groups
// ----------------------------------------------------------------------------

namespace {

// A slot holds 0 when free, -1 while its command is being started, else the
// process group of a running command. The signal handler reads the table, so
// it is a fixed array of lock-free atomics.
constexpr int group_slots = 256;

std::atomic<pid_t> running_groups[group_slots];
std::atomic<int>   received_signal{0};

static_assert(std::atomic<pid_t>::is_always_lock_free, "the signal handler needs lock-free process groups");
static_assert(std::atomic<int>::is_always_lock_free, "the signal handler needs a lock-free signal number");

const int stopping_signals[] = {SIGINT, SIGTERM, SIGHUP};

// SIGKILL, not SIGTERM: a handler cannot wait out a grace period, and a shell
// or LAUNCH wrapper that caught or ignored SIGTERM would keep its worker in
// waitpid. Nothing a killed run would still write is kept.
void kill_running_groups()
{
    for (auto& slot : running_groups) {
        pid_t group = slot.load();
        if (group > 0)
            ::kill(-group, SIGKILL);
    }
}

void on_stopping_signal(int signal)
{
    int saved_errno = errno;
    int none        = 0;
    received_signal.compare_exchange_strong(none, signal);
    kill_running_groups();
    errno = saved_errno;
}

int claim_slot()
{
    for (int k = 0; k < group_slots; ++k) {
        pid_t free = 0;
        if (running_groups[k].compare_exchange_strong(free, -1))
            return k;
    }
    throw Error("more than " + std::to_string(group_slots) + " commands would run at once");
}

}  // namespace

// ----------------------------------------------------------------------------
// Interrupts
// ----------------------------------------------------------------------------

Interrupted::Interrupted(int signal)
    : std::runtime_error("interrupted by " + signal_name(signal)), signal_(signal)
{
}

void install_interrupt_handlers()
{
    struct sigaction action = {};
    action.sa_handler = on_stopping_signal;
    action.sa_flags   = SA_RESTART;
    sigemptyset(&action.sa_mask);
    for (int signal : stopping_signals)
        sigaddset(&action.sa_mask, signal);

    // SIGHUP stays ignored under nohup. SIGINT is handled even when ignored,
    // because a shell without job control ignores it in every background
    // command, and a SIGINT sent to flowell must still stop its runs.
    for (int signal : stopping_signals) {
        struct sigaction previous = {};
        if (::sigaction(signal, nullptr, &previous) != 0)
            throw Error("cannot read the action of " + signal_name(signal));
        if (signal == SIGHUP && previous.sa_handler == SIG_IGN)
            continue;
        if (::sigaction(signal, &action, nullptr) != 0)
            throw Error("cannot install the handler of " + signal_name(signal));
    }
}

int interrupted()
{
    return received_signal.load();
}

std::string signal_name(int signal)
{
    switch (signal) {
    case SIGINT:  return "SIGINT";
    case SIGTERM: return "SIGTERM";
    case SIGHUP:  return "SIGHUP";
    default:      return "signal " + std::to_string(signal);
    }
}

// ----------------------------------------------------------------------------
// Commands
// ----------------------------------------------------------------------------

int run_command(const std::string& command)
{
    const char* arguments[] = {"/bin/sh", "-c", command.c_str(), nullptr};
    int         slot        = claim_slot();

    // the child must not run flowell's handler between fork and exec
    sigset_t stopping, previous;
    sigemptyset(&stopping);
    for (int signal : stopping_signals)
        sigaddset(&stopping, signal);
    pthread_sigmask(SIG_BLOCK, &stopping, &previous);

    pid_t child = ::fork();
    if (child == 0) {
        // Own process group, so a terminal's Ctrl-C reaches flowell alone;
        // stdin from /dev/null, because a background group that reads the
        // terminal is stopped
        ::setpgid(0, 0);
        struct sigaction standard = {};
        standard.sa_handler = SIG_DFL;
        for (int signal : stopping_signals)
            ::sigaction(signal, &standard, nullptr);
        ::sigprocmask(SIG_SETMASK, &previous, nullptr);
        int null_input = ::open("/dev/null", O_RDONLY);
        if (null_input >= 0 && null_input != STDIN_FILENO) {
            ::dup2(null_input, STDIN_FILENO);
            ::close(null_input);
        }
        ::execv(arguments[0], const_cast<char* const*>(arguments));
        ::_exit(127);
    }
    int fork_errno = errno;
    pthread_sigmask(SIG_SETMASK, &previous, nullptr);
    if (child < 0) {
        running_groups[slot].store(0);
        throw Error("cannot start /bin/sh for: " + command + " (" + std::strerror(fork_errno) + ")");
    }

    // Both sides set the group, so it exists once registered. A signal that
    // swept the table before the group was in it is caught by the second look.
    ::setpgid(child, child);
    running_groups[slot].store(child);
    if (received_signal.load() != 0)
        ::kill(-child, SIGKILL);

    // Wait without reaping, free the slot, then reap: until then the group
    // leader is a zombie, so its group id cannot pass to another process that
    // the handler would kill
    siginfo_t info = {};
    int       waited;
    while ((waited = ::waitid(P_PID, static_cast<id_t>(child), &info, WEXITED | WNOWAIT)) != 0 && errno == EINTR) {
    }
    running_groups[slot].store(0);
    int   status = 0;
    pid_t reaped;
    while ((reaped = ::waitpid(child, &status, 0)) < 0 && errno == EINTR) {
    }
    if (waited != 0 || reaped != child)
        throw Error("cannot wait for /bin/sh running: " + command);
    return WIFEXITED(status) ? WEXITSTATUS(status) : 128 + WTERMSIG(status);
}

// ----------------------------------------------------------------------------
// Piped commands
// ----------------------------------------------------------------------------

PipedCommand start_piped(const std::string& command)
{
    const char* arguments[] = {"/bin/sh", "-c", command.c_str(), nullptr};

    int input[2];
    int output[2];
    if (::socketpair(AF_UNIX, SOCK_STREAM | SOCK_CLOEXEC, 0, input) != 0)
        throw Error("cannot make the input socket of: " + command + " (" + std::strerror(errno) + ")");
    if (::pipe2(output, O_CLOEXEC) != 0) {
        int saved = errno;
        ::close(input[0]);
        ::close(input[1]);
        throw Error("cannot make the output pipe of: " + command + " (" + std::strerror(saved) + ")");
    }
    auto close_all = [&] {
        for (int descriptor : {input[0], input[1], output[0], output[1]})
            ::close(descriptor);
    };

    int slot;
    try {
        slot = claim_slot();
    } catch (...) {
        close_all();
        throw;
    }

    sigset_t stopping, previous;
    sigemptyset(&stopping);
    for (int signal : stopping_signals)
        sigaddset(&stopping, signal);
    pthread_sigmask(SIG_BLOCK, &stopping, &previous);

    pid_t child = ::fork();
    if (child == 0) {
        ::setpgid(0, 0);
        struct sigaction standard = {};
        standard.sa_handler = SIG_DFL;
        for (int signal : stopping_signals)
            ::sigaction(signal, &standard, nullptr);
        ::sigaction(SIGPIPE, &standard, nullptr);
        ::sigprocmask(SIG_SETMASK, &previous, nullptr);
        ::dup2(input[1], STDIN_FILENO);
        ::dup2(output[1], STDOUT_FILENO);
        ::dup2(output[1], STDERR_FILENO);
        ::execv(arguments[0], const_cast<char* const*>(arguments));
        ::_exit(127);
    }
    int fork_errno = errno;
    pthread_sigmask(SIG_SETMASK, &previous, nullptr);
    if (child < 0) {
        running_groups[slot].store(0);
        close_all();
        throw Error("cannot start /bin/sh for: " + command + " (" + std::strerror(fork_errno) + ")");
    }

    ::setpgid(child, child);
    running_groups[slot].store(child);
    if (received_signal.load() != 0)
        ::kill(-child, SIGKILL);

    ::close(input[1]);
    ::close(output[1]);
    PipedCommand piped;
    piped.group  = child;
    piped.input  = input[0];
    piped.output = output[0];
    piped.slot   = slot;
    return piped;
}

int finish_piped(PipedCommand& command)
{
    for (int* descriptor : {&command.input, &command.output})
        if (*descriptor >= 0) {
            ::close(*descriptor);
            *descriptor = -1;
        }
    if (command.group <= 0)
        return 0;

    // as in run_command: the slot is freed before the group leader is reaped
    siginfo_t info = {};
    int       waited;
    while ((waited = ::waitid(P_PID, static_cast<id_t>(command.group), &info, WEXITED | WNOWAIT)) != 0
           && errno == EINTR) {
    }
    running_groups[command.slot].store(0);
    int   status = 0;
    pid_t reaped;
    while ((reaped = ::waitpid(command.group, &status, 0)) < 0 && errno == EINTR) {
    }
    pid_t group   = command.group;
    command.group = 0;
    command.slot  = -1;
    if (waited != 0 || reaped != group)
        throw Error("cannot wait for a piped command, process " + std::to_string(group));
    return WIFEXITED(status) ? WEXITSTATUS(status) : 128 + WTERMSIG(status);
}

int kill_piped(PipedCommand& command)
{
    if (command.group > 0)
        ::kill(-command.group, SIGKILL);
    return finish_piped(command);
}

// ----------------------------------------------------------------------------
// ngspice
// ----------------------------------------------------------------------------

namespace {

std::string shell_quote(const std::string& text)
{
    std::string quoted = "'";
    for (char c : text) {
        if (c == '\'')
            quoted += "'\\''";
        else
            quoted += c;
    }
    return quoted + "'";
}

std::string capture(const std::string& command)
{
    FILE* pipe = ::popen(command.c_str(), "r");
    if (pipe == nullptr)
        throw Error("cannot start: " + command);
    std::string output;
    char        buffer[4096];
    size_t      count;
    while ((count = std::fread(buffer, 1, sizeof buffer, pipe)) > 0)
        output.append(buffer, count);
    ::pclose(pipe);
    return output;
}

}  // namespace

const std::string& ngspice_version()
{
    static std::once_flag once;
    static std::string    version;
    std::call_once(once, [] {
        for (const auto& line : split(capture("ngspice -v 2>&1"), '\n'))
            if (line.find("ngspice-") != std::string::npos) {
                version = trim(line);
                break;
            }
    });
    if (version.empty())
        throw Error("ngspice -v printed no version line; is ngspice on PATH?");
    return version;
}

RunResult run_ngspice(const fs::path& folder, const std::string& deck_name, const std::string& deck_text)
{
    RunResult result;
    result.log_path = folder / (fs::path(deck_name).stem().string() + ".log");
    if ((result.interrupt = interrupted()) != 0) {
        result.exit_code = 128 + result.interrupt;
        return result;
    }

    fs::create_directories(folder);
    write_file_atomic(folder / ".spiceinit", "set num_threads=1\n");
    write_file_atomic(folder / deck_name, deck_text);

    // an earlier log of this deck must not pass for this run's
    std::error_code ignored;
    fs::remove(result.log_path, ignored);

    std::string launch;
    if (const char* prefix = std::getenv("LAUNCH"))
        launch = std::string(prefix) + " ";

    std::string command = "cd " + shell_quote(folder.string()) + " && OMP_NUM_THREADS=1 " + launch
                          + "ngspice -b " + shell_quote(deck_name) + " > "
                          + shell_quote(result.log_path.filename().string()) + " 2>&1";
    result.exit_code = run_command(command);
    result.interrupt = interrupted();
    if (result.interrupt == 0 || fs::exists(result.log_path))
        result.log = read_file(result.log_path);
    return result;
}

}  // namespace flowell::spice
