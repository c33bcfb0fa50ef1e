// ----------------------------------------------------------------------------
// leakage.cpp    Static power of one state from all sources
// ----------------------------------------------------------------------------
#include "measure/measure.hpp"

#include <cmath>

namespace flowell::measure {

double leakage_power(const spice::Record& record, bool output_high, double swing)
{
    static const char* const supplies[] = {"vpwr", "kapwr", "vgnd", "vpb", "vnb"};

    // power delivered by a source is -V*I, its current being positive into its + node
    double power = 0;
    for (const char* supply : supplies)
        power -= record.value(std::string("v_") + supply) * record.value(std::string("i_") + supply);

    double output   = record.value("v_out");
    double expected = output_high ? swing : 0.0;
    if (std::abs(output - expected) > 0.1 * swing)
        throw PointFailure(record, "the output is not at the level its function gives");
    if (!(power > 0))
        throw PointFailure(record, "the cell delivers power, which a passive cell cannot");
    return power;
}

}  // namespace flowell::measure
