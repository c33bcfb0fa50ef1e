// ----------------------------------------------------------------------------
// energy.cpp    placeholder until the energy check is written
// ----------------------------------------------------------------------------
#include "check/check.hpp"

#include "common/error.hpp"

namespace flowell::check {

std::vector<CheckRow> energy_check(const CheckOptions&, const std::string& cell)
{
    throw Error("the energy check of " + cell + " is not written yet");
}

}  // namespace flowell::check
