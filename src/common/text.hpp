// ----------------------------------------------------------------------------
// text.hpp    String helpers and strict number parsing
// ----------------------------------------------------------------------------
#pragma once

#include <optional>
#include <string>
#include <vector>

namespace flowell {

std::string trim(const std::string& text);
std::vector<std::string> split(const std::string& text, char separator);
std::vector<std::string> split_whitespace(const std::string& text);
bool starts_with(const std::string& text, const std::string& prefix);
std::string to_lower(std::string text);

// The whole text must be one finite number, SPICE suffixes not accepted
std::optional<double> parse_number(const std::string& text);

// Six significant digits, as written in every Liberty value
std::string format_value(double value);

// Full precision for SPICE decks, so a rendered value round-trips
std::string format_spice(double value);

// A time with every digit a double holds, for times long after zero where
// format_spice's ten digits would round a picosecond edge away
std::string format_time(double seconds);

}  // namespace flowell
