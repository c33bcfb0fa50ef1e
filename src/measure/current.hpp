// ----------------------------------------------------------------------------
// current.hpp    Output current vectors for CCS
// ----------------------------------------------------------------------------
#pragma once

#include <cstddef>
#include <vector>

#include "spice/records.hpp"

namespace flowell::measure {

// Bounds of a written vector
constexpr size_t vector_points_max = 40;     // points a vector
constexpr double vector_charge_pct = 0.5;    // running charge against C·ΔV, percent

// Shares of the output swing at which the timing deck samples dv/dt, from
// where 0.5% of the charge has flowed to where 0.5% remains. They are closer
// near both ends, where the current changes fastest against the charge.
const std::vector<double>& current_shares();

// Samples at even times between the first share's time and the last's, where
// the shares leave a long stretch of little current unsampled
constexpr int current_even_samples = 119;

// Samples around each corner of the input's waveform, as shares of the span
// between the first and last share's times: a light load follows the input's
// corner within a picosecond or two, and ngspice's deriv blends the slopes on
// both sides of a corner over a step or so, so both sides are sampled
const std::vector<double>& corner_steps();

// One edge's current into the load on the input ramp's time axis (0 at the
// ramp start): seconds and amperes, positive on a rising output
struct CurrentVector {
    double              reference_time = 0;    // the input's 50% crossing
    std::vector<double> times;
    std::vector<double> currents;
};

// Samples with the charge that has truly flowed at each, coulombs from the first
struct CurrentSamples {
    std::vector<double> times;
    std::vector<double> currents;
    std::vector<double> charges;
};

// Largest difference between the charge of the piecewise-linear current
// through the kept samples and the true charge, over every sample
double running_charge_error(const CurrentSamples& samples, const std::vector<size_t>& kept);

// The fewest samples found whose running charge stays within tolerance
// coulombs at every sample, each kept segment adding charge of the sign of
// direction; an Error when more than max_points are needed or the samples
// themselves miss by more than tolerance
std::vector<size_t> compress_current(const CurrentSamples& samples, double tolerance, size_t max_points,
                                     double direction);

// Groups of samples wtK (seconds), wvK (volts) and wiK (volts a second) for K
// from 0: the times at current_shares() of the swing, the even times and the
// times around each corner of the input, merged in time order; samples
// outside the span of the shares' times are not used. Load in farads. A short
// or unpaired series fails the point.
CurrentSamples current_samples(const spice::Record& record, bool output_rising, double load, double swing);

// The samples of the record, compressed, on the input ramp's axis: key t_in,
// ramp_start in seconds. A written segment that adds no charge in the edge's
// direction, or more than vector_points_max points, fails the point.
CurrentVector output_current(const spice::Record& record, bool output_rising, double load, double swing,
                             double ramp_start);

}  // namespace flowell::measure
