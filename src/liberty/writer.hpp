// ----------------------------------------------------------------------------
// writer.hpp    Liberty libraries of characterised cells
// ----------------------------------------------------------------------------
#pragma once

#include <string>
#include <vector>

#include "config/config.hpp"
#include "fit/table.hpp"
#include "liberty/kit.hpp"
#include "liberty/parser.hpp"

namespace flowell::liberty {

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
};

struct PinData {
    std::string             name;
    double                  rise_capacitance = 0;    // pF, inputs only
    double                  fall_capacitance = 0;
    std::vector<TimingData> timings;                 // outputs only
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
