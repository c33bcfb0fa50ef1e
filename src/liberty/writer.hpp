// ----------------------------------------------------------------------------
// writer.hpp    Liberty libraries of characterised cells
// ----------------------------------------------------------------------------
#pragma once

#include <string>
#include <vector>

#include <Eigen/Dense>

#include "config/config.hpp"
#include "fit/table.hpp"
#include "liberty/kit.hpp"
#include "liberty/parser.hpp"

namespace flowell::liberty {

// One output_current vector: the current into the load at one grid point
struct CurrentVectorData {
    double              slew           = 0;    // ns, index_1
    double              load           = 0;    // pF, index_2
    double              reference_time = 0;    // ns, the input's 50% crossing
    std::vector<double> times;                 // ns from the input ramp's start, index_3
    std::vector<double> currents;              // mA into the load
};

struct TimingData {
    std::string related_pin;
    std::string timing_sense;
    std::string timing_type = "combinational";
    std::string when;               // empty without a side state
    fit::Table  cell_rise;          // ns by ns and pF
    fit::Table  cell_fall;
    fit::Table  rise_transition;
    fit::Table  fall_transition;
    fit::Table  rise_power;         // internal energy, pJ, by output edge
    fit::Table  fall_power;
    std::vector<CurrentVectorData> output_current_rise;    // one a grid point
    std::vector<CurrentVectorData> output_current_fall;
};

// Receiver capacitance of an input pin by input slew
struct ReceiverTable {
    std::vector<double> index;     // ns, input_net_transition
    std::vector<double> values;    // pF
};

// A constraint of an input pin to a related pin: setup and hold by related
// and constrained pin transition, a pulse width by related pin transition
struct ConstraintData {
    std::string         related_pin;
    std::string         timing_type;    // setup_falling, hold_falling, min_pulse_width
    std::vector<double> related;        // ns, index_1
    std::vector<double> constrained;    // ns, index_2; empty for a pulse width
    Eigen::MatrixXd     rise;           // ns by related (rows) and constrained pin transition
    Eigen::MatrixXd     fall;           // empty where the constraint has no fall table
};

struct PinData {
    std::string             name;
    double                  rise_capacitance = 0;    // pF, inputs only
    double                  fall_capacitance = 0;
    ReceiverTable           receiver_capacitance1_rise;    // inputs only
    ReceiverTable           receiver_capacitance1_fall;
    ReceiverTable           receiver_capacitance2_rise;
    ReceiverTable           receiver_capacitance2_fall;
    bool                    receiver_left_out = false;    // its tables missed the receiver check
    std::vector<TimingData> timings;                 // outputs only
    std::vector<ConstraintData> constraints;         // inputs only
};

struct LeakageData {
    std::string when;
    double      power = 0;    // library units
};

struct CellData {
    const CellInterface*     interface = nullptr;
    std::vector<PinData>     pins;
    std::vector<LeakageData> leakage;
    double                   max_slew = 0;    // ns, the last slew of the index
};

// A complete library group: the kit's conventions, the corner's conditions and the cells
Group library_group(const KitHeader& kit, const Corner& corner, const std::string& library_name,
                    const std::vector<CellData>& cells, const std::string& comment);

std::string library_name(const std::string& base, const Corner& corner);

}  // namespace flowell::liberty
