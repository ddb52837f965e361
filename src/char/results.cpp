#include "char/results.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <fstream>
#include <sstream>

namespace weftpad::characterise {

namespace {

bool is_name(const std::string& word) {
    if (word.empty()) return false;
    for (char c : word)
        if (!(std::isalnum(static_cast<unsigned char>(c)) || c == '_')) return false;
    return true;
}

}  // namespace

Results Results::parse(std::istream& in, const std::string& deck) {
    Results results;
    results.deck_ = deck;
    std::string line;
    int number = 0;
    while (std::getline(in, line)) {
        ++number;
        std::istringstream words(line);
        std::string name, value, extra;
        if (!(words >> name)) throw ResultError(deck + ": line " + std::to_string(number) + " is empty");
        words >> value;
        if (!is_name(name) || (words >> extra))
            throw ResultError(deck + ": line " + std::to_string(number) + " cannot be read: " + line);
        if (results.values_.count(name) || std::find(results.missing_.begin(), results.missing_.end(), name) !=
                                               results.missing_.end())
            throw ResultError(deck + ": " + name + " is given twice");
        if (value.empty()) {
            results.missing_.push_back(name);
            continue;
        }
        std::size_t used = 0;
        double number_read = 0;
        try {
            number_read = std::stod(value, &used);
        } catch (const std::exception&) {
            used = 0;
        }
        if (used != value.size() || !std::isfinite(number_read))
            throw ResultError(deck + ": line " + std::to_string(number) + " cannot be read: " + line);
        results.values_[name] = number_read;
    }
    return results;
}

Results Results::read(const std::filesystem::path& file, const std::string& deck) {
    std::ifstream in(file);
    if (!in) throw ResultError(deck + ": no results in " + file.string());
    return parse(in, deck);
}

double Results::at(const std::string& name) const {
    auto found = values_.find(name);
    if (found != values_.end()) return found->second;
    if (std::find(missing_.begin(), missing_.end(), name) != missing_.end())
        throw ResultError(deck_ + ": the measurement " + name + " failed");
    throw ResultError(deck_ + ": the measurement " + name + " is missing");
}

}  // namespace weftpad::characterise
