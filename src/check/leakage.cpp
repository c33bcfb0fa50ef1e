// ----------------------------------------------------------------------------
// leakage.cpp    placeholder until the leakage check is written
// ----------------------------------------------------------------------------
#include "check/check.hpp"

#include "common/error.hpp"

namespace flowell::check {

std::vector<CheckRow> leakage_check(const CheckOptions&, const std::string& cell)
{
    throw Error("the leakage check of " + cell + " is not written yet");
}

}  // namespace flowell::check
