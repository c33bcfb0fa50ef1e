// ----------------------------------------------------------------------------
// table.hpp    Two-axis tables and their bilinear interpolation
// ----------------------------------------------------------------------------
#pragma once

#include <vector>

#include <Eigen/Dense>

namespace flowell::fit {

struct Table {
    std::vector<double> index_1;    // rows: input_net_transition
    std::vector<double> index_2;    // columns: total_output_net_capacitance
    Eigen::MatrixXd     values;

    // Bilinear between breakpoints and linear beyond the end intervals, as OpenSTA reads a table
    double at(double x1, double x2) const;
};

// The interval [i, i + 1] of a sorted axis that x falls in, or the end one beyond it
size_t interval(const std::vector<double>& axis, double x);

// Allowed error of a value: the larger of a share of it and an absolute floor
double allowed_error(double value, double percent, double floor);

}  // namespace flowell::fit
