// ----------------------------------------------------------------------------
// sha256.cpp    SHA-256 digests as hexadecimal text
// ----------------------------------------------------------------------------
#include "common/sha256.hpp"

#include <openssl/evp.h>

#include "common/error.hpp"

namespace flowell {

namespace {

std::string to_hex(const unsigned char* bytes, unsigned length)
{
    static const char digits[] = "0123456789abcdef";
    std::string text;
    for (unsigned i = 0; i < length; ++i) {
        text += digits[bytes[i] >> 4];
        text += digits[bytes[i] & 0x0f];
    }
    return text;
}

// Runs the updates that feed adds, then gives the digest
template <typename Feed>
std::string digest(Feed feed)
{
    EVP_MD_CTX* context = EVP_MD_CTX_new();
    if (context == nullptr || EVP_DigestInit_ex(context, EVP_sha256(), nullptr) != 1)
        throw Error("SHA-256 could not be started");
    feed(context);

    unsigned char bytes[EVP_MAX_MD_SIZE];
    unsigned      length = 0;
    EVP_DigestFinal_ex(context, bytes, &length);
    EVP_MD_CTX_free(context);
    return to_hex(bytes, length);
}

}  // namespace

std::string sha256_hex(const std::vector<std::string>& parts)
{
    return digest([&](EVP_MD_CTX* context) {
        for (const auto& part : parts) {
            std::string length = std::to_string(part.size()) + ":";
            EVP_DigestUpdate(context, length.data(), length.size());
            EVP_DigestUpdate(context, part.data(), part.size());
        }
    });
}

std::string sha256_hex(const std::string& data)
{
    return digest([&](EVP_MD_CTX* context) { EVP_DigestUpdate(context, data.data(), data.size()); });
}

}  // namespace flowell
