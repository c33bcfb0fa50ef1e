// ----------------------------------------------------------------------------
// error.cpp    Flowell error type with its source position
// ----------------------------------------------------------------------------
#include "common/error.hpp"

namespace flowell {

Error::Error(const std::string& message) : std::runtime_error(message) {}

Error::Error(const std::string& file, int line, const std::string& message)
    : std::runtime_error(file + ":" + std::to_string(line) + ": " + message) {}

}  // namespace flowell
