// ----------------------------------------------------------------------------
// records.cpp    Point records echoed by ngspice sessions
// ----------------------------------------------------------------------------
#include "spice/records.hpp"

#include <regex>
#include <set>
#include <sstream>

#include "common/error.hpp"
#include "common/text.hpp"

namespace flowell::spice {

double Record::value(const std::string& key) const
{
    auto found = values.find(key);
    if (found == values.end())
        throw Error("point " + block + "/" + id + " has no value " + key);
    return found->second;
}

std::string Record::text() const
{
    std::ostringstream line;
    line << "flowell POINT block=" << block << " id=" << id << " status=" << status;
    for (const auto& [key, value] : values)
        line << " " << key << "=" << format_spice(value);
    return line.str();
}

namespace {

Record parse_record(const std::string& line, int number)
{
    Record record;
    record.line = number;
    auto words = split_whitespace(line);
    for (size_t i = 2; i < words.size(); ++i) {
        auto equals = words[i].find('=');
        if (equals == std::string::npos || equals == 0) {
            record.garbled = "'" + words[i] + "' is not key=value";
            continue;
        }
        std::string key  = words[i].substr(0, equals);
        std::string text = words[i].substr(equals + 1);
        if (key == "block" || key == "id" || key == "status") {
            std::string& field = key == "block" ? record.block : key == "id" ? record.id : record.status;
            if (!field.empty())
                record.garbled = key + " is given twice";
            field = text;
        } else if (auto number_value = parse_number(text)) {
            if (!record.values.emplace(key, *number_value).second)
                record.garbled = key + " is given twice";
        } else {
            record.garbled = key + "='" + text + "' is not a number";
        }
    }
    if (record.block.empty() || record.id.empty() || record.status.empty())
        record.garbled = "block, id or status is missing";
    return record;
}

}  // namespace

Log parse_log(const std::string& text)
{
    static const std::regex error_line(R"(^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted)",
                                       std::regex::icase);
    // printed by "rusage netloadtime" at the end of a session
    static const std::regex load_line(R"(^\s*Netlist loading time\s*=\s*(\S+)\s*$)");
    std::smatch        match;
    Log                log;
    std::string        line;
    int                number = 0;
    // ngspice ends its progress lines with a bare carriage return, so a message
    // printed after one would sit mid-line: a lone one ends a line here too
    std::string lines;
    lines.reserve(text.size());
    for (size_t i = 0; i < text.size(); ++i) {
        if (text[i] != '\r')
            lines += text[i];
        else if (i + 1 == text.size() || text[i + 1] != '\n')
            lines += '\n';
    }
    std::istringstream stream(lines);
    while (std::getline(stream, line)) {
        ++number;
        if (starts_with(line, "flowell POINT")) {
            log.records.push_back(parse_record(line, number));
        } else if (trim(line) == "flowell DONE") {
            log.finished = true;
        } else if (std::regex_search(line, match, load_line)) {
            auto seconds = parse_number(match[1].str());
            if (!seconds)
                log.errors.push_back("line " + std::to_string(number) + ": unreadable " + trim(line));
            else
                log.load_seconds = *seconds;
        } else if (std::regex_search(line, error_line)) {
            log.errors.push_back("line " + std::to_string(number) + ": " + trim(line));
        }
    }
    return log;
}

BlockResult check_block(const std::string& block, const std::vector<std::string>& expected,
                        const std::vector<Record>& records)
{
    BlockResult result;
    result.block = block;
    std::set<std::string> wanted(expected.begin(), expected.end());

    for (const auto& record : records) {
        if (record.block != block)
            continue;
        std::string where = "point " + block + "/" + record.id;
        if (wanted.count(record.id) == 0) {
            if (result.failure.empty())
                result.failure = where + ": a record nobody asked for";
            continue;
        }
        if (!result.points.emplace(record.id, record).second && result.failure.empty())
            result.failure = where + ": recorded twice";
        if (!record.garbled.empty() && result.failure.empty())
            result.failure = where + ": garbled record, " + record.garbled;
        if (record.status != "ok" && result.failure.empty())
            result.failure = where + ": failed (" + record.status + ")";
    }
    for (const auto& id : expected)
        if (result.points.count(id) == 0 && result.failure.empty())
            result.failure = "point " + block + "/" + id + ": no record";
    if (!result.ok())
        result.points.clear();
    return result;
}

}  // namespace flowell::spice
