// ----------------------------------------------------------------------------
// netlist.cpp    Subcircuit ports of the kit's cell netlist
// ----------------------------------------------------------------------------
#include "spice/netlist.hpp"

#include <sstream>

#include "common/error.hpp"
#include "common/files.hpp"
#include "common/text.hpp"

namespace flowell::spice {

std::vector<std::string> subckt_ports(const std::string& netlist_path, const std::string& cell)
{
    std::istringstream stream(read_file(netlist_path));
    std::string        line;
    std::vector<std::string> ports;
    bool               inside = false;
    while (std::getline(stream, line)) {
        auto words = split_whitespace(line);
        if (inside) {
            if (!words.empty() && words[0] == "+") {
                ports.insert(ports.end(), words.begin() + 1, words.end());
                continue;
            }
            if (!words.empty() && words[0][0] == '+') {
                words[0] = words[0].substr(1);
                ports.insert(ports.end(), words.begin(), words.end());
                continue;
            }
            return ports;
        }
        if (words.size() >= 2 && to_lower(words[0]) == ".subckt" && words[1] == cell) {
            inside = true;
            ports.assign(words.begin() + 2, words.end());
        }
    }
    if (inside)
        return ports;
    throw Error(netlist_path + ": no .subckt " + cell);
}

}  // namespace flowell::spice
