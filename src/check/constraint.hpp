// ----------------------------------------------------------------------------
// constraint.hpp    Setup, hold and pulse width read back and probed
// ----------------------------------------------------------------------------
#pragma once

#include <filesystem>
#include <string>
#include <utility>
#include <vector>

#include <Eigen/Dense>

#include "check/check.hpp"
#include "flow/plan.hpp"
#include "liberty/parser.hpp"

namespace flowell::check {

// A written constraint is probed this far to each side of its value
constexpr double constraint_margin_ps = 5.0;

// One rise_constraint or fall_constraint table read back
struct WrittenConstraint {
    std::string         pin;            // D, or SLEEP_B for its pulse width
    std::string         related_pin;
    std::string         timing_type;    // setup_falling, hold_falling or min_pulse_width
    bool                rising = true;  // rise_constraint
    std::vector<double> index_1;        // ns, related pin transition
    std::vector<double> index_2;        // ns, constrained pin transition; empty for a width
    Eigen::MatrixXd     values;         // ns; one column for a width
    std::string         where;          // the table's group and line

    std::string name() const;    // e.g. "D setup_falling rise_constraint"
};

// Every constraint table that the kit gives the cell, read back from a
// written cell group. A missing or doubled group or table, a garbled value,
// or a table unlike its index or unlike the kit's constraint index throws
// naming the group.
std::vector<WrittenConstraint> read_constraints(const liberty::Group& cell, const flow::CellContext& context);

// Each table at its middle point: the written value plus the margin must
// hold and minus the margin must be lost, by the classifier of the
// searches; a pulse width must hold at both data levels and be lost at one.
// The tables are probed by corner in one ngspice process; a run that fails
// or cannot be judged throws.
std::vector<CheckRow> constraint_rows(const flow::CellContext& context,
                                      const std::vector<std::pair<std::string, WrittenConstraint>>& tables,
                                      const std::filesystem::path& run_folder);

// Reads every corner's merged library back and probes its constraints
std::vector<CheckRow> constraint_check(const CheckOptions& options, const std::string& cell);

}  // namespace flowell::check
