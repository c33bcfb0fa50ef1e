// ----------------------------------------------------------------------------
// timing.cpp    Delay and slew of one edge
// ----------------------------------------------------------------------------
#include "measure/measure.hpp"

#include <cmath>

#include "common/text.hpp"

namespace flowell::measure {

PointFailure::PointFailure(const spice::Record& record, const std::string& why)
    : Error("point " + record.block + "/" + record.id + ": " + why)
{
}

namespace {

double time_in_window(const spice::Record& record, const std::string& key, double window)
{
    double time = record.value(key);
    if (time < 0 || time > window)
        throw PointFailure(record, key + " lies outside the window");
    return time;
}

}  // namespace

EdgeTiming edge_timing(const spice::Record& record, bool output_rising, const liberty::Thresholds& thresholds,
                       double swing)
{
    if (swing <= 0)
        throw PointFailure(record, "the swing is not positive");
    double window = record.value("window");
    double t_in   = time_in_window(record, "t_in", window);
    double t_mid  = time_in_window(record, "t_mid", window);
    double t_low  = time_in_window(record, "t_low", window);
    double t_high = time_in_window(record, "t_high", window);
    double v_end  = record.value("v_end");

    double lower = (output_rising ? thresholds.slew_lower_rise : thresholds.slew_lower_fall) / 100.0 * swing;
    double upper = (output_rising ? thresholds.slew_upper_rise : thresholds.slew_upper_fall) / 100.0 * swing;
    if (output_rising && v_end < upper)
        throw PointFailure(record, "the output did not rise past the upper slew threshold in the window");
    if (!output_rising && v_end > lower)
        throw PointFailure(record, "the output did not fall past the lower slew threshold in the window");

    double first  = output_rising ? t_low : t_high;
    double second = output_rising ? t_high : t_low;
    if (!(first < t_mid && t_mid < second))
        throw PointFailure(record, "the output crossed its thresholds out of order");
    if (thresholds.slew_derate <= 0)
        throw PointFailure(record, "slew_derate_from_library is not positive");

    EdgeTiming timing;
    timing.delay = t_mid - t_in;
    timing.slew  = (second - first) / thresholds.slew_derate;
    return timing;
}

void written_start(const spice::Record& record, double level, double swing, double held_pct, double settle_pct)
{
    if (!(swing > 0))
        throw PointFailure(record, "the swing is not positive");
    double start = record.value("v_start");
    double moved = record.value("pre_off");
    if (!(std::abs(start - level) <= held_pct / 100.0 * swing))
        throw PointFailure(record, "the latch output was written to " + format_value(level) + " V but starts the edge at "
                                   + format_value(start) + " V");
    if (!(moved >= 0 && moved <= settle_pct / 100.0 * swing))
        throw PointFailure(record, "a node of the cell moved " + format_value(moved)
                                   + " V over the last decade of the rest after the latch write, so the cell had not "
                                     "settled before the edge");
}

}  // namespace flowell::measure
