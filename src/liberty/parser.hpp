// ----------------------------------------------------------------------------
// parser.hpp    Liberty group tree, reader and writer
// ----------------------------------------------------------------------------
#pragma once

#include <string>
#include <vector>

namespace flowell::liberty {

struct Value {
    std::string text;
    bool        quoted = false;
};

struct Attribute {
    std::string        name;
    std::vector<Value> values;
    bool               complex = false;    // name (a, b); rather than name : a;
    int                line    = 0;

    const std::string& text() const;        // the first value; an error if there is none
};

struct Group {
    std::string            type;
    std::vector<Value>     args;
    std::vector<Attribute> attributes;
    std::vector<Group>     groups;
    int                    line = 0;

    std::string name() const;               // the first argument, or empty

    const Attribute*          find_attribute(const std::string& name) const;
    const Group*              find_group(const std::string& type, const std::string& name) const;
    std::vector<const Group*> groups_of(const std::string& type) const;

    // Errors name the group and the line it starts on
    const Attribute& attribute(const std::string& name) const;
    const Group&     group(const std::string& type, const std::string& name) const;

    void add_simple(const std::string& name, const std::string& value, bool quoted = false);
    void add_complex(const std::string& name, const std::vector<Value>& values);
};

// Reads one library group; errors give the file name and line
Group parse(const std::string& text, const std::string& file_name);
Group parse_file(const std::string& path);

std::string write(const Group& group);

}  // namespace flowell::liberty
