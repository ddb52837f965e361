#pragma once

#include <filesystem>
#include <istream>
#include <map>
#include <stdexcept>
#include <string>
#include <vector>

namespace weftpad::characterise {

// what() names the deck
class ResultError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

// What a deck's control block echoes: one "name value" line per measurement. ngspice echoes an empty value
// for a measurement that failed, so an empty value is reported as missing, not as a garbled line.
class Results {
public:
    static Results parse(std::istream& in, const std::string& deck);
    static Results read(const std::filesystem::path& file, const std::string& deck);

    double at(const std::string& name) const;
    bool has(const std::string& name) const { return values_.count(name) > 0; }
    const std::string& deck() const { return deck_; }
    std::size_t size() const { return values_.size(); }
    const std::vector<std::string>& failed() const { return missing_; }

private:
    std::string deck_;
    std::map<std::string, double> values_;
    std::vector<std::string> missing_;
};

}  // namespace weftpad::characterise
