// ----------------------------------------------------------------------------
// test_current.cpp    Output current vectors and their compression
// ----------------------------------------------------------------------------
#include <gtest/gtest.h>

#include <cmath>
#include <fstream>
#include <iterator>
#include <sstream>
#include <string>
#include <vector>

#include "common/error.hpp"
#include "measure/current.hpp"
#include "measure/measure.hpp"
#include "spice/records.hpp"

using flowell::Error;
using flowell::measure::compress_current;
using flowell::measure::current_even_samples;
using flowell::measure::current_shares;
using flowell::measure::CurrentSamples;
using flowell::measure::CurrentVector;
using flowell::measure::output_current;
using flowell::measure::PointFailure;
using flowell::measure::running_charge_error;
using flowell::spice::Record;

namespace {

const double swing      = 1.8;
const double load       = 10e-15;
const double ramp_start = 10e-12;

// ----------------------------------------------------------------------------
// Samples
// ----------------------------------------------------------------------------

// A current that alternates between 1 and 0.1 A a second apart, its charges
// those of its own trapezoids: dropping any inner sample moves the running
// charge by 0.45 C, far past 0.5% of the total
CurrentSamples zigzag(size_t count)
{
    CurrentSamples samples;
    double charge = 0;
    for (size_t k = 0; k < count; ++k) {
        double current = k % 2 == 0 ? 0.1 : 1.0;
        if (k > 0)
            charge += 0.5 * (current + samples.currents.back());
        samples.times.push_back(static_cast<double>(k));
        samples.currents.push_back(current);
        samples.charges.push_back(charge);
    }
    return samples;
}

double total(const CurrentSamples& samples)
{
    return samples.charges.back() - samples.charges.front();
}

// A smooth pulse, 1 - cos over one period, with its exact charge
CurrentSamples pulse(size_t count)
{
    CurrentSamples samples;
    const double   pi = std::acos(-1.0);
    for (size_t k = 0; k < count; ++k) {
        double t = 0.01 + 0.98 * static_cast<double>(k) / static_cast<double>(count - 1);
        samples.times.push_back(t);
        samples.currents.push_back(1 - std::cos(2 * pi * t));
        samples.charges.push_back(t - std::sin(2 * pi * t) / (2 * pi));
    }
    return samples;
}

// ----------------------------------------------------------------------------
// Records
// ----------------------------------------------------------------------------

// A rising edge into 10 fF at a constant dv/dt from 20 ps: the output crosses
// share s of the swing at 20 ps + s x 100 ps, and the input's threshold at
// 50 ps. Group 0 holds the shares' times, group 1 the even times.
Record constant_rise(double t_start = 20e-12)
{
    Record record;
    record.block  = "tt_027C_1v80";
    record.id     = "p4_rise";
    record.status = "ok";
    record.values = {{"t_in", 50e-12}};
    double slope  = swing / 100e-12;
    for (double share : current_shares()) {
        record.series["wt0"].push_back(t_start + share * 100e-12);
        record.series["wv0"].push_back(share * swing);
        record.series["wi0"].push_back(slope);
    }
    double first = record.series["wt0"].front();
    double last  = record.series["wt0"].back();
    for (int k = 1; k <= current_even_samples; ++k) {
        double t = first + (last - first) * k / (current_even_samples + 1);
        record.series["wt1"].push_back(t);
        record.series["wv1"].push_back((t - t_start) * slope);
        record.series["wi1"].push_back(slope);
    }
    return record;
}

// The same edge falling
Record constant_fall()
{
    Record record = constant_rise();
    record.id     = "p4_fall";
    for (const char* group : {"0", "1"}) {
        for (auto& slope : record.series[std::string("wi") + group])
            slope = -slope;
        for (auto& level : record.series[std::string("wv") + group])
            level = swing - level;
    }
    return record;
}

// A record of the timing session, its series included
Record logged(const std::string& path)
{
    std::ifstream     file(path);
    std::stringstream text;
    text << file.rdbuf();
    auto log = flowell::spice::parse_log(text.str());
    if (log.records.size() != 1 || !log.errors.empty())
        throw Error(path + " does not hold one clean record");
    return log.records.front();
}

std::vector<size_t> keep_all(const CurrentSamples& samples)
{
    std::vector<size_t> kept(samples.times.size());
    for (size_t k = 0; k < kept.size(); ++k)
        kept[k] = k;
    return kept;
}

double vector_charge(const CurrentVector& vector)
{
    double charge = 0;
    for (size_t k = 1; k < vector.times.size(); ++k)
        charge += 0.5 * (vector.currents[k] + vector.currents[k - 1]) * (vector.times[k] - vector.times[k - 1]);
    return charge;
}

}  // namespace

// ----------------------------------------------------------------------------
// Compression
// ----------------------------------------------------------------------------

TEST(CurrentCompression, FortyNeededPointsAreKept)
{
    CurrentSamples samples = zigzag(40);
    auto kept = compress_current(samples, 0.005 * total(samples), 40, 1.0);
    EXPECT_EQ(kept.size(), 40u);
}

TEST(CurrentCompression, FortyOneNeededPointsFail)
{
    CurrentSamples samples = zigzag(41);
    try {
        compress_current(samples, 0.005 * total(samples), 40, 1.0);
        FAIL() << "a vector that needs 41 points was written";
    } catch (const Error& error) {
        EXPECT_NE(std::string(error.what()).find("needs 41 points"), std::string::npos) << error.what();
    }
}

TEST(CurrentCompression, SmoothPulseKeepsFewPointsWithinTheBound)
{
    CurrentSamples samples = pulse(91);
    double tolerance = 0.005 * total(samples);
    auto kept = compress_current(samples, tolerance, 40, 1.0);
    EXPECT_LT(kept.size(), 30u);
    EXPECT_EQ(kept.front(), 0u);
    EXPECT_EQ(kept.back(), 90u);
    EXPECT_LE(running_charge_error(samples, kept), tolerance);
}

TEST(CurrentCompression, RunningErrorIsCheckedAtEverySample)
{
    // the two ends alone hold the total charge, but miss it in between
    CurrentSamples samples = pulse(91);
    EXPECT_GT(running_charge_error(samples, {0, 90}), 0.1 * total(samples));
}

TEST(CurrentCompression, SamplesMissingTheirOwnChargeFail)
{
    CurrentSamples samples = pulse(91);
    samples.charges[45] *= 1.02;
    EXPECT_THROW(compress_current(samples, 0.005 * total(samples), 40, 1.0), Error);
}

TEST(CurrentCompression, StretchAgainstTheEdgeFails)
{
    CurrentSamples samples = zigzag(10);
    for (size_t k = 4; k <= 5; ++k)
        samples.currents[k] = -samples.currents[k];
    samples.charges.clear();
    double charge = 0;
    for (size_t k = 0; k < samples.times.size(); ++k) {
        if (k > 0)
            charge += 0.5 * (samples.currents[k] + samples.currents[k - 1]);
        samples.charges.push_back(charge);
    }
    EXPECT_THROW(compress_current(samples, 0.005 * total(samples), 40, 1.0), Error);
}

TEST(CurrentCompression, FallingCurrentCompressesBySign)
{
    CurrentSamples samples = pulse(91);
    for (auto& current : samples.currents)
        current = -current;
    for (auto& charge : samples.charges)
        charge = -charge;
    EXPECT_THROW(compress_current(samples, 0.005 * std::abs(total(samples)), 40, 1.0), Error);
    EXPECT_LT(compress_current(samples, 0.005 * std::abs(total(samples)), 40, -1.0).size(), 30u);
}

TEST(CurrentCompression, UnorderedOrShortSamplesFail)
{
    CurrentSamples samples = pulse(20);
    std::swap(samples.times[4], samples.times[5]);
    EXPECT_THROW(compress_current(samples, 1.0, 40, 1.0), Error);
    CurrentSamples one = pulse(20);
    one.times.resize(1);
    one.currents.resize(1);
    one.charges.resize(1);
    EXPECT_THROW(compress_current(one, 1.0, 40, 1.0), Error);
}

// ----------------------------------------------------------------------------
// Vectors of records
// ----------------------------------------------------------------------------

TEST(OutputCurrent, ConstantRiseIsTwoPointsOnTheRampAxis)
{
    CurrentVector vector = output_current(constant_rise(), true, load, swing, ramp_start);
    ASSERT_EQ(vector.times.size(), 2u);
    EXPECT_NEAR(vector.times.front(), 20e-12 + 0.5e-12 - ramp_start, 1e-18);
    EXPECT_NEAR(vector.times.back(), 20e-12 + 99.5e-12 - ramp_start, 1e-18);
    EXPECT_NEAR(vector.reference_time, 40e-12, 1e-18);
    EXPECT_NEAR(vector.currents.front(), load * swing / 100e-12, 1e-12);
    EXPECT_NEAR(vector_charge(vector), 0.99 * load * swing, 1e-20);
}

TEST(OutputCurrent, FallingCurrentIsNegative)
{
    CurrentVector vector = output_current(constant_fall(), false, load, swing, ramp_start);
    EXPECT_NEAR(vector.currents.front(), -load * swing / 100e-12, 1e-12);
    EXPECT_NEAR(vector_charge(vector), -0.99 * load * swing, 1e-20);
}

TEST(OutputCurrent, SwappedEdgeFails)
{
    EXPECT_THROW(output_current(constant_rise(), false, load, swing, ramp_start), PointFailure);
    EXPECT_THROW(output_current(constant_fall(), true, load, swing, ramp_start), PointFailure);
}

TEST(OutputCurrent, ChargeBeforeTheReferenceTimeIsKept)
{
    // the output starts 30 ps before the input's threshold crossing
    CurrentVector vector = output_current(constant_rise(20e-12), true, load, swing, ramp_start);
    EXPECT_LT(vector.times.front(), vector.reference_time);
    double early = 0.3 * load * swing - 0.005 * load * swing;
    double charge = 0;
    for (size_t k = 1; k < vector.times.size(); ++k) {
        double from = vector.times[k - 1], to = std::min(vector.times[k], vector.reference_time);
        if (to > from)
            charge += vector.currents.front() * (to - from);
    }
    EXPECT_NEAR(charge, early, 1e-3 * early);
    EXPECT_NEAR(vector_charge(vector), 0.99 * load * swing, 1e-20);
}

// lpflow_clkinvkapwr_4 A to Y rising at 0.282 ns and 0.5 fF, 125 C, from the
// timing session: the output rests near 98% of the swing until the input's
// ramp ends at 214.1 ps and then jumps on within a picosecond
const std::string kink_case = "tests/cases/current/clkinvkapwr_4_kink_rise.log";
const double      kink_load = 0.5e-15;

TEST(OutputCurrent, JumpAfterTheInputsCornerIsKept)
{
    Record record = logged(kink_case);
    CurrentVector vector = output_current(record, true, kink_load, swing, ramp_start);
    EXPECT_LE(vector.times.size(), 40u);
    EXPECT_NEAR(vector_charge(vector), 0.99 * kink_load * swing, 0.005 * kink_load * swing);
}

TEST(OutputCurrent, CornerSamplesHalveTheJumpsOwnError)
{
    // measured on this record: 0.10 of the bound with the samples around the
    // input's corners and 0.26 without them, the even times alone drawing the
    // jump; with 39 even times instead of 119 the even times alone missed
    Record record  = logged(kink_case);
    auto   all     = flowell::measure::current_samples(record, true, kink_load, swing);
    double bound   = 0.005 * kink_load * swing;
    double with    = running_charge_error(all, keep_all(all));
    for (auto key = record.series.begin(); key != record.series.end();)
        key = key->first.size() > 2 && key->first[2] >= '2' ? record.series.erase(key) : std::next(key);
    ASSERT_EQ(record.series.count("wt2"), 0u);
    ASSERT_EQ(record.series.count("wt1"), 1u);
    auto   evens   = flowell::measure::current_samples(record, true, kink_load, swing);
    double without = running_charge_error(evens, keep_all(evens));
    EXPECT_LT(evens.times.size(), all.times.size());
    EXPECT_LT(with, 0.15 * bound);
    EXPECT_GT(without, 2 * with);
}

TEST(OutputCurrent, ShortOrMissingSeriesFails)
{
    Record short_shares = constant_rise();
    for (const char* key : {"wt0", "wv0", "wi0"})
        short_shares.series[key].pop_back();
    EXPECT_THROW(output_current(short_shares, true, load, swing, ramp_start), PointFailure);

    Record short_even = constant_rise();
    short_even.series["wv1"].pop_back();
    EXPECT_THROW(output_current(short_even, true, load, swing, ramp_start), PointFailure);

    Record no_even = constant_rise();
    for (const char* key : {"wt1", "wv1", "wi1"})
        no_even.series.erase(key);
    EXPECT_THROW(output_current(no_even, true, load, swing, ramp_start), PointFailure);

    Record unpaired = constant_rise();
    unpaired.series["wi0"].pop_back();
    EXPECT_THROW(output_current(unpaired, true, load, swing, ramp_start), PointFailure);

    Record no_input = constant_rise();
    no_input.values.clear();
    EXPECT_THROW(output_current(no_input, true, load, swing, ramp_start), Error);
}

TEST(OutputCurrent, SamplesOutsideTheSpanAreNotUsed)
{
    // the input's corner before the output moves, where the output dips
    Record record = constant_rise();
    record.series["wt2"] = {10e-12, 10.2e-12};
    record.series["wv2"] = {-0.01, -0.02};
    record.series["wi2"] = {-1e9, -5e9};
    CurrentVector vector = output_current(record, true, load, swing, ramp_start);
    EXPECT_EQ(vector.times.size(), 2u);
    EXPECT_NEAR(vector.times.front(), 20.5e-12 - ramp_start, 1e-18);
}

TEST(OutputCurrent, SharesOutOfOrderFail)
{
    Record record = constant_rise();
    std::swap(record.series["wt0"][4], record.series["wt0"][5]);
    EXPECT_THROW(output_current(record, true, load, swing, ramp_start), PointFailure);
}

TEST(OutputCurrent, ZeroCurrentStretchFails)
{
    Record record = constant_rise();
    for (auto& slope : record.series["wi0"])
        slope = 0;
    for (auto& slope : record.series["wi1"])
        slope = 0;
    EXPECT_THROW(output_current(record, true, load, swing, ramp_start), PointFailure);
}

TEST(OutputCurrent, InputBeforeTheRampFails)
{
    EXPECT_THROW(output_current(constant_rise(), true, load, swing, 60e-12), PointFailure);
}

TEST(OutputCurrent, SharesAreOrderedWithinTheSpan)
{
    const auto& shares = current_shares();
    EXPECT_DOUBLE_EQ(shares.front(), 0.005);
    EXPECT_DOUBLE_EQ(shares.back(), 0.995);
    for (size_t k = 1; k < shares.size(); ++k)
        EXPECT_GT(shares[k], shares[k - 1]);
}
