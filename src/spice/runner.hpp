// ----------------------------------------------------------------------------
// runner.hpp    ngspice batch runs in a worker's folder
// ----------------------------------------------------------------------------
#pragma once

#include <filesystem>
#include <stdexcept>
#include <string>

#include <sys/types.h>

namespace flowell::spice {

struct RunResult {
    int         exit_code = 0;    // or 128 + the signal that ended the run
    int         interrupt = 0;    // the signal that stopped flowell, or 0
    std::string log;
    std::filesystem::path log_path;
};

// The version line of the ngspice on PATH, read once a run
const std::string& ngspice_version();

// Writes the deck and a .spiceinit with one thread into the folder, runs
// "ngspice -b" there and returns its log; a LAUNCH prefix is put in front.
// Once flowell is interrupted no run is started, and the result says so.
RunResult run_ngspice(const std::filesystem::path& folder, const std::string& deck_name,
                      const std::string& deck_text);

// ----------------------------------------------------------------------------
// Interrupts
// ----------------------------------------------------------------------------

// A run ended by SIGINT, SIGTERM or SIGHUP to flowell. It is not an Error, so
// no handler of a failed session or check takes it for one.
class Interrupted : public std::runtime_error {
public:
    explicit Interrupted(int signal);

    int signal() const { return signal_; }

private:
    int signal_;
};

// SIGINT, SIGTERM and SIGHUP record the signal and kill the process group of
// every running command; an ignored SIGHUP stays ignored
void install_interrupt_handlers();

// The first of those signals received, or 0
int interrupted();

// SIGINT, SIGTERM, SIGHUP, or "signal N"
std::string signal_name(int signal);

// Runs "/bin/sh -c COMMAND" in a process group of its own and waits for it;
// gives the exit code, or 128 + the signal that ended the shell
int run_command(const std::string& command);

// ----------------------------------------------------------------------------
// Piped commands
// ----------------------------------------------------------------------------

// A command whose standard input is the socket input, so that a write after
// the command has gone gives EPIPE rather than SIGPIPE, and whose standard
// output and standard error both come through the pipe output
struct PipedCommand {
    pid_t group  = 0;
    int   input  = -1;
    int   output = -1;
    int   slot   = -1;
};

// Runs "/bin/sh -c COMMAND" in a process group of its own, registered like
// run_command's, so that a stopping signal kills it
PipedCommand start_piped(const std::string& command);

// Closes both descriptors, waits for the command and frees its slot; gives
// the exit code, or 128 + the signal that ended the shell
int finish_piped(PipedCommand& command);

// Kills the command's process group, then finishes it
int kill_piped(PipedCommand& command);

}  // namespace flowell::spice
