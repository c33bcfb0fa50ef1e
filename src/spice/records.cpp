// ----------------------------------------------------------------------------
// records.cpp    Point records echoed by ngspice sessions
// ----------------------------------------------------------------------------
#include "spice/records.hpp"

#include <algorithm>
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

const std::vector<double>& Record::values_of(const std::string& key) const
{
    auto found = series.find(key);
    if (found == series.end())
        throw Error("point " + block + "/" + id + " has no series " + key);
    return found->second;
}

std::string Record::text() const
{
    std::ostringstream line;
    line << "flowell POINT block=" << block << " id=" << id << " status=" << status;
    for (const auto& [key, value] : values)
        line << " " << key << "=" << format_spice(value);
    for (const auto& [key, numbers] : series) {
        line << "\nflowell SERIES block=" << block << " id=" << id << " name=" << key;
        for (double number : numbers)
            line << " " << format_spice(number);
    }
    return line.str();
}

namespace {

Record parse_record(const std::string& line, int number)
{
    Record record;
    record.line      = number;
    record.last_line = number;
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

// One SERIES line before it joins its point
struct Series {
    std::string         block;
    std::string         id;
    std::string         name;
    std::vector<double> numbers;
    std::string         garbled;
    int                 line = 0;
};

Series parse_series(const std::string& line, int number)
{
    Series series;
    series.line = number;
    auto words = split_whitespace(line);
    size_t i = 2;
    for (; i < words.size() && i < 5; ++i) {
        auto equals = words[i].find('=');
        std::string key  = equals == std::string::npos ? words[i] : words[i].substr(0, equals);
        std::string text = equals == std::string::npos ? "" : words[i].substr(equals + 1);
        std::string* field = key == "block" ? &series.block : key == "id" ? &series.id
                           : key == "name" ? &series.name : nullptr;
        if (field == nullptr || text.empty() || !field->empty()) {
            series.garbled = "series word '" + words[i] + "' is not block=, id= or name=";
            return series;
        }
        *field = text;
    }
    for (; i < words.size(); ++i) {
        auto value = parse_number(words[i]);
        if (!value) {
            series.garbled = "series " + series.name + " value '" + words[i] + "' is not a number";
            return series;
        }
        series.numbers.push_back(*value);
    }
    if (series.block.empty() || series.id.empty() || series.name.empty())
        series.garbled = "series block, id or name is missing";
    else if (series.numbers.empty())
        series.garbled = "series " + series.name + " holds no values";
    return series;
}

// Each series joins the point of its block and id; one that has none is an
// error of the log, because its point's record was lost
void join_series(Log& log, const std::vector<Series>& lines)
{
    std::map<std::pair<std::string, std::string>, Record*> points;
    for (auto& record : log.records)
        points.emplace(std::make_pair(record.block, record.id), &record);

    for (const auto& series : lines) {
        auto found = points.find({series.block, series.id});
        if (found == points.end()) {
            log.errors.push_back("line " + std::to_string(series.line) + ": a series of point " + series.block
                                 + "/" + series.id + ", which has no POINT record");
            continue;
        }
        Record* owner    = found->second;
        owner->last_line = std::max(owner->last_line, series.line);
        if (!series.garbled.empty()) {
            if (owner->garbled.empty())
                owner->garbled = series.garbled;
        } else if (!owner->series.emplace(series.name, series.numbers).second && owner->garbled.empty()) {
            owner->garbled = "series " + series.name + " is given twice";
        }
    }
}

}  // namespace

Log parse_log(const std::string& text)
{
    // ngspice only warns of PWL times that go backwards, and then draws another
    // waveform than the deck asks for, so the warning fails the session too;
    // a failed polynomial fit leaves deriv or interpolate a wrong value there
    static const std::regex error_line(
        R"(^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|non-increasing PWL time points)"
        R"(|ft_polyfit .* failed)",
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
    std::vector<Series> series;
    std::istringstream  stream(lines);
    while (std::getline(stream, line)) {
        ++number;
        if (starts_with(line, "flowell POINT")) {
            log.records.push_back(parse_record(line, number));
        } else if (starts_with(line, "flowell SERIES")) {
            series.push_back(parse_series(line, number));
        } else if (trim(line) == "flowell DONE") {
            log.finished  = true;
            log.done_line = number;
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
    join_series(log, series);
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
