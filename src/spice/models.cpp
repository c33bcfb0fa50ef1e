// ----------------------------------------------------------------------------
// models.cpp    One section of the kit's model library, flattened
// ----------------------------------------------------------------------------
#include "spice/models.hpp"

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

}  // namespace flowell::spice
