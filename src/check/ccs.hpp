// ----------------------------------------------------------------------------
// ccs.hpp    CCS vectors and receiver tables read back
// ----------------------------------------------------------------------------
#pragma once

#include <cstddef>
#include <string>
#include <vector>

#include "fit/table.hpp"
#include "liberty/parser.hpp"
#include "liberty/writer.hpp"

namespace flowell::check {

// ----------------------------------------------------------------------------
// Output current vectors
// ----------------------------------------------------------------------------

// One vector of output_current_rise or output_current_fall, in library units
struct CurrentVector {
    size_t              row            = 0;    // its place in the delay table
    size_t              column         = 0;
    double              slew           = 0;
    double              load           = 0;
    double              reference_time = 0;
    std::vector<double> times;
    std::vector<double> currents;
    int                 line = 0;
};

// Every vector of one output edge of an arc, beside the delay table of that edge
struct EdgeCurrents {
    std::string                arc;       // "A>X"
    bool                       rising = true;
    fit::Table                 delay;     // cell_rise or cell_fall
    std::vector<CurrentVector> vectors;   // row by row, one a grid point
};

// The timing group of pin whose related_pin is related_pin; none or two is an error
const liberty::Group& timing_group(const liberty::Group& cell, const std::string& related_pin,
                                   const std::string& pin);

// The timing group must state the arc's timing_type and timing_sense, each
// once: "combinational" or an enable's "rising_edge" or "falling_edge", and
// "positive_unate", "negative_unate" or an enable's "non_unate". A vector's
// output edge is the group it stands in, output_current_rise or _fall.
void check_timing_kind(const liberty::Group& timing, const std::string& timing_type,
                       const std::string& timing_sense, const std::string& where);

// The output_current_template named must exist in the library with the
// variables input_net_transition, total_output_net_capacitance and time
void check_current_template(const liberty::Group& library, const std::string& name, const std::string& where);

// output_current_rise (rising) or output_current_fall of an arc with its
// cell_rise or cell_fall table. A missing group or template, a missing or
// garbled attribute, an index_1 or index_2 of other than one value, times that
// do not increase or start before 0, values unlike index_3, a vector off the
// delay table's grid, two vectors of one point or a point without a vector is
// an error naming the cell, the arc, the corner and the point.
EdgeCurrents read_edge_currents(const liberty::Group& library, const liberty::Group& cell,
                                const std::string& related_pin, const std::string& pin, bool rising,
                                const std::string& corner);

// ----------------------------------------------------------------------------
// Receiver capacitance
// ----------------------------------------------------------------------------

// The four tables of an input pin's receiver_capacitance group, in library units
struct ReceiverTables {
    liberty::ReceiverTable first_rise;     // receiver_capacitance1_rise
    liberty::ReceiverTable first_fall;
    liberty::ReceiverTable second_rise;    // receiver_capacitance2_rise
    liberty::ReceiverTable second_fall;

    const liberty::ReceiverTable& first(bool rising) const { return rising ? first_rise : first_fall; }
    const liberty::ReceiverTable& second(bool rising) const { return rising ? second_rise : second_fall; }
};

// A missing group, table or template, a template other than one variable
// input_net_transition, a missing or garbled index_1 or values, an index that
// does not increase, values unlike the index or a capacitance that is not
// positive is an error naming the cell, the pin and the corner
ReceiverTables read_receiver_tables(const liberty::Group& library, const liberty::Group& cell,
                                    const std::string& pin, const std::string& corner);

// Linear interpolation in slew between the two entries around it; a slew
// outside the index is an error that names where
double interpolate_receiver(const liberty::ReceiverTable& table, double slew, const std::string& where);

}  // namespace flowell::check
