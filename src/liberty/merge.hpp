// ----------------------------------------------------------------------------
// merge.hpp    One library a corner from the cells' own libraries
// ----------------------------------------------------------------------------
#pragma once

#include <string>
#include <vector>

namespace flowell::liberty {

// Every header must be identical; a cell may appear once
std::string merge_libraries(const std::vector<std::string>& paths, const std::string& comment);

}  // namespace flowell::liberty
