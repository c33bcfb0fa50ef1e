// ----------------------------------------------------------------------------
// template.cpp    SPICE deck templates with {{name}} fields
// ----------------------------------------------------------------------------
#include "spice/template.hpp"

#include <algorithm>
#include <cctype>
#include <filesystem>
#include <sstream>

#include "common/error.hpp"
#include "common/files.hpp"
#include "common/text.hpp"

namespace flowell::spice {

Template Template::load(const std::string& path)
{
    return from_text(read_file(path), path);
}

Template Template::from_text(const std::string& text, const std::string& name)
{
    std::vector<std::string> open;
    return parse(text, name, open);
}

Template Template::parse(const std::string& text, const std::string& name, std::vector<std::string>& open)
{
    namespace fs = std::filesystem;
    open.push_back(fs::weakly_canonical(name).string());

    Template result;
    result.name_ = name;
    std::string current = "title";
    result.parts_[current];

    std::istringstream stream(text);
    std::string        line;
    int                number = 0;
    while (std::getline(stream, line)) {
        ++number;
        if (starts_with(line, "*@")) {
            auto words = split_whitespace(line.substr(2));
            if (words.size() == 3 && words[0] == "include") {
                fs::path path = fs::path(name).parent_path() / words[1];
                if (std::find(open.begin(), open.end(), fs::weakly_canonical(path).string()) != open.end())
                    throw Error(name, number, path.string() + " includes itself");
                std::string included;
                try {
                    included = read_file(path);
                } catch (const std::exception&) {
                    throw Error(name, number, "the included template " + path.string() + " cannot be read");
                }
                Template other = parse(included, path.string(), open);
                auto     found = other.parts_.find(words[2]);
                if (found == other.parts_.end())
                    throw Error(name, number, path.string() + " has no part " + words[2]);
                auto& lines = result.parts_[current];
                lines.insert(lines.end(), found->second.begin(), found->second.end());
                continue;
            }
            if (words.size() != 2 || words[0] != "part")
                throw Error(name, number, "a marker line must read '*@ part NAME' or '*@ include FILE PART'");
            current = words[1];
            if (result.parts_.count(current) != 0)
                throw Error(name, number, "part " + current + " is defined twice");
            result.parts_[current];
            continue;
        }
        result.parts_[current].push_back(Line{line, name, number});
    }
    open.pop_back();
    return result;
}

bool Template::has_part(const std::string& part) const
{
    return parts_.count(part) != 0;
}

std::string Template::render(const std::string& part, const Fields& fields) const
{
    auto found = parts_.find(part);
    if (found == parts_.end())
        throw Error(name_ + ": the template has no part " + part);

    std::string out;
    for (const auto& line : found->second) {
        const std::string& text = line.text;
        size_t             position = 0;
        while (true) {
            size_t open = text.find("{{", position);
            if (open == std::string::npos) {
                out += text.substr(position);
                break;
            }
            size_t close = text.find("}}", open + 2);
            if (close == std::string::npos)
                throw Error(line.file, line.number, "a field is not closed with }}");
            std::string field = text.substr(open + 2, close - open - 2);
            if (field.empty() || !std::all_of(field.begin(), field.end(), [](unsigned char c) {
                    return std::isalnum(c) || c == '_';
                }))
                throw Error(line.file, line.number, "field '" + field + "' is not a name");
            auto value = fields.find(field);
            if (value == fields.end())
                throw Error(line.file, line.number, "field " + field + " has no value");
            out += text.substr(position, open - position) + value->second;
            position = close + 2;
        }
        out += "\n";
    }
    return out;
}

}  // namespace flowell::spice
