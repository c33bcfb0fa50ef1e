// ----------------------------------------------------------------------------
// files.cpp    Whole-file reads and atomic writes
// ----------------------------------------------------------------------------
#include "common/files.hpp"

#include <cctype>
#include <cstdlib>
#include <fstream>
#include <sstream>
#include <unistd.h>

#include "common/error.hpp"

namespace flowell {

std::string read_file(const std::filesystem::path& path)
{
    std::ifstream stream(path, std::ios::binary);
    if (!stream)
        throw Error(path.string() + ": cannot be read");
    std::ostringstream text;
    text << stream.rdbuf();
    return text.str();
}

void write_file_atomic(const std::filesystem::path& path, const std::string& text)
{
    if (path.has_parent_path())
        std::filesystem::create_directories(path.parent_path());

    auto temporary = path;
    temporary += ".tmp." + std::to_string(::getpid());
    {
        std::ofstream stream(temporary, std::ios::binary | std::ios::trunc);
        if (!stream)
            throw Error(temporary.string() + ": cannot be written");
        stream << text;
        stream.flush();
        if (!stream) {
            std::filesystem::remove(temporary);
            throw Error(temporary.string() + ": write failed");
        }
    }
    std::filesystem::rename(temporary, path);
}

std::string expand_environment(const std::string& text)
{
    std::string result;
    for (size_t i = 0; i < text.size(); ++i) {
        if (text[i] != '$') {
            result += text[i];
            continue;
        }
        std::string name;
        size_t j = i + 1;
        if (j < text.size() && text[j] == '{') {
            auto close = text.find('}', j);
            if (close == std::string::npos)
                throw Error("unclosed ${ in '" + text + "'");
            name = text.substr(j + 1, close - j - 1);
            i = close;
        } else {
            while (j < text.size() && (std::isalnum(static_cast<unsigned char>(text[j])) || text[j] == '_'))
                name += text[j++];
            i = j - 1;
        }
        if (name.empty())
            throw Error("a bare $ in '" + text + "'");
        const char* value = std::getenv(name.c_str());
        if (value == nullptr)
            throw Error("environment variable " + name + " is not set, needed by '" + text + "'");
        result += value;
    }
    return result;
}

}  // namespace flowell
