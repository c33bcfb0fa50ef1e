// ----------------------------------------------------------------------------
// check_text.hpp    Error messages and text search of the check tests
// ----------------------------------------------------------------------------
#pragma once

#include <functional>
#include <string>

#include "common/error.hpp"

namespace flowell::test {

// The message of the error that action throws, or "no error"
inline std::string error_of(const std::function<void()>& action)
{
    try {
        action();
    } catch (const Error& error) {
        return error.what();
    }
    return "no error";
}

inline bool contains(const std::string& text, const std::string& part)
{
    return text.find(part) != std::string::npos;
}

}  // namespace flowell::test
