#pragma once

#include <cstddef>
#include <filesystem>
#include <stdexcept>
#include <string>
#include <vector>

namespace weftpad::pairs {

// what() is "file:line: message", or "file: message" when no line applies
class ReadError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

struct Token {
    std::string text;
    int line = 0;
};

// LEF and DEF words are separated by white space. A word that begins with # starts a comment to the end of
// its line, and a quoted string is one word, quotes included, even when it runs over several lines.
std::vector<Token> tokenize(const std::filesystem::path& file);

class Cursor {
public:
    Cursor(std::vector<Token> tokens, std::string file) : tokens_(std::move(tokens)), file_(std::move(file)) {}

    bool done() const { return at_ >= tokens_.size(); }
    const std::string& peek() const;
    bool peek_is(const std::string& text) const { return !done() && peek() == text; }
    // the word as written, and the same word in upper case for keywords that LEF lets in any case
    std::string next();
    std::string next_keyword();
    void expect(const std::string& text);
    long long integer();
    double number();
    void skip_statement();
    // every word up to the next "+" or ";", which is left in place
    void skip_option();
    // every word up to and including END NAME
    void skip_block(const std::string& name);

    int line() const;
    const std::string& file() const { return file_; }
    [[noreturn]] void fail(const std::string& message) const;
    [[noreturn]] void fail_at(int line, const std::string& message) const;

private:
    std::vector<Token> tokens_;
    std::string file_;
    std::size_t at_ = 0;
};

std::string upper(std::string text);

}  // namespace weftpad::pairs
