// ----------------------------------------------------------------------------
// check.cpp    One-point checks of the written libraries
// ----------------------------------------------------------------------------
#include "check/check.hpp"

#include <cmath>
#include <fstream>
#include <sstream>

#include <fnmatch.h>

#include <fmt/format.h>

#include "common/error.hpp"

namespace flowell::check {

CheckRow compare(const std::string& figure, const std::string& cell, const std::string& corner,
                 const std::string& item, double liberty, double ngspice, double bound_pct)
{
    std::string where = figure + " " + cell + " " + corner + " " + item;
    if (!std::isfinite(liberty))
        throw Error(where + ": the library value is not a number");
    if (!std::isfinite(ngspice) || ngspice == 0)
        throw Error(where + ": the ngspice value " + fmt::format("{:g}", ngspice) + " can't be compared");

    CheckRow row;
    row.figure    = figure;
    row.cell      = cell;
    row.corner    = corner;
    row.item      = item;
    row.liberty   = liberty;
    row.ngspice   = ngspice;
    row.error_pct = 100.0 * std::abs(liberty - ngspice) / std::abs(ngspice);
    row.bound_pct = bound_pct;
    row.pass      = row.error_pct <= bound_pct;
    return row;
}

std::string pending_row(const std::string& pending_path, const std::string& key)
{
    std::ifstream file(pending_path);
    if (!file)
        throw Error("can't read the pending list " + pending_path);
    std::string line;
    while (std::getline(file, line)) {
        std::istringstream words(line);
        std::string        row;
        if (!(words >> row) || row[0] == '#')
            continue;
        if (fnmatch(row.c_str(), key.c_str(), 0) == 0)
            return row;
    }
    return {};
}

bool print_rows(const std::vector<CheckRow>& rows, std::ostream& out)
{
    size_t failed = 0;
    for (const auto& row : rows) {
        out << fmt::format("crosscheck {} {} {} {}: liberty {:.6g} ngspice {:.6g} error {:.3f}% bound {:g}% {}{}\n",
                           row.figure, row.cell, row.corner, row.item, row.liberty, row.ngspice, row.error_pct,
                           row.bound_pct, row.pass ? "pass" : "FAIL", row.note.empty() ? "" : " (" + row.note + ")");
        failed += row.pass ? 0 : 1;
    }
    if (rows.empty()) {
        out << "crosscheck: no row was compared, FAIL\n";
        return false;
    }
    out << fmt::format("crosscheck: {} of {} rows passed, {}\n", rows.size() - failed, rows.size(),
                       failed == 0 ? "PASS" : "FAIL");
    return failed == 0;
}

}  // namespace flowell::check
