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
// first such line form the part "title".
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
        int         number = 0;
    };

    std::string                              name_;
    std::map<std::string, std::vector<Line>> parts_;
};

}  // namespace flowell::spice
