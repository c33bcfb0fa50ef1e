// ----------------------------------------------------------------------------
// table.cpp    Two-axis tables and their bilinear interpolation
// ----------------------------------------------------------------------------
#include "fit/table.hpp"

#include <algorithm>
#include <cmath>

#include "common/error.hpp"

namespace flowell::fit {

size_t interval(const std::vector<double>& axis, double x)
{
    if (axis.size() < 2)
        throw Error("an axis needs two breakpoints to interpolate");
    auto upper = std::upper_bound(axis.begin() + 1, axis.end() - 1, x);
    return static_cast<size_t>(upper - axis.begin()) - 1;
}

double Table::at(double x1, double x2) const
{
    if (values.rows() != static_cast<Eigen::Index>(index_1.size())
        || values.cols() != static_cast<Eigen::Index>(index_2.size()))
        throw Error("a table's values do not match its index");

    size_t i = interval(index_1, x1);
    size_t j = interval(index_2, x2);
    double u = (x1 - index_1[i]) / (index_1[i + 1] - index_1[i]);
    double v = (x2 - index_2[j]) / (index_2[j + 1] - index_2[j]);

    auto r = static_cast<Eigen::Index>(i);
    auto c = static_cast<Eigen::Index>(j);
    return (1 - u) * (1 - v) * values(r, c) + u * (1 - v) * values(r + 1, c)
           + (1 - u) * v * values(r, c + 1) + u * v * values(r + 1, c + 1);
}

double allowed_error(double value, double percent, double floor)
{
    return std::max(std::abs(value) * percent / 100.0, floor);
}

}  // namespace flowell::fit
