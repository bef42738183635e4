#include "common/hash.hpp"

#include <openssl/evp.h>

#include "common/error.hpp"

namespace udl {

struct Sha256::Context {
    EVP_MD_CTX* digest = nullptr;
};

Sha256::Sha256() : context_(new Context)
{
    context_->digest = EVP_MD_CTX_new();
    if (!context_->digest || EVP_DigestInit_ex(context_->digest, EVP_sha256(), nullptr) != 1) {
        EVP_MD_CTX_free(context_->digest);
        delete context_;
        throw Error("sha-256: cannot start digest");
    }
}

Sha256::~Sha256()
{
    EVP_MD_CTX_free(context_->digest);
    delete context_;
}

void Sha256::add(std::string_view data)
{
    if (EVP_DigestUpdate(context_->digest, data.data(), data.size()) != 1)
        throw Error("sha-256: update failed");
}

std::string Sha256::hex()
{
    unsigned char bytes[EVP_MAX_MD_SIZE];
    unsigned int size = 0;
    if (EVP_DigestFinal_ex(context_->digest, bytes, &size) != 1)
        throw Error("sha-256: final failed");
    static const char digits[] = "0123456789abcdef";
    std::string text;
    for (unsigned int i = 0; i < size; ++i) {
        text += digits[bytes[i] >> 4];
        text += digits[bytes[i] & 15];
    }
    return text;
}

std::string sha256_hex(std::string_view data)
{
    Sha256 digest;
    digest.add(data);
    return digest.hex();
}

namespace {

constexpr std::string_view seal_label = "sha256 ";
constexpr std::size_t seal_size = seal_label.size() + 64 + 1;

}

std::string sealed(std::string_view content)
{
    std::string text(seal_label);
    text += sha256_hex(content);
    text += '\n';
    text += content;
    return text;
}

bool unseal(std::string_view text, std::string& content)
{
    if (text.size() < seal_size || text.substr(0, seal_label.size()) != seal_label || text[seal_size - 1] != '\n')
        return false;
    std::string_view rest = text.substr(seal_size);
    if (text.substr(seal_label.size(), 64) != sha256_hex(rest))
        return false;
    content = std::string(rest);
    return true;
}

}
