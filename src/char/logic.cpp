#include "char/logic.hpp"

#include <algorithm>
#include <cctype>
#include <fstream>
#include <sstream>

namespace weftpad::characterise {

struct Expression::Node {
    enum class Kind { constant, pin, negation, conjunction, disjunction, exclusive };
    Kind kind = Kind::constant;
    bool value = false;
    std::string pin;
    std::vector<std::shared_ptr<const Node>> operands;
};

namespace {

using Node = Expression::Node;
using NodePointer = std::shared_ptr<const Node>;

bool identifier_start(char c) { return std::isalpha(static_cast<unsigned char>(c)) || c == '_'; }
bool identifier_part(char c) { return std::isalnum(static_cast<unsigned char>(c)) || c == '_'; }

bool is_identifier(const std::string& text) {
    return !text.empty() && identifier_start(text[0]) && std::all_of(text.begin(), text.end(), identifier_part);
}

std::string lower(std::string text) {
    for (char& c : text) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    return text;
}

std::string trim(const std::string& text) {
    auto start = text.find_first_not_of(" \t\r");
    if (start == std::string::npos) return "";
    auto end = text.find_last_not_of(" \t\r");
    return text.substr(start, end - start + 1);
}

NodePointer group(Node::Kind kind, std::vector<NodePointer> operands) {
    if (operands.size() == 1) return operands.front();
    auto node = std::make_shared<Node>();
    node->kind = kind;
    node->operands = std::move(operands);
    return node;
}

// one level of parentheses is read as a flat list of operands and operators, and grouped once it ends
class ExpressionParser {
public:
    explicit ExpressionParser(const std::string& text) : text_(text) {}

    NodePointer parse() {
        NodePointer root = level();
        if (at_ < text_.size()) fail(at_, "this ) closes no (");
        return root;
    }

private:
    [[noreturn]] void fail(std::size_t column, const std::string& message) const {
        throw FunctionError("column " + std::to_string(column + 1) + " of '" + text_ + "': " + message);
    }

    void skip_spaces() {
        while (at_ < text_.size() && (text_[at_] == ' ' || text_[at_] == '\t')) ++at_;
    }

    NodePointer level() {
        std::vector<NodePointer> operands{unary()};
        std::string operators;
        std::size_t exclusive = std::string::npos;
        std::size_t other = std::string::npos;
        for (;;) {
            skip_spaces();
            if (at_ == text_.size() || text_[at_] == ')') break;
            char c = text_[at_];
            if (c != '&' && c != '|' && c != '^') {
                if (identifier_part(c) || c == '(' || c == '!') fail(at_, "an operator is missing");
                fail(at_, std::string("stray character '") + c + "'");
            }
            std::size_t& first = c == '^' ? exclusive : other;
            if (first == std::string::npos) first = at_;
            if (exclusive != std::string::npos && other != std::string::npos)
                fail(std::max(exclusive, other), std::string("^ and ") + text_[other] +
                                                     " need parentheses between them, as Liberty tools differ on which binds tighter");
            operators += c;
            ++at_;
            operands.push_back(unary());
        }

        // and before or
        if (exclusive != std::string::npos) return group(Node::Kind::exclusive, operands);
        std::vector<NodePointer> terms;
        std::vector<NodePointer> factors{operands[0]};
        for (std::size_t i = 0; i < operators.size(); ++i) {
            if (operators[i] == '|') {
                terms.push_back(group(Node::Kind::conjunction, factors));
                factors.clear();
            }
            factors.push_back(operands[i + 1]);
        }
        terms.push_back(group(Node::Kind::conjunction, factors));
        return group(Node::Kind::disjunction, terms);
    }

    NodePointer unary() {
        skip_spaces();
        if (at_ == text_.size()) fail(at_, "an operand is missing at the end");
        char c = text_[at_];
        auto node = std::make_shared<Node>();

        if (c == '!') {
            ++at_;
            node->kind = Node::Kind::negation;
            node->operands.push_back(unary());
            return node;
        }

        if (c == '(') {
            std::size_t open = at_++;
            NodePointer inner = level();
            if (at_ == text_.size()) fail(open, "this ( is never closed");
            ++at_;
            return inner;
        }

        if (identifier_part(c)) {
            std::size_t start = at_;
            while (at_ < text_.size() && identifier_part(text_[at_])) ++at_;
            std::string word = text_.substr(start, at_ - start);
            if (identifier_start(c)) {
                node->kind = Node::Kind::pin;
                node->pin = word;
            } else if (word == "0" || word == "1") {
                node->value = word == "1";
            } else {
                fail(start, "'" + word + "' is neither a pin name nor 0 or 1");
            }
            return node;
        }

        if (c == '&' || c == '|' || c == '^' || c == ')') fail(at_, "an operand is missing");
        fail(at_, std::string("stray character '") + c + "'");
    }

    const std::string& text_;
    std::size_t at_ = 0;
};

// every operand is evaluated, so that a pin without a value is never hidden by the others
bool value_of(const Node& node, const std::map<std::string, bool>& values, const std::string& text) {
    switch (node.kind) {
    case Node::Kind::constant:
        return node.value;
    case Node::Kind::pin: {
        auto found = values.find(node.pin);
        if (found == values.end()) throw FunctionError("pin " + node.pin + " of '" + text + "' has no value");
        return found->second;
    }
    case Node::Kind::negation:
        return !value_of(*node.operands[0], values, text);
    default:
        break;
    }

    int high = 0;
    for (const auto& operand : node.operands) high += value_of(*operand, values, text);
    if (node.kind == Node::Kind::conjunction) return high == static_cast<int>(node.operands.size());
    if (node.kind == Node::Kind::disjunction) return high > 0;
    return high % 2 == 1;
}

void collect_pins(const Node& node, std::vector<std::string>& pins) {
    if (node.kind == Node::Kind::pin && std::find(pins.begin(), pins.end(), node.pin) == pins.end())
        pins.push_back(node.pin);
    for (const auto& operand : node.operands) collect_pins(*operand, pins);
}

std::vector<std::string> words(const std::string& text) {
    std::istringstream in(text);
    std::vector<std::string> found;
    std::string word;
    while (in >> word) found.push_back(word);
    return found;
}

bool contains(const std::vector<std::string>& names, const std::string& name) {
    return std::find(names.begin(), names.end(), name) != names.end();
}

struct Ports {
    std::vector<std::string> inputs;
    std::vector<std::string> outputs;
    int line = 0;
};

// Only the subcircuit line, its continuations and the comments up to the first statement are read.
Ports read_ports(std::istream& in, const std::string& file, const std::string& cell) {
    auto fail = [&](int line, const std::string& message) {
        throw FunctionError(file + ":" + std::to_string(line) + ": " + message);
    };

    std::vector<std::string> ports;
    std::map<std::string, char> directions;
    int subcircuit_line = 0;
    int pininfo_line = 0;
    bool parameters = false;
    std::string text;
    int number = 0;
    while (std::getline(in, text)) {
        ++number;
        auto tokens = words(text);
        if (tokens.empty()) continue;

        std::size_t first_port = 0;
        if (subcircuit_line == 0) {
            if (tokens.size() < 2 || lower(tokens[0]) != ".subckt" || lower(tokens[1]) != lower(cell)) continue;
            subcircuit_line = number;
            first_port = 2;
        } else if (lower(tokens[0]) == "*.pininfo") {
            pininfo_line = number;
            for (std::size_t i = 1; i < tokens.size(); ++i) {
                const std::string& token = tokens[i];
                auto colon = token.rfind(':');
                if (colon == std::string::npos || colon == 0 || colon + 2 != token.size())
                    fail(number, "'" + token + "' in *.PININFO is not NAME:DIRECTION");
                std::string name = lower(token.substr(0, colon));
                char direction = static_cast<char>(std::toupper(static_cast<unsigned char>(token.back())));
                if (direction != 'I' && direction != 'O' && direction != 'B')
                    fail(number, "'" + token + "' in *.PININFO has a direction other than I, O and B");
                directions[name] = direction;
            }
            continue;
        } else if (tokens[0][0] == '*') {
            continue;
        } else if (tokens[0][0] == '+') {
            if (tokens[0] == "+")
                first_port = 1;
            else
                tokens[0].erase(0, 1);
        } else {
            break;
        }

        for (std::size_t i = first_port; i < tokens.size() && !parameters; ++i) {
            parameters = tokens[i].find('=') != std::string::npos || lower(tokens[i]) == "params:";
            if (!parameters) ports.push_back(tokens[i]);
        }
    }

    if (subcircuit_line == 0) fail(number, "the file ends without a subcircuit " + cell);
    if (pininfo_line == 0) fail(subcircuit_line, "subcircuit " + cell + " has no *.PININFO line");

    // directions of the ports
    Ports found;
    found.line = subcircuit_line;
    for (const auto& port : ports) {
        auto direction = directions.find(lower(port));
        if (direction == directions.end()) fail(pininfo_line, "*.PININFO gives port " + port + " no direction");
        if (direction->second == 'I') found.inputs.push_back(port);
        if (direction->second == 'O') found.outputs.push_back(port);
        directions.erase(direction);
    }
    if (!directions.empty())
        fail(pininfo_line, "*.PININFO names " + directions.begin()->first + ", which is no port of " + cell);
    return found;
}

std::vector<std::string> data_inputs(const CellFunction& cell) {
    std::vector<std::string> names;
    for (const auto& name : cell.inputs)
        if (name != cell.clock) names.push_back(name);
    return names;
}

// the first name is the most significant bit of the code
State state_of(const std::vector<std::string>& names, std::uint32_t code) {
    State state;
    for (std::size_t i = 0; i < names.size(); ++i) state[names[i]] = (code >> (names.size() - 1 - i)) & 1u;
    return state;
}

std::vector<std::uint32_t> legal_codes(const CellFunction& cell, const std::vector<std::string>& names) {
    if (names.size() > 20)
        throw FunctionError(cell.name + " has " + std::to_string(names.size()) +
                            " inputs besides the clock, more than the 20 whose states weftpad tries");
    if (contains(cell.legal.pins(), cell.clock))
        throw FunctionError("the legal expression of " + cell.name + " names the clock " + cell.clock);

    std::vector<std::uint32_t> codes;
    for (std::uint32_t code = 0; code < (1u << names.size()); ++code)
        if (cell.legal.evaluate(state_of(names, code))) codes.push_back(code);
    return codes;
}

// the output's value with the clock high, filled in at the legal codes only
std::vector<bool> high_with_clock(const CellFunction& cell, const std::string& output,
                                  const std::vector<std::string>& names, const std::vector<std::uint32_t>& codes) {
    auto function = cell.functions.find(output);
    if (function == cell.functions.end()) throw FunctionError("output " + output + " of " + cell.name + " has no function");
    std::vector<bool> high(std::size_t{1} << names.size());
    for (auto code : codes) {
        State state = state_of(names, code);
        state[cell.clock] = true;
        high[code] = function->second.evaluate(state);
    }
    return high;
}

}  // namespace

Expression Expression::parse(const std::string& text) {
    Expression expression;
    expression.text_ = text;
    expression.root_ = ExpressionParser(text).parse();
    return expression;
}

bool Expression::evaluate(const std::map<std::string, bool>& values) const {
    if (!root_) throw FunctionError("an empty expression has no value");
    return value_of(*root_, values, text_);
}

std::vector<std::string> Expression::pins() const {
    std::vector<std::string> found;
    if (root_) collect_pins(*root_, found);
    return found;
}

CellFunction read_function(const std::filesystem::path& function_file, const std::filesystem::path& schematic) {
    std::ifstream function(function_file);
    if (!function) throw FunctionError(function_file.string() + ":0: cannot open the function file");
    std::ifstream netlist(schematic);
    if (!netlist) throw FunctionError(schematic.string() + ":0: cannot open the schematic");
    return parse_function(function, function_file.string(), netlist, schematic.string());
}

CellFunction parse_function(std::istream& function, const std::string& function_name, std::istream& schematic,
                            const std::string& schematic_name) {
    CellFunction cell;
    cell.name = std::filesystem::path(function_name).stem().string();

    // ports from the schematic
    Ports ports = read_ports(schematic, schematic_name, cell.name);
    cell.inputs = ports.inputs;
    cell.outputs = ports.outputs;
    if (!contains(cell.inputs, cell.clock))
        throw FunctionError(schematic_name + ":" + std::to_string(ports.line) + ": the clock " + cell.clock +
                            " is not an input of " + cell.name);

    int number = 0;
    auto fail = [&](const std::string& message) {
        throw FunctionError(function_name + ":" + std::to_string(number) + ": " + message);
    };

    // one line for each name
    std::map<std::string, int> given;
    std::string text;
    while (std::getline(function, text)) {
        ++number;
        text = trim(text);
        if (text.empty()) continue;

        auto equals = text.find('=');
        std::string name = trim(text.substr(0, equals));
        std::string body = equals == std::string::npos ? "" : trim(text.substr(equals + 1));
        if (!is_identifier(name) || body.empty()) fail("'" + text + "' is not NAME = expression");

        auto [earlier, fresh] = given.emplace(name, number);
        if (!fresh) fail(name + " is given a second time, first at line " + std::to_string(earlier->second));
        bool output = contains(cell.outputs, name);
        if (!output && name != "precharge" && name != "legal")
            fail(name + " is not an output of " + cell.name + " in " + schematic_name);

        Expression expression;
        try {
            expression = Expression::parse(body);
        } catch (const FunctionError& e) {
            fail(e.what());
        }
        for (const auto& pin : expression.pins())
            if (!contains(cell.inputs, pin)) fail(name + " names " + pin + ", which is not an input of " + cell.name);

        if (output)
            cell.functions[name] = expression;
        else if (name == "precharge")
            cell.precharge = expression;
        else if (contains(expression.pins(), cell.clock))
            fail("legal names the clock " + cell.clock + ", but it holds for the data inputs alone");
        else
            cell.legal = expression;
    }

    // lines never given
    for (const auto& output : cell.outputs)
        if (!cell.functions.count(output)) fail("the file ends without a function for output " + output);
    if (!given.count("precharge")) fail("the file ends without a precharge line");
    if (!given.count("legal")) fail("the file ends without a legal line");
    return cell;
}

std::vector<State> legal_states(const CellFunction& cell) {
    auto names = data_inputs(cell);
    std::vector<State> states;
    for (auto code : legal_codes(cell, names)) states.push_back(state_of(names, code));
    return states;
}

std::vector<DataArc> data_arcs(const CellFunction& cell) {
    auto names = data_inputs(cell);
    auto codes = legal_codes(cell, names);
    std::vector<bool> legal(std::size_t{1} << names.size());
    for (auto code : codes) legal[code] = true;

    std::vector<DataArc> arcs;
    for (const auto& output : cell.outputs) {
        auto high = high_with_clock(cell, output, names, codes);
        for (std::size_t i = 0; i < names.size(); ++i) {
            std::uint32_t bit = 1u << (names.size() - 1 - i);
            DataArc arc{names[i], output, {}};
            for (auto low : codes) {
                if ((low & bit) || !legal[low | bit] || high[low] || !high[low | bit]) continue;
                State side = state_of(names, low);
                side.erase(names[i]);
                arc.side_states.push_back(side);
            }
            if (!arc.side_states.empty()) arcs.push_back(arc);
        }
    }
    return arcs;
}

std::vector<ClockArc> clock_arcs(const CellFunction& cell) {
    auto names = data_inputs(cell);
    auto codes = legal_codes(cell, names);

    std::vector<ClockArc> arcs;
    for (const auto& output : cell.outputs) {
        auto high = high_with_clock(cell, output, names, codes);
        ClockArc arc{output, {}};
        for (auto code : codes)
            if (high[code]) arc.states.push_back(state_of(names, code));
        arcs.push_back(arc);
    }
    return arcs;
}

std::string when_of(const CellFunction& cell, const State& state, int clock) {
    auto names = data_inputs(cell);
    for (const auto& entry : state)
        if (!contains(names, entry.first))
            throw FunctionError(entry.first + " is not an input of " + cell.name + " besides the clock");
    if (clock < -1 || clock > 1) throw FunctionError("the clock is 0, 1 or -1 for left out, not " + std::to_string(clock));

    std::string when;
    auto add = [&](const std::string& name, bool value) {
        if (!when.empty()) when += '&';
        if (!value) when += '!';
        when += name;
    };
    if (clock >= 0) add(cell.clock, clock == 1);
    for (const auto& name : names) {
        auto found = state.find(name);
        if (found != state.end()) add(name, found->second);
    }
    return when;
}

}  // namespace weftpad::characterise
