// ----------------------------------------------------------------------------
// check.hpp    One-point checks of the written libraries
// ----------------------------------------------------------------------------
#pragma once

#include <ostream>
#include <string>
#include <vector>

namespace flowell::check {

struct CheckOptions {
    std::string config_path    = "config/flowell.toml";
    std::string decks_folder   = "decks";
    std::string library_folder = "build/lib";              // CORNER/LIBRARY__CORNER.lib
    std::string run_folder     = "build/run/crosscheck";
    std::string pending_path   = "signoff/pending";
};

// The key of the first row of the pending list that matches key, '*' in a row
// matching any text, or empty; an unreadable list is an error
std::string pending_row(const std::string& pending_path, const std::string& key);

// One compared figure: the value read back from the library against ngspice
struct CheckRow {
    std::string figure;       // "energy" or "leakage"
    std::string cell;
    std::string corner;
    std::string item;         // e.g. "A>X rise_power", "state !A"
    double      liberty   = 0;    // library units
    double      ngspice   = 0;    // the same units
    double      error_pct = 0;    // |liberty - ngspice| / |ngspice|
    double      bound_pct = 0;
    bool        pass      = false;
    std::string note;             // a figure printed with the row, not judged
};

// A row whose error is |liberty - ngspice| / |ngspice|; a zero or
// non-finite ngspice value is an error, because it can't be compared
CheckRow compare(const std::string& figure, const std::string& cell, const std::string& corner,
                 const std::string& item, double liberty, double ngspice, double bound_pct);

// Each throws when the check can't run: a missing library, cell or group, a
// garbled table, a failed session or point
std::vector<CheckRow> energy_check(const CheckOptions& options, const std::string& cell);
std::vector<CheckRow> leakage_check(const CheckOptions& options, const std::string& cell);

// One line a row and a closing verdict line; true when every row passed
bool print_rows(const std::vector<CheckRow>& rows, std::ostream& out);

}  // namespace flowell::check
