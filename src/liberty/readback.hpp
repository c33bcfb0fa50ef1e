// ----------------------------------------------------------------------------
// readback.hpp    Cells and tables read back from a written library
// ----------------------------------------------------------------------------
#pragma once

#include <map>
#include <string>

#include "fit/table.hpp"
#include "liberty/parser.hpp"

namespace flowell::liberty {

// The cell group of a library; an error naming the library if it is absent
const Group& library_cell(const Group& library, const std::string& cell);

// index_1, index_2 and values of a table group; a missing or garbled
// attribute, or values that do not match the index, is an error
fit::Table read_table(const Group& table);

// Volts of every voltage_map entry by supply name; an entry that is not
// (name, number), or a name given twice, is an error naming the library
std::map<std::string, double> voltage_map(const Group& library);

}  // namespace flowell::liberty
