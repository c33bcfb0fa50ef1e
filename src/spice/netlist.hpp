// ----------------------------------------------------------------------------
// netlist.hpp    Subcircuit ports of the kit's cell netlist
// ----------------------------------------------------------------------------
#pragma once

#include <string>
#include <vector>

namespace flowell::spice {

// The port order of ".subckt CELL ports", continuation lines included
std::vector<std::string> subckt_ports(const std::string& netlist_path, const std::string& cell);

}  // namespace flowell::spice
