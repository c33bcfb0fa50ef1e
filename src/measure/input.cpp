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

ReceiverCapacitance receiver_capacitance(const spice::Record& record, bool input_rising, double swing)
{
    if (swing <= 0)
        throw PointFailure(record, "the swing is not positive");
    double window = record.value("window");
    double t_in   = record.value("t_in");
    if (!(t_in > 0 && t_in < window))
        throw PointFailure(record, "the input's threshold crossing lies outside the window");

    // each part must be a step of the edge's own sense, about half the swing
    double sense  = input_rising ? 1.0 : -1.0;
    double first  = sense * (record.value("v_in_mid") - record.value("v_in_start"));
    double second = sense * (record.value("v_in_end") - record.value("v_in_mid"));
    if (first < 0.25 * swing || second < 0.25 * swing || first + second < 0.99 * swing)
        throw PointFailure(record, "the input did not make its full edge about its threshold");

    ReceiverCapacitance capacitance;
    capacitance.first  = -sense * record.value("q_first") / first;
    capacitance.second = -sense * record.value("q_second") / second;
    if (!(capacitance.first > 0) || !(capacitance.second > 0))
        throw PointFailure(record, "the input charge has the wrong sign for its edge");
    return capacitance;
}

}  // namespace flowell::measure
