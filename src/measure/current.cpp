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

const std::vector<double>& corner_steps()
{
    static const std::vector<double> steps = {-0.01, -0.002, 0, 0.002, 0.005, 0.01, 0.02, 0.05};
    return steps;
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
std::vector<size_t> greedy(const CurrentSamples& samples, double segment_tolerance, double direction)
{
    size_t              last = samples.times.size() - 1;
    std::vector<size_t> kept = {0};
    size_t              a    = 0;
    while (a < last) {
        size_t reach = a + 1;
        for (size_t b = a + 2; b <= last; ++b) {
            bool fits = direction * line_charge(samples, a, b, samples.times[b]) > 0;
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

std::vector<size_t> compress_current(const CurrentSamples& samples, double tolerance, size_t max_points,
                                     double direction)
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

    // OpenSTA integrates the written current into a voltage that must move
    // on at every point, so no segment may add nothing or go back
    auto forward = [&](const std::vector<size_t>& kept) {
        for (size_t s = 0; s + 1 < kept.size(); ++s)
            if (!(direction * line_charge(samples, kept[s], kept[s + 1], samples.times[kept[s + 1]]) > 0))
                return false;
        return true;
    };
    if (!forward(all))
        throw Error("the current samples hold a stretch that adds no charge in the edge's direction");

    // a segment's own share of the bound: the largest found, by halving and
    // then bisection, at which the running charge holds
    std::vector<size_t> best = all;
    auto holds = [&](double segment) {
        auto kept = greedy(samples, segment, direction);
        bool good = forward(kept) && running_charge_error(samples, kept) <= tolerance;
        if (good && kept.size() < best.size())
            best = kept;
        return good;
    };
    double failing = 2 * tolerance;
    double passing = 0;
    for (int halving = 0; halving <= 20 && passing == 0; ++halving) {
        double segment = tolerance * std::ldexp(1.0, -halving);
        if (holds(segment))
            passing = segment;
        else
            failing = segment;
    }
    for (int step = 0; step < 12 && passing > 0; ++step) {
        double middle = 0.5 * (passing + failing);
        if (holds(middle))
            passing = middle;
        else
            failing = middle;
    }
    if (best.size() > max_points)
        throw Error(fmt::format("the current needs {} points to keep its charge within the bound, more than {}",
                                best.size(), max_points));
    return best;
}

// ----------------------------------------------------------------------------
// Vector of a record
// ----------------------------------------------------------------------------

CurrentSamples current_samples(const spice::Record& record, bool output_rising, double load, double swing)
{
    if (!(swing > 0) || !(load > 0))
        throw PointFailure(record, "the swing or the load is not positive");
    const auto& shares = current_shares();
    const auto& times  = record.values_of("wt0");
    if (times.size() != shares.size())
        throw PointFailure(record, fmt::format("the output current has {} times at shares, not {}", times.size(),
                                               shares.size()));
    for (size_t k = 1; k < times.size(); ++k)
        if (!(times[k] > times[k - 1]))
            throw PointFailure(record, "the output crossed its shares of the swing out of order");

    // (time, dv/dt, share of the swing) of every group inside the span, in time order
    struct Sample {
        double time, slope, share;
    };
    std::vector<Sample> merged;
    size_t              groups = 0;
    for (; record.series.count("wt" + std::to_string(groups)) > 0; ++groups) {
        std::string group  = std::to_string(groups);
        const auto& at     = record.values_of("wt" + group);
        const auto& levels = record.values_of("wv" + group);
        const auto& slopes = record.values_of("wi" + group);
        if (levels.size() != at.size() || slopes.size() != at.size())
            throw PointFailure(record, "the output current's sample group " + group + " has unpaired values");
        for (size_t k = 0; k < at.size(); ++k) {
            if (at[k] < times.front() || at[k] > times.back())
                continue;
            double share = output_rising ? levels[k] / swing : 1 - levels[k] / swing;
            merged.push_back({at[k], slopes[k], share});
        }
    }
    size_t even = static_cast<size_t>(current_even_samples);
    if (groups < 2 || record.values_of("wt1").size() != even)
        throw PointFailure(record, "the output current lacks its samples at the shares and at even times");
    std::stable_sort(merged.begin(), merged.end(), [](const Sample& a, const Sample& b) { return a.time < b.time; });

    CurrentSamples samples;
    double         sign = output_rising ? 1.0 : -1.0;
    for (const auto& sample : merged) {
        if (!samples.times.empty() && !(sample.time > samples.times.back()))
            continue;    // a time printed twice keeps its first sample
        samples.times.push_back(sample.time);
        samples.currents.push_back(load * sample.slope);
        samples.charges.push_back(sign * load * swing * (sample.share - merged.front().share));
    }
    return samples;
}

CurrentVector output_current(const spice::Record& record, bool output_rising, double load, double swing,
                             double ramp_start)
{
    CurrentSamples      samples = current_samples(record, output_rising, load, swing);
    double              sign    = output_rising ? 1.0 : -1.0;
    std::vector<size_t> kept;
    try {
        kept = compress_current(samples, vector_charge_pct / 100.0 * load * swing, vector_points_max, sign);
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
