// ----------------------------------------------------------------------------
// function.hpp    Liberty boolean functions
// ----------------------------------------------------------------------------
#pragma once

#include <map>
#include <memory>
#include <string>
#include <vector>

namespace flowell::liberty {

class Function {
public:
    // Liberty syntax: ! and ' for not, & * and a space for and, | + for or, ^ for xor
    static Function parse(const std::string& text);

    bool evaluate(const std::map<std::string, bool>& inputs) const;
    const std::vector<std::string>& inputs() const { return inputs_; }
    const std::string& text() const { return text_; }

    struct Node;

private:
    std::shared_ptr<const Node> root_;
    std::vector<std::string>    inputs_;
    std::string                 text_;
};

}  // namespace flowell::liberty
