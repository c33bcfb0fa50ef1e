// ----------------------------------------------------------------------------
// energy.cpp    Internal energy of one edge
// ----------------------------------------------------------------------------
#include "measure/measure.hpp"

#include <cmath>

namespace flowell::measure {

double internal_energy(const spice::Record& record, bool output_rising, const SupplyVoltages& supplies,
                       double load, double rail, const EdgeLeakage& leakage, double final_rail_pct)
{
    if (rail <= 0)
        throw PointFailure(record, "the swing is not positive");
    if (load < 0)
        throw PointFailure(record, "the load is negative");
    if (!(leakage.before >= 0) || !(leakage.after >= 0))
        throw PointFailure(record, "the leakage of the states around the edge is not a power");

    double window = record.value("window");
    double t_mid  = record.value("t_mid");
    if (!(window > 0) || t_mid < 0 || t_mid > window)
        throw PointFailure(record, "t_mid lies outside the window");

    // the output must start at its own rail and move towards the other
    double v_start = record.value("v_start");
    double v_end   = record.value("v_end");
    bool   at_start_rail = output_rising ? v_start < 0.1 * rail : v_start > 0.9 * rail;
    if (!at_start_rail)
        throw PointFailure(record, "the output did not start at the rail its edge leaves");
    double final_rail = output_rising ? rail : 0.0;
    if (std::abs(v_end - final_rail) > final_rail_pct / 100.0 * rail)
        throw PointFailure(record, "the output ended short of its final rail, so the edge is not all in the window");

    // a source delivers -V*Q, its current being positive into its + node
    double supplied = -(supplies.vpwr * record.value("q_vpwr") + supplies.kapwr * record.value("q_kapwr")
                        + supplies.vgnd * record.value("q_vgnd") + supplies.vpb * record.value("q_vpb")
                        + supplies.vnb * record.value("q_vnb"));

    double leaked = leakage.before * t_mid + leakage.after * (window - t_mid);
    double loaded = output_rising ? load * rail * (v_end - v_start) : 0.0;
    return supplied - leaked - loaded;
}

}  // namespace flowell::measure
