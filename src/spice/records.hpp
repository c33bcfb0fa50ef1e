// ----------------------------------------------------------------------------
// records.hpp    Point records echoed by ngspice sessions
// ----------------------------------------------------------------------------
#pragma once

#include <map>
#include <string>
#include <vector>

namespace flowell::spice {

// flowell POINT block=B id=P status=ok key=value ..., followed by any number of
// flowell SERIES block=B id=P name=KEY value value ...
struct Record {
    std::string                                block;
    std::string                                id;
    std::string                                status;
    std::map<std::string, double>              values;
    std::map<std::string, std::vector<double>> series;
    std::string                                garbled;    // why a value could not be read, or empty
    int                                        line      = 0;    // its POINT line
    int                                        last_line = 0;    // its last SERIES line, else its POINT line

    double value(const std::string& key) const;                        // an error naming the point if absent
    const std::vector<double>& values_of(const std::string& key) const;    // a series, the same way
    std::string text() const;    // the lines as they are stored in the cache
};

struct Log {
    std::vector<Record>      records;
    std::vector<std::string> errors;     // "line N: text" of every error line, and of a series with no point
    bool                     finished = false;
    int                      done_line = 0;    // the line of "flowell DONE", or 0
    double                   load_seconds = -1;    // "Netlist loading time", or -1 if not printed
};

// The session's last line is "flowell DONE"; without it the session did not finish
Log parse_log(const std::string& text);

// One corner block checked against the points it was asked for
struct BlockResult {
    std::string                   block;
    std::map<std::string, Record> points;
    std::string                   failure;    // names the point, or empty

    bool ok() const { return failure.empty(); }
};

// A missing, duplicated, failed or garbled record fails the block, naming the point
BlockResult check_block(const std::string& block, const std::vector<std::string>& expected,
                        const std::vector<Record>& records);

}  // namespace flowell::spice
