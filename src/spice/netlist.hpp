// ----------------------------------------------------------------------------
// netlist.hpp    Subcircuit ports and nodes of the kit's cell netlist
// ----------------------------------------------------------------------------
#pragma once

#include <string>
#include <vector>

namespace flowell::spice {

// One logical line of a netlist and the number of its first physical line
struct NetlistLine {
    std::string text;
    int         number = 0;
};

// Continuation lines joined to the line they continue; comments and blank lines dropped
std::vector<NetlistLine> netlist_lines(const std::string& text);

// The port order of ".subckt CELL ports", continuation lines included
std::vector<std::string> subckt_ports(const std::string& netlist_path, const std::string& cell);

// The nodes of ".subckt CELL" that are not its ports, in order of first use.
// Only instance lines "Xn nodes... NAME name=value..." are read; any other
// line inside the subcircuit, or a subcircuit without .ends, is an error.
std::vector<std::string> subckt_inner_nodes(const std::string& text, const std::string& cell,
                                            const std::string& where);
std::vector<std::string> subckt_inner_node_file(const std::string& netlist_path, const std::string& cell);

}  // namespace flowell::spice
