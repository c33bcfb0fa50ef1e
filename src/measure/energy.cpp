// ----------------------------------------------------------------------------
// energy.cpp    Internal energy of one edge
// ----------------------------------------------------------------------------
#include "measure/measure.hpp"

#include <cmath>

#include "common/error.hpp"
#include "common/text.hpp"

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
    double band       = final_rail_pct / 100.0 * rail;
    if (std::abs(v_end - final_rail) > band)
        throw PointFailure(record, "the output ended short of its final rail, so the edge is not all in the window");

    // the tail of a node still moving at the window's end
    double end_off   = record.value("end_off");
    double tail_off  = record.value("tail_off");
    double t_settled = record.value("t_settled");
    double e_tail    = record.value("e_tail");
    double v_final   = record.value("v_final");
    if (!(end_off >= 0) || !(tail_off >= 0))
        throw PointFailure(record, "a distance from the static levels is negative");
    if (end_off > band) {
        if (!(t_settled > window))
            throw PointFailure(record, "a node ends the window " + format_value(end_off)
                               + " V from its static level and no tail runs past the window");
        if (tail_off > band)
            throw PointFailure(record, "the tail run lies " + format_value(tail_off)
                               + " V from the window's end levels, so it is not the same edge");
    } else if (t_settled != window || e_tail != 0 || tail_off != 0) {
        throw PointFailure(record, "every node settled in the window, yet the record holds a tail");
    }
    if (std::abs(v_final - final_rail) > band)
        throw PointFailure(record, "the output ended its tail short of its final rail");

    // a source delivers -V*Q, its current being positive into its + node
    double supplied = -(supplies.vpwr * record.value("q_vpwr") + supplies.kapwr * record.value("q_kapwr")
                        + supplies.vgnd * record.value("q_vgnd") + supplies.vpb * record.value("q_vpb")
                        + supplies.vnb * record.value("q_vnb"));

    double leaked = leakage.before * t_mid + leakage.after * (window - t_mid);
    double loaded = output_rising ? load * rail * (v_final - v_start) : 0.0;
    return supplied - leaked + e_tail - loaded;
}

TailComparison compare_tail(double from_end, double whole_run)
{
    if (!std::isfinite(from_end) || !std::isfinite(whole_run))
        throw Error("a tail energy is not a number");
    if (whole_run == 0)
        throw Error("the whole run holds no tail energy to compare with");
    TailComparison result;
    result.error_pct = std::abs(from_end - whole_run) / std::abs(whole_run) * 100.0;
    result.pass      = result.error_pct <= tail_bound_pct;
    return result;
}

}  // namespace flowell::measure
