#pragma once

#include <cstdint>
#include <filesystem>
#include <istream>
#include <map>
#include <memory>
#include <stdexcept>
#include <string>
#include <vector>

namespace weftpad::characterise {

// what() is "file:line: message"
class FunctionError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

// a Boolean expression over pin names, with ! & | ^ and parentheses, as Liberty and the function files write it
class Expression {
public:
    Expression() = default;
    static Expression parse(const std::string& text);

    bool evaluate(const std::map<std::string, bool>& values) const;
    std::vector<std::string> pins() const;
    const std::string& text() const { return text_; }

    struct Node;

private:
    std::string text_;
    std::shared_ptr<const Node> root_;
};

// cells/CELL/CELL.function: one "OUTPUT = expression" line per output, then precharge and legal
struct CellFunction {
    std::string name;
    std::vector<std::string> inputs;   // subcircuit order, supplies left out
    std::vector<std::string> outputs;  // subcircuit order
    std::map<std::string, Expression> functions;
    Expression precharge;
    Expression legal;
    std::string clock = "CLK";
};

// The ports and their order come from the subcircuit line, the directions from its *.PININFO comment.
CellFunction read_function(const std::filesystem::path& function_file, const std::filesystem::path& schematic);
CellFunction parse_function(std::istream& function, const std::string& function_name, std::istream& schematic,
                            const std::string& schematic_name);

// values of every input but the clock
using State = std::map<std::string, bool>;

// every assignment of the inputs but the clock that the legal expression allows, in binary order of the
// inputs as the subcircuit lists them, the first input being the most significant bit
std::vector<State> legal_states(const CellFunction& cell);

// Evaluate with the clock high. The input rises from low with every other input held at one side state,
// and the output goes from low to high. The states are legal before and after the edge.
struct DataArc {
    std::string input;
    std::string output;
    std::vector<State> side_states;  // the input itself is left out
};

// outputs raised by the clock's rising edge, and the legal states that raise them
struct ClockArc {
    std::string output;
    std::vector<State> states;
};

std::vector<DataArc> data_arcs(const CellFunction& cell);
std::vector<ClockArc> clock_arcs(const CellFunction& cell);

// "CLK&A&!B" in Liberty's when syntax, the clock first if it is given, then the inputs in subcircuit order
std::string when_of(const CellFunction& cell, const State& state, int clock = -1);

}  // namespace weftpad::characterise
