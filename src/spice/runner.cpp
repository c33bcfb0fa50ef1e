// ----------------------------------------------------------------------------
// runner.cpp    ngspice batch runs in a worker's folder
// ----------------------------------------------------------------------------
#include "spice/runner.hpp"

#include <cstdio>
#include <cstdlib>
#include <mutex>
#include <sys/wait.h>

#include "common/error.hpp"
#include "common/files.hpp"
#include "common/text.hpp"

namespace flowell::spice {

namespace fs = std::filesystem;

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
    fs::create_directories(folder);
    write_file_atomic(folder / ".spiceinit", "set num_threads=1\n");
    write_file_atomic(folder / deck_name, deck_text);

    std::string launch;
    if (const char* prefix = std::getenv("LAUNCH"))
        launch = std::string(prefix) + " ";

    RunResult result;
    result.log_path = folder / (fs::path(deck_name).stem().string() + ".log");
    std::string command = "cd " + shell_quote(folder.string()) + " && OMP_NUM_THREADS=1 " + launch
                          + "ngspice -b " + shell_quote(deck_name) + " > "
                          + shell_quote(result.log_path.filename().string()) + " 2>&1";
    int status = std::system(command.c_str());
    result.exit_code = WIFEXITED(status) ? WEXITSTATUS(status) : 128 + WTERMSIG(status);
    result.log = read_file(result.log_path);
    return result;
}

}  // namespace flowell::spice
