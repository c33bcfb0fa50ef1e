// ----------------------------------------------------------------------------
// sha256.hpp    SHA-256 digests as hexadecimal text
// ----------------------------------------------------------------------------
#pragma once

#include <string>
#include <vector>

namespace flowell {

std::string sha256_hex(const std::string& data);

// Digest of the parts joined with their lengths, so no two splits collide
std::string sha256_hex(const std::vector<std::string>& parts);

}  // namespace flowell
