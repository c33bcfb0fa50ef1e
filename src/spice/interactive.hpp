// ----------------------------------------------------------------------------
// interactive.hpp    ngspice in pipe mode, one exchange at a time
// ----------------------------------------------------------------------------
#pragma once

#include <filesystem>
#include <fstream>
#include <string>

#include "spice/records.hpp"
#include "spice/runner.hpp"

namespace flowell::spice {

// The output of one exchange: every line before the marker, and its records
struct Exchange {
    std::string text;
    Log         log;
};

// One "ngspice -p" in a worker's folder, with a LAUNCH prefix as batch runs
// have it and a .spiceinit of one thread, in a process group that a
// stopping signal kills. NAME.commands in the folder holds what was sent and
// NAME.transcript what came back.
class PipedNgspice {
public:
    PipedNgspice(const std::filesystem::path& folder, const std::string& name,
                 const std::string& program = "ngspice");
    ~PipedNgspice();

    PipedNgspice(const PipedNgspice&)            = delete;
    PipedNgspice& operator=(const PipedNgspice&) = delete;

    // Sends the commands and an echo of a marker, and reads every line up to
    // the line that equals the marker. An error line, or ngspice's warning of
    // PWL times that do not increase, throws naming what and the transcript;
    // so does an end of output before the marker, a simulator fault. A
    // signal to flowell throws Interrupted.
    Exchange exchange(const std::string& commands, const std::string& what);

    // Sends quit and waits; a non-zero exit throws naming the transcript
    void finish();

    const std::filesystem::path& transcript() const { return transcript_path_; }

private:
    void write_all(const std::string& text, const std::string& marker, std::string& received);

    PipedCommand          command_;
    std::filesystem::path transcript_path_;
    std::ofstream         transcript_;
    std::ofstream         commands_;
    std::string           pending_;    // output after the last marker
    int                   markers_ = 0;
    bool                  ended_   = false;
};

// A line of pipe-mode output without the prompts ("ngspice 12 -> ") that
// ngspice prints before each command it reads
std::string without_prompts(const std::string& line);

}  // namespace flowell::spice
