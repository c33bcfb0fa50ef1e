// ----------------------------------------------------------------------------
// template.hpp    SPICE deck templates with {{name}} fields
// ----------------------------------------------------------------------------
#pragma once

#include <map>
#include <string>
#include <vector>

namespace flowell::spice {

using Fields = std::map<std::string, std::string>;

// A template is cut into parts by lines "*@ part NAME"; the lines before the
// first such line form the part "title". A line "*@ include FILE PART" is
// replaced by the lines of part PART of template FILE, a path relative to the
// including template's folder, rendered with the same fields.
class Template {
public:
    static Template load(const std::string& path);
    static Template from_text(const std::string& text, const std::string& name);

    bool has_part(const std::string& part) const;

    // Every field must have a value; errors name the template file and line
    std::string render(const std::string& part, const Fields& fields) const;

    const std::string& name() const { return name_; }

private:
    struct Line {
        std::string text;
        std::string file;    // the template that holds the line
        int         number = 0;
    };

    static Template parse(const std::string& text, const std::string& name, std::vector<std::string>& open);

    std::string                              name_;
    std::map<std::string, std::vector<Line>> parts_;
};

}  // namespace flowell::spice
