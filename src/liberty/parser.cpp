// ----------------------------------------------------------------------------
// parser.cpp    Liberty group tree, reader and writer
// ----------------------------------------------------------------------------
#include "liberty/parser.hpp"

#include <cctype>

#include "common/error.hpp"
#include "common/files.hpp"

namespace flowell::liberty {

// ----------------------------------------------------------------------------
// Group access
// ----------------------------------------------------------------------------

const std::string& Attribute::text() const
{
    if (values.empty())
        throw Error("attribute " + name + " on line " + std::to_string(line) + " has no value");
    return values.front().text;
}

std::string Group::name() const
{
    return args.empty() ? std::string() : args.front().text;
}

const Attribute* Group::find_attribute(const std::string& attribute_name) const
{
    for (const auto& attribute : attributes)
        if (attribute.name == attribute_name)
            return &attribute;
    return nullptr;
}

const Group* Group::find_group(const std::string& group_type, const std::string& group_name) const
{
    for (const auto& child : groups)
        if (child.type == group_type && child.name() == group_name)
            return &child;
    return nullptr;
}

std::vector<const Group*> Group::groups_of(const std::string& group_type) const
{
    std::vector<const Group*> found;
    for (const auto& child : groups)
        if (child.type == group_type)
            found.push_back(&child);
    return found;
}

const Attribute& Group::attribute(const std::string& attribute_name) const
{
    const Attribute* found = find_attribute(attribute_name);
    if (found == nullptr)
        throw Error(type + " (" + name() + ") on line " + std::to_string(line) + " has no "
                    + attribute_name);
    return *found;
}

const Group& Group::group(const std::string& group_type, const std::string& group_name) const
{
    const Group* found = find_group(group_type, group_name);
    if (found == nullptr)
        throw Error(type + " (" + name() + ") on line " + std::to_string(line) + " has no "
                    + group_type + " (" + group_name + ")");
    return *found;
}

void Group::add_simple(const std::string& attribute_name, const std::string& value, bool quoted)
{
    attributes.push_back(Attribute{attribute_name, {Value{value, quoted}}, false, 0});
}

void Group::add_complex(const std::string& attribute_name, const std::vector<Value>& values)
{
    attributes.push_back(Attribute{attribute_name, values, true, 0});
}

// ----------------------------------------------------------------------------
// Tokens
// ----------------------------------------------------------------------------

namespace {

enum class Kind { word, string, punct, end };

struct Token {
    Kind        kind = Kind::end;
    std::string text;
    int         line = 0;
};

class Lexer {
public:
    Lexer(const std::string& text, const std::string& file) : text_(text), file_(file) {}

    Token next()
    {
        skip_space();
        Token token;
        token.line = line_;
        if (position_ >= text_.size())
            return token;

        char c = text_[position_];
        if (c == '"') {
            token.kind = Kind::string;
            ++position_;
            while (true) {
                if (position_ >= text_.size())
                    throw Error(file_, token.line, "unterminated string");
                char d = text_[position_++];
                if (d == '"')
                    break;
                if (d == '\\' && position_ < text_.size() && (text_[position_] == '\n' || text_[position_] == '\r')) {
                    while (position_ < text_.size() && (text_[position_] == '\n' || text_[position_] == '\r')) {
                        if (text_[position_] == '\n')
                            ++line_;
                        ++position_;
                    }
                    continue;
                }
                if (d == '\n')
                    ++line_;
                token.text += d;
            }
            return token;
        }
        if (c == '(' || c == ')' || c == '{' || c == '}' || c == ':' || c == ';' || c == ',') {
            token.kind = Kind::punct;
            token.text = std::string(1, c);
            ++position_;
            return token;
        }
        token.kind = Kind::word;
        while (position_ < text_.size()) {
            char d = text_[position_];
            if (std::isspace(static_cast<unsigned char>(d)) || d == '(' || d == ')' || d == '{'
                || d == '}' || d == ':' || d == ';' || d == ',' || d == '"')
                break;
            if (d == '\\' && position_ + 1 < text_.size()
                && (text_[position_ + 1] == '\n' || text_[position_ + 1] == '\r'))
                break;
            token.text += d;
            ++position_;
        }
        if (token.text.empty())
            throw Error(file_, line_, std::string("unexpected character '") + c + "'");
        return token;
    }

    const std::string& file() const { return file_; }

private:
    void skip_space()
    {
        while (position_ < text_.size()) {
            char c = text_[position_];
            if (c == '\n') {
                ++line_;
                ++position_;
            } else if (std::isspace(static_cast<unsigned char>(c))) {
                ++position_;
            } else if (c == '\\' && position_ + 1 < text_.size()
                       && (text_[position_ + 1] == '\n' || text_[position_ + 1] == '\r')) {
                ++position_;
            } else if (c == '/' && position_ + 1 < text_.size() && text_[position_ + 1] == '*') {
                int start = line_;
                auto close = text_.find("*/", position_ + 2);
                if (close == std::string::npos)
                    throw Error(file_, start, "unterminated comment");
                for (size_t i = position_; i < close; ++i)
                    if (text_[i] == '\n')
                        ++line_;
                position_ = close + 2;
            } else if (c == '/' && position_ + 1 < text_.size() && text_[position_ + 1] == '/') {
                while (position_ < text_.size() && text_[position_] != '\n')
                    ++position_;
            } else {
                break;
            }
        }
    }

    const std::string& text_;
    std::string        file_;
    size_t             position_ = 0;
    int                line_     = 1;
};

// ----------------------------------------------------------------------------
// Statements
// ----------------------------------------------------------------------------

class Parser {
public:
    Parser(const std::string& text, const std::string& file) : lexer_(text, file) { advance(); }

    Group library()
    {
        if (token_.kind != Kind::word)
            fail("a library group was expected");
        Group group;
        group.type = token_.text;
        group.line = token_.line;
        advance();
        expect("(");
        group.args = arguments();
        expect("{");
        body(group);
        if (token_.kind != Kind::end)
            fail("text after the library group");
        return group;
    }

private:
    void advance() { token_ = lexer_.next(); }

    [[noreturn]] void fail(const std::string& message) const
    {
        throw Error(lexer_.file(), token_.line, message);
    }

    bool is(const char* punct) const { return token_.kind == Kind::punct && token_.text == punct; }

    void expect(const char* punct)
    {
        if (!is(punct))
            fail(std::string("'") + punct + "' was expected, not '" + token_.text + "'");
        advance();
    }

    // after '(' up to and including ')'
    std::vector<Value> arguments()
    {
        std::vector<Value> values;
        if (is(")")) {
            advance();
            return values;
        }
        while (true) {
            if (token_.kind == Kind::string) {
                values.push_back(Value{token_.text, true});
                advance();
            } else if (token_.kind == Kind::word) {
                std::string text = token_.text;
                advance();
                while (token_.kind == Kind::word) {
                    text += " " + token_.text;
                    advance();
                }
                values.push_back(Value{text, false});
            } else {
                fail("a value was expected, not '" + token_.text + "'");
            }
            if (is(")")) {
                advance();
                return values;
            }
            expect(",");
        }
    }

    void body(Group& group)
    {
        while (!is("}")) {
            if (token_.kind == Kind::end)
                fail("group " + group.type + " from line " + std::to_string(group.line) + " is not closed");
            if (token_.kind != Kind::word)
                fail("a name was expected, not '" + token_.text + "'");
            std::string name = token_.text;
            int         line = token_.line;
            advance();

            if (is(":")) {
                advance();
                Attribute attribute{name, {}, false, line};
                if (token_.kind == Kind::string) {
                    attribute.values.push_back(Value{token_.text, true});
                    advance();
                } else if (token_.kind == Kind::word) {
                    std::string text = token_.text;
                    int         value_line = token_.line;
                    advance();
                    while (token_.kind == Kind::word && token_.line == value_line) {
                        text += " " + token_.text;
                        advance();
                    }
                    attribute.values.push_back(Value{text, false});
                } else {
                    fail("attribute " + name + " has no value");
                }
                if (is(";"))
                    advance();
                group.attributes.push_back(attribute);
            } else if (is("(")) {
                advance();
                auto values = arguments();
                if (is("{")) {
                    advance();
                    Group child;
                    child.type = name;
                    child.args = values;
                    child.line = line;
                    body(child);
                    group.groups.push_back(std::move(child));
                } else {
                    if (is(";"))
                        advance();
                    group.attributes.push_back(Attribute{name, values, true, line});
                }
            } else {
                fail("':' or '(' was expected after " + name);
            }
        }
        advance();
    }

    Lexer lexer_;
    Token token_;
};

// ----------------------------------------------------------------------------
// Writing
// ----------------------------------------------------------------------------

std::string quoted(const Value& value)
{
    return value.quoted ? "\"" + value.text + "\"" : value.text;
}

void write_group(const Group& group, int depth, std::string& out)
{
    std::string indent(static_cast<size_t>(depth) * 4, ' ');
    out += indent + group.type + " (";
    for (size_t i = 0; i < group.args.size(); ++i)
        out += (i ? ", " : "") + quoted(group.args[i]);
    out += ") {\n";

    std::string inner(static_cast<size_t>(depth + 1) * 4, ' ');
    for (const auto& attribute : group.attributes) {
        if (!attribute.complex) {
            out += inner + attribute.name + " : " + quoted(attribute.values.at(0)) + ";\n";
            continue;
        }
        // a table's rows go one a line, other lists stay on one line
        std::string separator = attribute.name == "values" ? ", \\\n" + inner + "    " : ", ";
        out += inner + attribute.name + " (";
        for (size_t i = 0; i < attribute.values.size(); ++i) {
            if (i)
                out += separator;
            out += quoted(attribute.values[i]);
        }
        out += ");\n";
    }
    for (const auto& child : group.groups)
        write_group(child, depth + 1, out);
    out += indent + "}\n";
}

}  // namespace

Group parse(const std::string& text, const std::string& file_name)
{
    Parser parser(text, file_name);
    return parser.library();
}

Group parse_file(const std::string& path)
{
    return parse(read_file(path), path);
}

std::string write(const Group& group)
{
    std::string out;
    write_group(group, 0, out);
    return out;
}

}  // namespace flowell::liberty
