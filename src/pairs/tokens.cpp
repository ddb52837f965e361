#include "pairs/tokens.hpp"

#include <cctype>
#include <fstream>

namespace weftpad::pairs {

std::string upper(std::string text) {
    for (char& c : text) c = static_cast<char>(std::toupper(static_cast<unsigned char>(c)));
    return text;
}

std::vector<Token> tokenize(const std::filesystem::path& file) {
    std::ifstream in(file);
    if (!in) throw ReadError(file.string() + ": cannot open");

    std::vector<Token> tokens;
    int line = 1;
    char c;
    while (in.get(c)) {
        if (c == '\n') {
            ++line;
            continue;
        }
        if (std::isspace(static_cast<unsigned char>(c))) continue;

        if (c == '#') {
            while (in.get(c) && c != '\n') {
            }
            ++line;
            continue;
        }

        Token token{std::string(1, c), line};
        if (c == '"') {
            bool closed = false;
            while (in.get(c)) {
                token.text += c;
                if (c == '\n') ++line;
                if (c == '"') {
                    closed = true;
                    break;
                }
            }
            if (!closed) throw ReadError(file.string() + ":" + std::to_string(token.line) + ": unterminated string");
        } else {
            while (in.get(c) && !std::isspace(static_cast<unsigned char>(c))) token.text += c;
            if (c == '\n') ++line;
        }
        tokens.push_back(std::move(token));
    }
    return tokens;
}

const std::string& Cursor::peek() const {
    if (done()) fail("the file ends in the middle of a statement");
    return tokens_[at_].text;
}

std::string Cursor::next() {
    const std::string& text = peek();
    ++at_;
    return text;
}

std::string Cursor::next_keyword() { return upper(next()); }

void Cursor::expect(const std::string& text) {
    int where = line();
    std::string found = next();
    if (upper(found) != text) fail_at(where, "expected " + text + " but found '" + found + "'");
}

long long Cursor::integer() {
    int where = line();
    std::string text = next();
    std::size_t used = 0;
    long long value = 0;
    try {
        value = std::stoll(text, &used);
    } catch (const std::exception&) {
        used = 0;
    }
    if (used == 0 || used != text.size()) fail_at(where, "expected an integer but found '" + text + "'");
    return value;
}

double Cursor::number() {
    int where = line();
    std::string text = next();
    std::size_t used = 0;
    double value = 0;
    try {
        value = std::stod(text, &used);
    } catch (const std::exception&) {
        used = 0;
    }
    if (used == 0 || used != text.size()) fail_at(where, "expected a number but found '" + text + "'");
    return value;
}

void Cursor::skip_statement() {
    while (next() != ";") {
    }
}

void Cursor::skip_option() {
    while (peek() != "+" && peek() != ";") ++at_;
}

void Cursor::skip_block(const std::string& name) {
    int where = line();
    while (!done()) {
        if (upper(next()) == "END" && !done() && peek() == name) {
            ++at_;
            return;
        }
    }
    fail_at(where, "no END " + name + " closes this block");
}

int Cursor::line() const {
    if (done()) return tokens_.empty() ? 0 : tokens_.back().line;
    return tokens_[at_].line;
}

void Cursor::fail(const std::string& message) const { fail_at(line(), message); }

void Cursor::fail_at(int line, const std::string& message) const {
    throw ReadError(file_ + ":" + std::to_string(line) + ": " + message);
}

}  // namespace weftpad::pairs
