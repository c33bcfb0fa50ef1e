// ----------------------------------------------------------------------------
// cache.cpp    Records of one corner block, keyed by content
// ----------------------------------------------------------------------------
#include "spice/cache.hpp"

#include <algorithm>
#include <iostream>
#include <sstream>

#include "common/error.hpp"
#include "common/files.hpp"
#include "common/sha256.hpp"
#include "common/text.hpp"

namespace flowell::spice {

namespace fs = std::filesystem;

// ----------------------------------------------------------------------------
// Included files
// ----------------------------------------------------------------------------

std::vector<std::string> included_files(const std::string& text)
{
    std::vector<std::string> files;
    std::istringstream       stream(text);
    std::string              line;
    while (std::getline(stream, line)) {
        std::string trimmed = trim(line);
        if (trimmed.empty() || trimmed[0] != '.')
            continue;
        auto words = split_whitespace(trimmed);
        std::string card = to_lower(words[0]);
        bool include = (card == ".include" || card == ".inc") && words.size() >= 2;
        bool library = card == ".lib" && words.size() >= 3;    // ".lib NAME" opens a section
        if (!include && !library)
            continue;
        std::string file = words[1];
        if (file.size() >= 2 && (file.front() == '"' || file.front() == '\''))
            file = file.substr(1, file.size() - 2);
        files.push_back(file);
    }
    return files;
}

void IncludeDigest::of_file(const fs::path& path, std::vector<std::string>& parts,
                                   std::vector<fs::path>& seen)
{
    fs::path canonical = fs::weakly_canonical(path);
    if (std::find(seen.begin(), seen.end(), canonical) != seen.end())
        return;
    seen.push_back(canonical);

    std::vector<fs::path> children;
    {
        std::lock_guard<std::mutex> lock(mutex_);
        auto found = contents_.find(canonical);
        if (found == contents_.end()) {
            std::string text;
            try {
                text = read_file(canonical);
            } catch (const Error&) {
                throw Error(path.string() + ": an included file cannot be read");
            }
            contents_[canonical] = sha256_hex(text);
            for (const auto& name : included_files(text))
                includes_[canonical].push_back(canonical.parent_path() / name);
        }
        parts.push_back(canonical.string() + " " + contents_[canonical]);
        children = includes_[canonical];
    }
    for (const auto& child : children)
        of_file(child, parts, seen);
}

std::string IncludeDigest::of_deck(const std::string& deck_text, const fs::path& deck_folder)
{
    std::vector<std::string> parts;
    std::vector<fs::path>    seen;
    for (const auto& name : included_files(deck_text)) {
        fs::path path = name;
        if (path.is_relative())
            path = deck_folder / path;
        of_file(path, parts, seen);
    }
    return sha256_hex(parts);
}

// ----------------------------------------------------------------------------
// Entries
// ----------------------------------------------------------------------------

namespace {

const char* const entry_title = "flowell cache entry";

std::string records_text(const std::vector<Record>& records)
{
    std::string text;
    for (const auto& record : records)
        text += record.text() + "\n";
    return text;
}

}  // namespace

Cache::Cache(fs::path folder, std::function<void(const std::string&)> log)
    : folder_(std::move(folder)), log_(std::move(log))
{
    if (!log_)
        log_ = [](const std::string& message) { std::cerr << message << "\n"; };
}

std::string Cache::key(const std::string& block_text, const std::string& preamble,
                       const std::string& ngspice_version, const std::string& include_digest)
{
    return sha256_hex(std::vector<std::string>{block_text, preamble, ngspice_version, include_digest});
}

fs::path Cache::entry_path(const std::string& key) const
{
    return folder_ / (key.substr(0, 2)) / (key + ".rec");
}

std::optional<std::vector<Record>> Cache::load(const std::string& key)
{
    fs::path path = entry_path(key);
    if (!fs::exists(path))
        return std::nullopt;

    auto reject = [&](const std::string& why) -> std::optional<std::vector<Record>> {
        log_("cache: " + path.string() + " " + why + "; deleted, the block is simulated again");
        std::error_code ignored;
        fs::remove(path, ignored);
        return std::nullopt;
    };

    std::string text        = read_file(path);
    size_t      title_end   = text.find('\n');
    size_t      digest_end  = title_end == std::string::npos ? title_end : text.find('\n', title_end + 1);
    if (title_end == std::string::npos || text.substr(0, title_end) != entry_title)
        return reject("has no title line");
    if (digest_end == std::string::npos)
        return reject("has no whole digest line");
    std::string digest_line = text.substr(title_end + 1, digest_end - title_end - 1);
    if (!starts_with(digest_line, "digest "))
        return reject("has no digest line");

    std::string body = text.substr(digest_end + 1);
    if (sha256_hex(body) != digest_line.substr(7))
        return reject("does not match its digest");

    Log log = parse_log(body);
    if (log.records.empty() || !log.errors.empty())
        return reject("holds no records");
    for (const auto& record : log.records)
        if (!record.garbled.empty() || record.status != "ok")
            return reject("holds a garbled or failed record");
    if (records_text(log.records) != body)
        return reject("does not read back as written");
    return log.records;
}

void Cache::log(const std::string& message) const
{
    log_(message);
}

void Cache::store(const std::string& key, const std::vector<Record>& records)
{
    std::string body = records_text(records);
    write_file_atomic(entry_path(key),
                      std::string(entry_title) + "\ndigest " + sha256_hex(body) + "\n" + body);
}

}  // namespace flowell::spice
