// ----------------------------------------------------------------------------
// measure.hpp    Delay, slew, energy, capacitance and leakage from records
// ----------------------------------------------------------------------------
#pragma once

#include <string>

#include "common/error.hpp"
#include "liberty/kit.hpp"
#include "spice/records.hpp"

namespace flowell::measure {

// A point whose record does not give a value; never replaced by another value
class PointFailure : public Error {
public:
    PointFailure(const spice::Record& record, const std::string& why);
};

struct EdgeTiming {
    double delay = 0;    // seconds, input threshold to output threshold
    double slew  = 0;    // seconds, between the slew thresholds, over the library derate
};

// Keys: window t_in t_mid t_low t_high v_end; swing in volts
EdgeTiming edge_timing(const spice::Record& record, bool output_rising, const liberty::Thresholds& thresholds,
                       double swing);

// Volts of the five supply and well sources of a corner
struct SupplyVoltages {
    double vpwr  = 0;
    double kapwr = 0;
    double vgnd  = 0;
    double vpb   = 0;
    double vnb   = 0;
};

// Static power before and after an edge, watts
struct EdgeLeakage {
    double before = 0;
    double after  = 0;
};

// Keys: window t_mid v_start v_end, q_X of vpwr kapwr vgnd vpb vnb, and the
// tail's end_off tail_off t_settled e_tail v_final. Joules from every source
// over the window, less the leakage before and after the output's 50%
// crossing, plus the tail's excess over the static power up to t_settled and,
// on a rising output, less the charge given to the load (load farads) at the
// rail's voltage up to t_settled. The output must end the window within
// final_rail_pct of the swing from its final rail. A node further than that
// from its static level at the window's end (end_off) needs a tail that runs
// past the window from the window's end levels, within the same share
// (tail_off); without one, e_tail must be 0 and t_settled the window.
double internal_energy(const spice::Record& record, bool output_rising, const SupplyVoltages& supplies,
                       double load, double rail, const EdgeLeakage& leakage, double final_rail_pct);

// A point's tail energy from the window's end against the same point's tail
// from a run of the whole edge out to the tail's end, within this share of
// the latter
constexpr double tail_bound_pct = 1.0;

struct TailComparison {
    double error_pct = 0;
    bool   pass      = false;
};

// An error when either energy is not a number or the whole run's is 0
TailComparison compare_tail(double from_end, double whole_run);

// Keys: v_start pre_off. A point whose latch output was written to level
// (volts) before its edge fails unless the output starts the edge within
// held_pct of the swing of that level, and every node of the cell moved by at
// most settle_pct of the swing over the last decade of the rest before it.
void written_start(const spice::Record& record, double level, double swing, double held_pct, double settle_pct);

// Keys: window q_in v_in_start v_in_end v_end; farads, the charge over the swing
double pin_capacitance(const spice::Record& record, bool input_rising, double swing);

// Farads before and after the input's threshold
struct ReceiverCapacitance {
    double first  = 0;    // receiver_capacitance1: the edge's start to its threshold
    double second = 0;    // receiver_capacitance2: the threshold to the window's end
};

// Keys: window t_in q_first q_second v_in_start v_in_mid v_in_end; each part's
// charge over its own step of the input
ReceiverCapacitance receiver_capacitance(const spice::Record& record, bool input_rising, double swing);

// Keys: i_X and v_X of vpwr kapwr vgnd vpb vnb, and v_out; watts from all
// sources. A record that holds any key of a settled run is measured by
// settled_leakage.
double leakage_power(const spice::Record& record, bool output_high, double swing);

// The settled run's power and its operating point's must lie this close
const double op_agreement_pct = 1.0;

struct SettledLeakage {
    double      watts      = 0;    // the five sources at the run's last time point
    bool        determined = false;
    double      op_watts   = 0;    // the operating point of a determined state
    double      moved      = 0;    // volts, the largest movement over the run's last decade
    std::string moved_node;
};

// Keys: those of leakage_power at the run's last time point; settle_pct and
// held_pct; nodes and moved_NODE for each node; set_PIN and in_PIN for each
// input; determined, and where it is 1 the operating point's op_i_X, op_v_X,
// op_v_out and op_in_PIN. A node that moved by more than settle_pct of the
// swing, an input away from its level by as much, an output further than
// held_pct of the swing from its level, or an operating point more than
// op_agreement_pct from the run fails the point.
SettledLeakage settled_leakage(const spice::Record& record, bool output_high, double swing);

}  // namespace flowell::measure
