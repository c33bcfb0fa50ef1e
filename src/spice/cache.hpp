// ----------------------------------------------------------------------------
// cache.hpp    Records of one corner block, keyed by content
// ----------------------------------------------------------------------------
#pragma once

#include <filesystem>
#include <functional>
#include <map>
#include <mutex>
#include <optional>
#include <string>
#include <vector>

#include "spice/records.hpp"

namespace flowell::spice {

// SHA-256 over every file a deck reaches through .lib and .include, nested
// includes followed. Each file's contents are hashed once a run.
class IncludeDigest {
public:
    std::string of_deck(const std::string& deck_text, const std::filesystem::path& deck_folder);

private:
    void of_file(const std::filesystem::path& path, std::vector<std::string>& parts,
                        std::vector<std::filesystem::path>& seen);

    std::mutex                                           mutex_;
    std::map<std::filesystem::path, std::string>         contents_;
    std::map<std::filesystem::path, std::vector<std::filesystem::path>> includes_;
};

// Files named by .lib FILE SECTION, .include FILE and .inc FILE lines
std::vector<std::string> included_files(const std::string& text);

class Cache {
public:
    explicit Cache(std::filesystem::path folder, std::function<void(const std::string&)> log = {});

    static std::string key(const std::string& block_text, const std::string& preamble,
                           const std::string& ngspice_version, const std::string& include_digest);

    // A missing entry gives nothing; an entry that does not parse or whose
    // digest differs is deleted and logged, and gives nothing
    std::optional<std::vector<Record>> load(const std::string& key);
    void store(const std::string& key, const std::vector<Record>& records);

    std::filesystem::path entry_path(const std::string& key) const;

    // One line to the cache's log
    void log(const std::string& message) const;

private:
    std::filesystem::path                     folder_;
    std::function<void(const std::string&)>   log_;
};

}  // namespace flowell::spice
