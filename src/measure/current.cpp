// ----------------------------------------------------------------------------
// current.cpp    Output current vectors for CCS
// ----------------------------------------------------------------------------
#include "measure/current.hpp"

#include <algorithm>
#include <cmath>

#include <fmt/format.h>

#include "common/error.hpp"
#include "measure/measure.hpp"

namespace flowell::measure {

const std::vector<double>& current_shares()
{
    static const std::vector<double> shares = [] {
        std::vector<double> list = {0.005, 0.0075, 0.01, 0.015, 0.02, 0.03, 0.04, 0.05};
        for (int step = 3; step <= 37; ++step)
            list.push_back(0.025 * step);
        for (double share : {0.95, 0.96, 0.97, 0.98, 0.985, 0.99, 0.9925, 0.995})
            list.push_back(share);
        return list;
    }();
    return shares;
}

// ----------------------------------------------------------------------------
// Compression
// ----------------------------------------------------------------------------

namespace {

// Charge of the line from (t_a, i_a) to (t_b, i_b) between t_a and t
double line_charge(const CurrentSamples& samples, size_t a, size_t b, double t)
{
    double span  = samples.times[b] - samples.times[a];
    double slope = (samples.currents[b] - samples.currents[a]) / span;
    double dt    = t - samples.times[a];
    return samples.currents[a] * dt + 0.5 * slope * dt * dt;
}

// Kept samples, each segment reaching as far as its own error allows
std::vector<size_t> greedy(const CurrentSamples& samples, double segment_tolerance)
{
    size_t              last = samples.times.size() - 1;
    std::vector<size_t> kept = {0};
    size_t              a    = 0;
    while (a < last) {
        size_t reach = a + 1;
        for (size_t b = a + 2; b <= last; ++b) {
            bool fits = true;
            for (size_t k = a + 1; k <= b && fits; ++k) {
                double truth = samples.charges[k] - samples.charges[a];
                fits = std::abs(line_charge(samples, a, b, samples.times[k]) - truth) <= segment_tolerance;
            }
            if (!fits)
                break;
            reach = b;
        }
        kept.push_back(reach);
        a = reach;
    }
    return kept;
}

}  // namespace

double running_charge_error(const CurrentSamples& samples, const std::vector<size_t>& kept)
{
    double worst   = 0;
    double written = 0;
    for (size_t s = 0; s + 1 < kept.size(); ++s) {
        size_t a = kept[s], b = kept[s + 1];
        for (size_t k = a + 1; k <= b; ++k) {
            double error = written + line_charge(samples, a, b, samples.times[k]) - (samples.charges[k] - samples.charges[0]);
            worst = std::max(worst, std::abs(error));
        }
        written += line_charge(samples, a, b, samples.times[b]);
    }
    return worst;
}

std::vector<size_t> compress_current(const CurrentSamples& samples, double tolerance, size_t max_points)
{
    size_t count = samples.times.size();
    if (count < 2 || samples.currents.size() != count || samples.charges.size() != count)
        throw Error("a current vector needs at least two samples, each with a time, a current and a charge");
    for (size_t k = 1; k < count; ++k)
        if (!(samples.times[k] > samples.times[k - 1]))
            throw Error("the current samples' times do not increase");

    std::vector<size_t> all(count);
    for (size_t k = 0; k < count; ++k)
        all[k] = k;
    double own = running_charge_error(samples, all);
    if (own > tolerance)
        throw Error(fmt::format("the current samples themselves miss their charge by {:.2f} times the bound",
                                own / tolerance));

    // a segment's own share of the bound, halved until the running charge holds
    std::vector<size_t> best = all;
    for (int halving = 0; halving <= 20; ++halving) {
        auto kept = greedy(samples, tolerance * std::ldexp(1.0, -halving));
        if (kept.size() < best.size() && running_charge_error(samples, kept) <= tolerance)
            best = kept;
    }
    if (best.size() > max_points)
        throw Error(fmt::format("the current needs {} points to keep its charge within the bound, more than {}",
                                best.size(), max_points));
    return best;
}

// ----------------------------------------------------------------------------
// Vector of a record
// ----------------------------------------------------------------------------

CurrentVector output_current(const spice::Record& record, bool output_rising, double load, double swing,
                             double ramp_start)
{
    if (!(swing > 0) || !(load > 0))
        throw PointFailure(record, "the swing or the load is not positive");
    const auto& shares = current_shares();
    const auto& times  = record.values_of("ct");
    const auto& slopes = record.values_of("ci");
    if (times.size() != shares.size() || slopes.size() != shares.size())
        throw PointFailure(record, fmt::format("the output current has {} times and {} slopes, not {}",
                                               times.size(), slopes.size(), shares.size()));

    CurrentSamples samples;
    double         sign = output_rising ? 1.0 : -1.0;
    for (size_t k = 0; k < shares.size(); ++k) {
        // a zero current would repeat a voltage of the integrated waveform
        if (!(sign * slopes[k] > 0))
            throw PointFailure(record, fmt::format("the output current at {:g}% of the swing is zero or has the "
                                                   "sign of the other edge", 100 * shares[k]));
        samples.times.push_back(times[k]);
        samples.currents.push_back(load * slopes[k]);
        samples.charges.push_back(sign * load * swing * shares[k]);
    }

    std::vector<size_t> kept;
    try {
        kept = compress_current(samples, vector_charge_pct / 100.0 * load * swing, vector_points_max);
    } catch (const Error& error) {
        throw PointFailure(record, error.what());
    }

    double t_in = record.value("t_in");
    if (t_in < ramp_start)
        throw PointFailure(record, "the input crossed its threshold before the ramp started");
    CurrentVector vector;
    vector.reference_time = t_in - ramp_start;
    for (size_t k : kept) {
        vector.times.push_back(samples.times[k] - ramp_start);
        vector.currents.push_back(samples.currents[k]);
    }
    if (vector.times.front() < 0)
        throw PointFailure(record, "the output current starts before the input ramp");
    return vector;
}

}  // namespace flowell::measure
