// ----------------------------------------------------------------------------
// readback.cpp    Cells and tables read back from a written library
// ----------------------------------------------------------------------------
#include "liberty/readback.hpp"

#include "common/error.hpp"
#include "common/text.hpp"
#include "liberty/kit.hpp"

namespace flowell::liberty {

namespace {

std::string where(const Group& group)
{
    return group.type + " (" + group.name() + ") on line " + std::to_string(group.line);
}

}  // namespace

const Group& library_cell(const Group& library, const std::string& cell)
{
    if (const Group* found = library.find_group("cell", cell))
        return *found;
    throw Error("library " + library.name() + " has no cell " + cell);
}

fit::Table read_table(const Group& table)
{
    fit::Table result;
    result.index_1 = parse_list(table.attribute("index_1").text(), where(table) + " index_1");
    result.index_2 = parse_list(table.attribute("index_2").text(), where(table) + " index_2");

    const Attribute& values = table.attribute("values");
    auto rows = static_cast<Eigen::Index>(result.index_1.size());
    auto cols = static_cast<Eigen::Index>(result.index_2.size());
    if (static_cast<Eigen::Index>(values.values.size()) != rows)
        throw Error(where(table) + " has " + std::to_string(values.values.size()) + " rows of values for "
                    + std::to_string(rows) + " slews");
    result.values.resize(rows, cols);
    for (Eigen::Index i = 0; i < rows; ++i) {
        auto row = parse_list(values.values[static_cast<size_t>(i)].text, where(table) + " values");
        if (static_cast<Eigen::Index>(row.size()) != cols)
            throw Error(where(table) + " row " + std::to_string(i + 1) + " has " + std::to_string(row.size())
                        + " values for " + std::to_string(cols) + " loads");
        for (Eigen::Index j = 0; j < cols; ++j)
            result.values(i, j) = row[static_cast<size_t>(j)];
    }
    return result;
}

std::map<std::string, double> voltage_map(const Group& library)
{
    std::string where = "library " + library.name();
    std::map<std::string, double> supplies;
    for (const auto& attribute : library.attributes) {
        if (attribute.name != "voltage_map")
            continue;
        if (attribute.values.size() != 2)
            throw Error(where + ": voltage_map on line " + std::to_string(attribute.line) + " is not (name, volts)");
        const std::string& name  = attribute.values[0].text;
        auto               volts = parse_number(attribute.values[1].text);
        if (!volts)
            throw Error(where + ": voltage_map " + name + " '" + attribute.values[1].text + "' is not a number");
        if (!supplies.emplace(name, *volts).second)
            throw Error(where + ": voltage_map " + name + " is given twice");
    }
    return supplies;
}

}  // namespace flowell::liberty
