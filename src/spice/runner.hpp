// ----------------------------------------------------------------------------
// runner.hpp    ngspice batch runs in a worker's folder
// ----------------------------------------------------------------------------
#pragma once

#include <filesystem>
#include <string>

namespace flowell::spice {

struct RunResult {
    int         exit_code = 0;
    std::string log;
    std::filesystem::path log_path;
};

// The version line of the ngspice on PATH, read once a run
const std::string& ngspice_version();

// Writes the deck and a .spiceinit with one thread into the folder, runs
// "ngspice -b" there and returns its log; a LAUNCH prefix is put in front
RunResult run_ngspice(const std::filesystem::path& folder, const std::string& deck_name,
                      const std::string& deck_text);

}  // namespace flowell::spice
