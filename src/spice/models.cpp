// ----------------------------------------------------------------------------
// models.cpp    One section of the kit's model library, flattened
// ----------------------------------------------------------------------------
#include "spice/models.hpp"

#include <algorithm>
#include <cctype>
#include <cstdlib>
#include <filesystem>
#include <map>
#include <mutex>
#include <set>
#include <vector>

#include "common/error.hpp"
#include "common/files.hpp"
#include "common/sha256.hpp"
#include "common/text.hpp"
#include "spice/netlist.hpp"

namespace flowell::spice {

namespace fs = std::filesystem;

namespace {

// A file or section argument without its quotes
std::string unquoted(const std::string& word)
{
    if (word.size() >= 2 && (word.front() == '"' || word.front() == '\'') && word.back() == word.front())
        return word.substr(1, word.size() - 2);
    return word;
}

void expand_file(const fs::path& path, std::set<std::string>& open, std::string& out);

// The lines of one section of a library file, expanded
void expand_section(const fs::path& path, const std::string& section, std::set<std::string>& open, std::string& out)
{
    std::string key = fs::weakly_canonical(path).string() + " " + to_lower(section);
    if (!open.insert(key).second)
        throw Error(path.string() + ": section " + section + " includes itself");
    std::string text;
    try {
        text = read_file(path);
    } catch (const std::exception&) {
        throw Error(path.string() + ": the model library cannot be read");
    }

    bool inside = false, found = false;
    for (const auto& line : split(text, '\n')) {
        auto words = split_whitespace(line);
        std::string card = words.empty() ? "" : to_lower(words[0]);
        if (!inside) {
            if (card == ".lib" && words.size() == 2 && to_lower(unquoted(words[1])) == to_lower(section))
                inside = found = true;
            continue;
        }
        if (card == ".endl") {
            inside = false;
            break;
        }
        if ((card == ".include" || card == ".inc") && words.size() >= 2)
            expand_file(path.parent_path() / unquoted(words[1]), open, out);
        else if (card == ".lib" && words.size() >= 3)
            expand_section(path.parent_path() / unquoted(words[1]), unquoted(words[2]), open, out);
        else
            out += line + "\n";
    }
    if (!found)
        throw Error(path.string() + ": the model library has no section " + section);
    if (inside)
        throw Error(path.string() + ": section " + section + " has no .endl");
    open.erase(key);
}

// An included file, its own includes expanded
void expand_file(const fs::path& path, std::set<std::string>& open, std::string& out)
{
    std::string key = fs::weakly_canonical(path).string();
    if (!open.insert(key).second)
        throw Error(path.string() + ": the file includes itself");
    std::string text;
    try {
        text = read_file(path);
    } catch (const std::exception&) {
        throw Error(path.string() + ": an included model file cannot be read");
    }
    for (const auto& line : split(text, '\n')) {
        auto words = split_whitespace(line);
        std::string card = words.empty() ? "" : to_lower(words[0]);
        if ((card == ".include" || card == ".inc") && words.size() >= 2)
            expand_file(path.parent_path() / unquoted(words[1]), open, out);
        else if (card == ".lib" && words.size() >= 3)
            expand_section(path.parent_path() / unquoted(words[1]), unquoted(words[2]), open, out);
        else
            out += line + "\n";
    }
    open.erase(key);
}

}  // namespace

std::string flattened_section(const std::string& library_path, const std::string& section)
{
    std::set<std::string> open;
    std::string           out = "* section " + section + " of " + library_path + ", flattened by flowell\n";
    expand_section(library_path, section, open, out);
    return out;
}

std::string section_file(const std::string& library_path, const std::string& section)
{
    static std::mutex                         mutex;
    static std::map<std::string, std::string> written;
    std::lock_guard<std::mutex>               lock(mutex);

    std::string request = library_path + "\n" + section;
    auto        found   = written.find(request);
    if (found != written.end())
        return found->second;

    std::string text   = flattened_section(library_path, section);
    const char* tmpdir = std::getenv("TMPDIR");
    fs::path    folder = fs::path(tmpdir != nullptr && *tmpdir != '\0' ? tmpdir : "/tmp") / "flowell-models";
    fs::path    path   = folder / (to_lower(section) + "-" + sha256_hex(std::vector<std::string>{text}).substr(0, 16)
                                   + ".spice");
    if (!fs::exists(path) || read_file(path) != text) {
        fs::create_directories(folder);
        write_file_atomic(path, text);
    }
    written[request] = path.string();
    return path.string();
}

// ----------------------------------------------------------------------------
// Devices of a cell
// ----------------------------------------------------------------------------

namespace {

// NAME of a binned model NAME.N, else empty
std::string bin_base(const std::string& name)
{
    size_t dot = name.rfind('.');
    if (dot == std::string::npos || dot == 0 || dot + 1 == name.size())
        return "";
    for (size_t k = dot + 1; k < name.size(); ++k)
        if (!std::isdigit(static_cast<unsigned char>(name[k])))
            return "";
    return name.substr(0, dot);
}

std::set<std::string> read_definitions(const std::string& models_path)
{
    // A .model or .subckt inside a subcircuit is local to it in ngspice, so
    // only names defined outside every subcircuit are kept
    std::set<std::string> names;
    int                   depth  = 0;
    int                   opened = 0;
    for (const auto& line : netlist_lines(read_file(models_path))) {
        auto        words = split_whitespace(line.text);
        std::string card  = to_lower(words[0]);
        if (card == ".subckt" || card == ".model") {
            if (words.size() < 2)
                throw Error(models_path, line.number, card + " without a name");
            std::string name = to_lower(words[1]);
            if (depth == 0) {
                names.insert(name);
                std::string base = bin_base(name);
                if (!base.empty())
                    names.insert(base);
            }
            if (card == ".subckt" && depth++ == 0)
                opened = line.number;
        } else if (card == ".ends") {
            if (depth == 0)
                throw Error(models_path, line.number, ".ends outside every .subckt");
            --depth;
        }
    }
    if (depth > 0)
        throw Error(models_path, opened, ".subckt without .ends");
    if (names.empty())
        throw Error(models_path + ": no .subckt or .model is defined");
    return names;
}

}  // namespace

std::shared_ptr<const std::set<std::string>> defined_devices(const std::string& models_path)
{
    static std::mutex                                                          mutex;
    static std::map<std::string, std::shared_ptr<const std::set<std::string>>> read;
    std::lock_guard<std::mutex>                                                lock(mutex);

    auto found = read.find(models_path);
    if (found != read.end())
        return found->second;
    auto names = std::make_shared<const std::set<std::string>>(read_definitions(models_path));
    read[models_path] = names;
    return names;
}

std::vector<std::string> subckt_devices(const std::string& text, const std::string& cell, const std::string& where)
{
    std::vector<std::string> devices;
    bool                     inside = false;
    for (const auto& line : netlist_lines(text)) {
        auto        words = split_whitespace(line.text);
        std::string first = to_lower(words[0]);
        if (!inside) {
            if (first == ".subckt" && words.size() >= 2 && to_lower(words[1]) == to_lower(cell))
                inside = true;
            continue;
        }
        if (first == ".ends")
            return devices;
        if (first[0] != 'x' && first[0] != 'm')
            throw Error(where, line.number, "can't read '" + line.text + "' inside .subckt " + cell
                        + "; only element lines Xn and Mn are read");

        // the device's name is the last word before the first parameter,
        // which may be written "w=1", "w =1" or "w = 1"
        size_t named = 1;
        while (named < words.size() && words[named].find('=') == std::string::npos)
            ++named;
        if (named < words.size() && words[named][0] == '=')
            --named;
        if (named < 3)
            throw Error(where, line.number,
                        "can't read '" + line.text + "' as an element: it needs a node and a device name");
        std::string device = to_lower(words[named - 1]);
        if (std::find(devices.begin(), devices.end(), device) == devices.end())
            devices.push_back(device);
    }
    if (inside)
        throw Error(where + ": .subckt " + cell + " has no .ends");
    throw Error(where + ": no .subckt " + cell);
}

void check_cell_devices(const std::string& netlist_path, const std::string& cell, const std::string& models_path)
{
    auto defined = defined_devices(models_path);
    for (const auto& device : subckt_devices(read_file(netlist_path), cell, netlist_path))
        if (defined->count(device) == 0)
            throw Error("cell " + cell + " uses device " + device + ", which the loaded model sections ("
                        + models_path + ") do not define");
}

}  // namespace flowell::spice
