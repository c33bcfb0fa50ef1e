// ----------------------------------------------------------------------------
// netlist.hpp    Subcircuit ports and nodes of the kit's cell netlist
// ----------------------------------------------------------------------------
#pragma once

#include <string>
#include <vector>

namespace flowell::spice {

// The port order of ".subckt CELL ports", continuation lines included
std::vector<std::string> subckt_ports(const std::string& netlist_path, const std::string& cell);

// The nodes of ".subckt CELL" that are not its ports, in order of first use.
// Only instance lines "Xn nodes... NAME name=value..." are read; any other
// line inside the subcircuit, or a subcircuit without .ends, is an error.
std::vector<std::string> subckt_inner_nodes(const std::string& text, const std::string& cell,
                                            const std::string& where);
std::vector<std::string> subckt_inner_node_file(const std::string& netlist_path, const std::string& cell);

}  // namespace flowell::spice
