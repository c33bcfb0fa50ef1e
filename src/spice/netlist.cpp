// ----------------------------------------------------------------------------
// netlist.cpp    Subcircuit ports and nodes of the kit's cell netlist
// ----------------------------------------------------------------------------
#include "spice/netlist.hpp"

#include <algorithm>
#include <sstream>

#include "common/error.hpp"
#include "common/files.hpp"
#include "common/text.hpp"

namespace flowell::spice {

std::vector<NetlistLine> netlist_lines(const std::string& text)
{
    std::vector<NetlistLine> lines;
    std::istringstream       stream(text);
    std::string              raw;
    int                      number = 0;
    while (std::getline(stream, raw)) {
        ++number;
        std::string body = trim(raw);
        if (body.empty() || body[0] == '*')
            continue;
        if (body[0] == '+' && !lines.empty())
            lines.back().text += " " + body.substr(1);
        else
            lines.push_back({body, number});
    }
    return lines;
}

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

std::vector<std::string> subckt_inner_nodes(const std::string& text, const std::string& cell,
                                            const std::string& where)
{
    std::vector<NetlistLine> lines = netlist_lines(text);

    // ngspice reads names in any case, so they are compared in lower case
    std::vector<std::string> ports;
    std::vector<std::string> nodes;
    std::vector<std::string> seen;
    bool                     inside = false;
    for (const auto& line : lines) {
        auto        words = split_whitespace(line.text);
        std::string first = to_lower(words[0]);
        if (!inside) {
            if (first == ".subckt" && words.size() >= 2 && words[1] == cell) {
                inside = true;
                for (size_t k = 2; k < words.size(); ++k)
                    ports.push_back(to_lower(words[k]));
            }
            continue;
        }
        if (first == ".ends")
            return nodes;
        if (first[0] != 'x')
            throw Error(where, line.number, "can't read '" + line.text + "' inside .subckt " + cell
                        + "; only instance lines Xn nodes... NAME name=value... are read");

        // the words before the first parameter are the nodes and the subcircuit's name
        size_t named = 1;
        while (named < words.size() && words[named].find('=') == std::string::npos)
            ++named;
        if (named < 3)
            throw Error(where, line.number,
                        "can't read '" + line.text + "' as an instance: it needs a node and a name");
        for (size_t k = 1; k + 1 < named; ++k) {
            std::string lower = to_lower(words[k]);
            if (std::find(ports.begin(), ports.end(), lower) == ports.end()
                && std::find(seen.begin(), seen.end(), lower) == seen.end()) {
                seen.push_back(lower);
                nodes.push_back(words[k]);
            }
        }
    }
    if (inside)
        throw Error(where + ": .subckt " + cell + " has no .ends");
    throw Error(where + ": no .subckt " + cell);
}

std::vector<std::string> subckt_inner_node_file(const std::string& netlist_path, const std::string& cell)
{
    return subckt_inner_nodes(read_file(netlist_path), cell, netlist_path);
}

}  // namespace flowell::spice
