// ----------------------------------------------------------------------------
// template.cpp    SPICE deck templates with {{name}} fields
// ----------------------------------------------------------------------------
#include "spice/template.hpp"

#include <algorithm>
#include <cctype>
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
            if (words.size() != 2 || words[0] != "part")
                throw Error(name, number, "a marker line must read '*@ part NAME'");
            current = words[1];
            if (result.parts_.count(current) != 0)
                throw Error(name, number, "part " + current + " is defined twice");
            result.parts_[current];
            continue;
        }
        result.parts_[current].push_back(Line{line, number});
    }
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
                throw Error(name_, line.number, "a field is not closed with }}");
            std::string field = text.substr(open + 2, close - open - 2);
            if (field.empty() || !std::all_of(field.begin(), field.end(), [](unsigned char c) {
                    return std::isalnum(c) || c == '_';
                }))
                throw Error(name_, line.number, "field '" + field + "' is not a name");
            auto value = fields.find(field);
            if (value == fields.end())
                throw Error(name_, line.number, "field " + field + " has no value");
            out += text.substr(position, open - position) + value->second;
            position = close + 2;
        }
        out += "\n";
    }
    return out;
}

}  // namespace flowell::spice
