// ----------------------------------------------------------------------------
// input.cpp    Pin capacitance as charge over swing
// ----------------------------------------------------------------------------
#include "measure/measure.hpp"

#include <cmath>

namespace flowell::measure {

double pin_capacitance(const spice::Record& record, bool input_rising, double swing)
{
    if (swing <= 0)
        throw PointFailure(record, "the swing is not positive");
    double charge = record.value("q_in");
    double step   = record.value("v_in_end") - record.value("v_in_start");
    record.value("v_end");

    // the source's current is positive into its + node, so charge given to the pin is -q_in
    if ((step > 0) != input_rising || std::abs(step) < 0.99 * swing)
        throw PointFailure(record, "the input did not make its full edge");
    double capacitance = -charge / step;
    if (!(capacitance > 0))
        throw PointFailure(record, "the input charge has the wrong sign for its edge");
    return capacitance;
}

}  // namespace flowell::measure
