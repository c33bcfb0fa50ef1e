// ----------------------------------------------------------------------------
// kit.hpp    Conventions and cell interfaces read from the kit header
// ----------------------------------------------------------------------------
#pragma once

#include <map>
#include <string>
#include <vector>

#include <Eigen/Dense>

#include "liberty/parser.hpp"

namespace flowell::liberty {

// Liberty percentages, as the kit writes them
struct Thresholds {
    double input_rise      = 0;
    double input_fall      = 0;
    double output_rise     = 0;
    double output_fall     = 0;
    double slew_lower_rise = 0;
    double slew_lower_fall = 0;
    double slew_upper_rise = 0;
    double slew_upper_fall = 0;
    double slew_derate     = 0;
};

// normalized_driver_waveform: times(i, j) is when slew i reaches voltage j
struct DriverWaveform {
    std::string         name;
    std::vector<double> slews;
    std::vector<double> voltages;
    Eigen::MatrixXd     times;

    // (time, fraction of swing) pairs of one edge, interpolated in slew
    std::vector<std::pair<double, double>> edge(double slew) const;
};

struct Units {
    double time        = 0;    // seconds per library unit
    double capacitance = 0;    // farads
    double power       = 0;    // watts
    double current     = 0;    // amperes
    double voltage     = 0;    // volts
};

struct PgPin {
    std::string name;
    std::string pg_type;
    std::string voltage_name;
    std::string related_bias_pin;
    std::string physical_connection;
};

struct Pin {
    std::string                        name;
    std::string                        direction;
    std::string                        function;
    std::string                        related_power_pin;
    std::string                        related_ground_pin;
    double                             max_capacitance = 0;
    std::map<std::string, std::string> flags;    // clock, isolation pins, power_down_function
};

// A latch group: the state and its complement, and the pins that write it
struct Latch {
    std::string state;        // e.g. IQ, which the output's function names
    std::string inverted;     // e.g. IQ_N
    std::string data_in;
    std::string enable;       // transparent while this function is true
};

// Index of the kit's constraint tables: setup and hold by related and
// constrained pin transition, pulse width by related pin transition
struct ConstraintIndex {
    std::vector<double> related;
    std::vector<double> constrained;
    std::vector<double> pulse;
    double              degrade_pct = 0;    // violation_delay_degrade_pct
};

struct CellInterface {
    std::string                        name;
    double                             area = 0;
    std::map<std::string, std::string> attributes;    // footprint, always_on and the like
    std::vector<PgPin>                 pg_pins;
    std::vector<Pin>                   pins;
    std::vector<double>                index_1;          // kit slews of the delay tables
    std::vector<double>                index_2;          // kit loads of the delay tables
    std::vector<Latch>                 latches;
    ConstraintIndex                    constraints;      // empty without constraint tables

    const Pin& pin(const std::string& pin_name) const;
    std::vector<const Pin*> inputs() const;
    std::vector<const Pin*> outputs() const;
    const Latch* latch() const;    // the one latch group, or null; two are an error
};

class KitHeader {
public:
    static KitHeader read(const std::string& path);

    const Units&          units() const { return units_; }
    const Thresholds&     thresholds() const { return thresholds_; }
    const DriverWaveform& driver_waveform() const { return waveform_; }
    const Group&          header() const { return header_; }
    const std::string&    path() const { return path_; }

    // The kit's operating-condition name for a process, temperature and supply
    std::string corner_name(const std::string& process, double temperature, double voltage) const;

    const CellInterface& cell(const std::string& name) const;

private:
    std::string                          path_;
    Group                                header_;    // the library group without its cells
    Units                                units_;
    Thresholds                           thresholds_;
    DriverWaveform                       waveform_;
    std::map<std::string, CellInterface> cells_;
};

// Units and thresholds of a library group; where names it in errors
Units      read_units(const Group& library, const std::string& where);
Thresholds read_thresholds(const Group& library, const std::string& where);

// Parses "0.01, 0.02" from an index or values attribute
std::vector<double> parse_list(const std::string& text, const std::string& where);

}  // namespace flowell::liberty
