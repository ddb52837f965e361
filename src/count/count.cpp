#include "count/count.hpp"

#include <algorithm>
#include <cctype>
#include <fstream>
#include <map>
#include <optional>
#include <sstream>
#include <tuple>

namespace weftpad::count {

namespace {

const std::map<std::string, Channel> transistor_models = {
    {"sg13_lv_nmos", Channel::nmos},
    {"sg13_lv_pmos", Channel::pmos},
    {"sg13_hv_nmos", Channel::nmos},
    {"sg13_hv_pmos", Channel::pmos},
};

std::string lower(std::string text) {
    for (char& c : text) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    return text;
}

// "w = 0.35u" is joined into one parameter, and an inline comment ends the line
void split_into(const std::string& text, std::vector<std::string>& tokens) {
    std::istringstream in(text);
    std::string token;
    while (in >> token) {
        if (token[0] == '$' || token[0] == ';') break;
        if (!tokens.empty() && (token[0] == '=' || tokens.back().back() == '='))
            tokens.back() += token;
        else
            tokens.push_back(token);
    }
}

struct Statement {
    std::vector<std::string> tokens;
    int line = 0;
};

// an X line whose model is no transistor, decided once every subcircuit of the file is known
struct Instance {
    std::string name;
    std::string model;
    int line = 0;
};

class Parser {
public:
    explicit Parser(const std::string& file) { netlist_.file = file; }

    void line(std::string text, int number) {
        last_ = number;
        if (!text.empty() && text.back() == '\r') text.pop_back();
        auto start = text.find_first_not_of(" \t");
        if (start == std::string::npos) return;
        text.erase(0, start);

        if (text[0] == '*') {
            if (lower(text.substr(0, 9)) == "*.pininfo") {
                flush();
                std::vector<std::string> tokens;
                split_into(text.substr(9), tokens);
                pininfo(tokens, number);
            }
            return;
        }

        // comment lines may sit between a line and its continuation
        if (text[0] == '+') {
            if (pending_.line == 0) fail(number, "continuation line with no line before it to continue");
            split_into(text.substr(1), pending_.tokens);
            return;
        }

        flush();
        pending_.line = number;
        split_into(text, pending_.tokens);
    }

    Netlist finish() {
        flush();
        if (current_) fail(current_->line, "subcircuit " + current_->name + " has no .ENDS");
        if (netlist_.subcircuits.empty()) fail(last_, "the file holds no subcircuit");
        for (const auto& instance : instances_) {
            if (const Subcircuit* defined = subcircuit(instance.model))
                fail(instance.line, instance.name + " instantiates subcircuit " + defined->name +
                                        " of this file, but weftpad count reads flat netlists only");
            fail(instance.line, instance.name + " uses the unknown model " + instance.model);
        }
        return std::move(netlist_);
    }

private:
    [[noreturn]] void fail(int line, const std::string& message) const {
        throw NetlistError(netlist_.file + ":" + std::to_string(line) + ": " + message);
    }

    const Subcircuit* subcircuit(const std::string& name) const {
        for (const auto& s : netlist_.subcircuits)
            if (lower(s.name) == lower(name)) return &s;
        return nullptr;
    }

    void flush() {
        Statement statement = std::move(pending_);
        pending_ = {};
        if (statement.tokens.empty()) return;

        const std::string head = lower(statement.tokens[0]);
        if (head == ".subckt") return open(statement);
        if (head == ".ends") return close(statement);
        if (head[0] == 'm' || head[0] == 'x') return transistor(statement);
    }

    void open(const Statement& s) {
        if (current_) fail(current_->line, "subcircuit " + current_->name + " has no .ENDS");
        if (s.tokens.size() < 2) fail(s.line, ".SUBCKT without a name");
        Subcircuit cell;
        cell.name = s.tokens[1];
        cell.line = s.line;
        if (const Subcircuit* earlier = subcircuit(cell.name))
            fail(s.line, "subcircuit " + cell.name + " is defined a second time, first at line " +
                             std::to_string(earlier->line));
        for (std::size_t i = 2; i < s.tokens.size(); ++i) {
            std::string port = lower(s.tokens[i]);
            if (port.find('=') != std::string::npos || port == "params:") break;
            cell.ports.push_back(port);
        }
        current_ = std::move(cell);
    }

    void close(const Statement& s) {
        if (!current_) fail(s.line, ".ENDS outside a subcircuit");
        if (s.tokens.size() > 1 && lower(s.tokens[1]) != lower(current_->name))
            fail(s.line, ".ENDS " + s.tokens[1] + " closes subcircuit " + current_->name);
        netlist_.subcircuits.push_back(std::move(*current_));
        current_.reset();
    }

    void pininfo(const std::vector<std::string>& tokens, int line) {
        if (!current_) return;
        for (const auto& token : tokens) {
            auto colon = token.rfind(':');
            if (colon == std::string::npos || colon == 0 || colon + 1 == token.size())
                fail(line, "'" + token + "' in *.PININFO is not NAME:DIRECTION");
            if (lower(token.substr(colon + 1)) == "b") current_->bidirectional.push_back(lower(token.substr(0, colon)));
        }
    }

    // CDL may set the subcircuit of an X line apart with a slash
    void transistor(const Statement& s) {
        const std::string& name = s.tokens[0];
        if (!current_) fail(s.line, name + " lies outside any subcircuit");
        std::vector<std::string> nodes;
        for (std::size_t i = 1; i < s.tokens.size(); ++i) {
            const std::string& token = s.tokens[i];
            if (token.find('=') != std::string::npos) break;
            if (token == "/") continue;
            nodes.push_back(lower(token[0] == '/' ? token.substr(1) : token));
        }
        if (nodes.empty()) fail(s.line, name + " names neither nodes nor a model");
        std::string model = nodes.back();
        nodes.pop_back();

        auto known = transistor_models.find(model);
        bool instance = std::tolower(static_cast<unsigned char>(name[0])) == 'x';
        if (instance && known == transistor_models.end()) {
            instances_.push_back({name, model, s.line});
            return;
        }
        if (nodes.size() != 4)
            fail(s.line, name + " has " + std::to_string(nodes.size()) +
                             " nodes, but a transistor has four, drain, gate, source and bulk");
        if (known == transistor_models.end()) fail(s.line, name + " uses the unknown model " + model);

        Transistor t;
        t.name = name;
        t.type = known->second;
        t.model = model;
        t.drain = nodes[0];
        t.gate = nodes[1];
        t.source = nodes[2];
        t.bulk = nodes[3];
        t.line = s.line;
        current_->transistors.push_back(t);
    }

    Netlist netlist_;
    std::optional<Subcircuit> current_;
    Statement pending_;
    std::vector<Instance> instances_;
    int last_ = 0;
};

// the supply that a transistor touches and the net at its other end
struct Ends {
    std::string supply;
    std::string node;
};

std::optional<Ends> supply_ends(const Transistor& t, const std::set<std::string>& supplies) {
    bool drain = supplies.count(t.drain) > 0;
    bool source = supplies.count(t.source) > 0;
    if (drain == source) return std::nullopt;
    if (source) return Ends{t.source, t.drain};
    return Ends{t.drain, t.source};
}

struct Inverter {
    std::string input;
    std::string output;
    std::string power;
};

std::vector<Inverter> static_inverters(const std::vector<Device>& devices, const std::set<std::string>& supplies) {
    std::vector<Inverter> inverters;
    for (const auto& n : devices) {
        if (n.first.type != Channel::nmos) continue;
        auto pull_down = supply_ends(n.first, supplies);
        if (!pull_down) continue;
        for (const auto& p : devices) {
            if (p.first.type != Channel::pmos || p.first.gate != n.first.gate) continue;
            auto pull_up = supply_ends(p.first, supplies);
            if (!pull_up || pull_up->node != pull_down->node || pull_up->supply == pull_down->supply) continue;
            inverters.push_back({n.first.gate, pull_down->node, pull_up->supply});
        }
    }
    return inverters;
}

}  // namespace

Netlist parse(std::istream& in, const std::string& file) {
    Parser parser(file);
    std::string text;
    int number = 0;
    while (std::getline(in, text)) parser.line(text, ++number);
    return parser.finish();
}

Netlist parse_file(const std::filesystem::path& path) {
    std::ifstream in(path);
    if (!in) throw NetlistError(path.string() + ":0: cannot open the netlist");
    return parse(in, path.string());
}

std::vector<Device> merge_fingers(const std::vector<Transistor>& transistors) {
    std::vector<Device> devices;
    std::map<std::tuple<std::string, std::string, std::string, std::string, std::string>, std::size_t> index;
    for (const auto& t : transistors) {
        auto ends = std::minmax(t.drain, t.source);
        auto key = std::make_tuple(t.model, t.gate, t.bulk, ends.first, ends.second);
        auto [at, fresh] = index.emplace(key, devices.size());
        if (fresh)
            devices.push_back({t, 1});
        else
            ++devices[at->second].fingers;
    }
    return devices;
}

std::set<std::string> supply_nets(const Subcircuit& cell) {
    if (cell.bidirectional.empty()) return {"vdd", "vss"};
    return {cell.bidirectional.begin(), cell.bidirectional.end()};
}

std::vector<std::string> keepers(const Subcircuit& cell) {
    auto supplies = supply_nets(cell);
    auto devices = merge_fingers(cell.transistors);
    auto inverters = static_inverters(devices, supplies);

    std::vector<std::string> found;
    for (const auto& k : devices) {
        if (k.first.type != Channel::pmos) continue;
        auto ends = supply_ends(k.first, supplies);
        if (!ends) continue;
        bool feedback = std::any_of(inverters.begin(), inverters.end(), [&](const Inverter& i) {
            return i.input == ends->node && i.output == k.first.gate && i.power == ends->supply;
        });
        if (feedback) found.push_back(k.first.name);
    }
    return found;
}

Counts count(const Subcircuit& cell) {
    Counts counts;
    counts.written = static_cast<int>(cell.transistors.size());
    counts.merged = static_cast<int>(merge_fingers(cell.transistors).size());
    counts.keepers = static_cast<int>(keepers(cell).size());
    return counts;
}

}  // namespace weftpad::count
