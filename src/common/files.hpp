// ----------------------------------------------------------------------------
// files.hpp    Whole-file reads and atomic writes
// ----------------------------------------------------------------------------
#pragma once

#include <filesystem>
#include <string>

namespace flowell {

std::string read_file(const std::filesystem::path& path);

// Written to a temporary name beside the target, then renamed over it
void write_file_atomic(const std::filesystem::path& path, const std::string& text);

// Replaces $NAME and ${NAME} with the environment's value; an unset name is an error
std::string expand_environment(const std::string& text);

}  // namespace flowell
