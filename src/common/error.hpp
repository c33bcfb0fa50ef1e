// ----------------------------------------------------------------------------
// error.hpp    Flowell error type with its source position
// ----------------------------------------------------------------------------
#pragma once

#include <stdexcept>
#include <string>

namespace flowell {

class Error : public std::runtime_error {
public:
    explicit Error(const std::string& message);
    Error(const std::string& file, int line, const std::string& message);
};

}  // namespace flowell
