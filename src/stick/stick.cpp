#include "stick/stick.hpp"

#include <cctype>
#include <cmath>
#include <fstream>
#include <map>
#include <set>
#include <sstream>

namespace weftpad::stick {

std::string Where::str() const {
    return file + ":" + std::to_string(line) + ":" + std::to_string(column);
}

const Device* Cell::device(const std::string& name) const {
    for (const auto& d : devices)
        if (d.name == name) return &d;
    return nullptr;
}

const Wire* Cell::wire(const std::string& net) const {
    for (const auto& w : wires)
        if (w.net == net) return &w;
    return nullptr;
}

const PinDecl* Cell::pin(const std::string& name) const {
    for (const auto& p : pins)
        if (p.name == name) return &p;
    return nullptr;
}

std::vector<Token> split(const std::string& line) {
    std::vector<Token> tokens;
    std::size_t i = 0;
    while (i < line.size()) {
        if (line[i] == '#') break;
        if (std::isspace(static_cast<unsigned char>(line[i]))) {
            ++i;
            continue;
        }
        std::size_t start = i;
        while (i < line.size() && !std::isspace(static_cast<unsigned char>(line[i])) && line[i] != '#') ++i;
        tokens.push_back({line.substr(start, i - start), static_cast<int>(start) + 1});
    }
    return tokens;
}

bool is_name(const std::string& s) {
    if (s.empty() || !(std::isalpha(static_cast<unsigned char>(s[0])) || s[0] == '_')) return false;
    for (char c : s)
        if (!(std::isalnum(static_cast<unsigned char>(c)) || c == '_')) return false;
    return true;
}

namespace {

[[noreturn]] void fail(const Where& where, const std::string& message) {
    throw StickError(where.str() + ": " + message);
}

// sizes are written in um, as in the schematic, and must sit on the 5 nm grid
Coord micrometres(const std::string& text, const Where& where) {
    std::size_t used = 0;
    double value = 0;
    try {
        value = std::stod(text, &used);
    } catch (const std::exception&) {
        fail(where, "'" + text + "' is not a size in um");
    }
    if (used != text.size() || !(value > 0)) fail(where, "'" + text + "' is not a size in um");
    double nm = value * 1000.0;
    Coord rounded = static_cast<Coord>(std::llround(nm));
    if (std::fabs(nm - static_cast<double>(rounded)) > 1e-6 || rounded % 5 != 0)
        fail(where, "size " + text + " um is off the 5 nm grid");
    return rounded;
}

class Parser {
public:
    Parser(const std::string& file) { cell_.file = file; }

    void line(const std::string& text, int number) {
        auto tokens = split(text);
        if (tokens.empty()) return;
        number_ = number;
        const std::string& keyword = tokens[0].text;
        if (keyword == "cell") return cell(tokens);
        if (keyword == "pin") return pin(tokens);
        if (keyword == "pair") return pair(tokens);
        if (keyword == "device") return device(tokens);
        if (keyword == "column") return column(tokens);
        if (keyword == "wire") return wire(tokens);
        fail(at(tokens[0]), "unknown statement '" + keyword + "'");
    }

    Cell finish() {
        Where end{cell_.file, number_, 1};
        if (cell_.name.empty()) fail(end, "no cell statement");
        if (cell_.columns.empty()) fail(end, "cell " + cell_.name + " has no columns");
        check_gates();
        check_pairs();
        return std::move(cell_);
    }

private:
    Where at(const Token& t) const { return {cell_.file, number_, t.column}; }

    void expect(const std::vector<Token>& tokens, std::size_t count, const std::string& form) {
        if (tokens.size() != count) {
            const Token& t = tokens.size() > count ? tokens[count] : tokens.back();
            fail(at(t), "expected '" + form + "'");
        }
    }

    std::string name(const Token& t, const std::string& what) {
        if (!is_name(t.text)) fail(at(t), "'" + t.text + "' is not a " + what + " name");
        return t.text;
    }

    void cell(const std::vector<Token>& tokens) {
        expect(tokens, 2, "cell NAME");
        if (!cell_.name.empty()) fail(at(tokens[0]), "a second cell statement");
        cell_.name = name(tokens[1], "cell");
    }

    void pin(const std::vector<Token>& tokens) {
        expect(tokens, 3, "pin NAME input|output|clock|power|ground");
        static const std::map<std::string, std::pair<std::string, std::string>> kinds = {
            {"input", {"INPUT", "SIGNAL"}},  {"output", {"OUTPUT", "SIGNAL"}}, {"clock", {"INPUT", "CLOCK"}},
            {"power", {"INOUT", "POWER"}},   {"ground", {"INOUT", "GROUND"}},
        };
        PinDecl p;
        p.name = name(tokens[1], "pin");
        auto kind = kinds.find(tokens[2].text);
        if (kind == kinds.end()) fail(at(tokens[2]), "unknown pin kind '" + tokens[2].text + "'");
        p.direction = kind->second.first;
        p.use = kind->second.second;
        p.where = at(tokens[0]);
        if (cell_.pin(p.name)) fail(at(tokens[1]), "pin " + p.name + " is declared twice");
        cell_.pins.push_back(p);
    }

    void pair(const std::vector<Token>& tokens) {
        expect(tokens, 3, "pair TRUE COMPLEMENT");
        Pair p{name(tokens[1], "net"), name(tokens[2], "net"), at(tokens[0])};
        cell_.pairs.push_back(p);
    }

    void device(const std::vector<Token>& tokens) {
        expect(tokens, 8, "device NAME nmos|pmos d=NET g=NET s=NET w=UM l=UM");
        Device d;
        d.name = name(tokens[1], "device");
        d.where = at(tokens[0]);
        if (tokens[2].text == "nmos")
            d.type = Channel::nmos;
        else if (tokens[2].text == "pmos")
            d.type = Channel::pmos;
        else
            fail(at(tokens[2]), "device type must be nmos or pmos, not '" + tokens[2].text + "'");
        std::set<std::string> seen;
        for (std::size_t i = 3; i < tokens.size(); ++i) {
            auto eq = tokens[i].text.find('=');
            if (eq == std::string::npos) fail(at(tokens[i]), "expected KEY=VALUE");
            std::string key = tokens[i].text.substr(0, eq);
            std::string value = tokens[i].text.substr(eq + 1);
            if (!seen.insert(key).second) fail(at(tokens[i]), "'" + key + "' given twice");
            Token v{value, tokens[i].column + static_cast<int>(eq) + 1};
            if (key == "d")
                d.drain = name(v, "net");
            else if (key == "g")
                d.gate = name(v, "net");
            else if (key == "s")
                d.source = name(v, "net");
            else if (key == "w")
                d.width = micrometres(value, at(v));
            else if (key == "l")
                d.length = micrometres(value, at(v));
            else
                fail(at(tokens[i]), "unknown device key '" + key + "'");
        }
        if (cell_.device(d.name)) fail(at(tokens[1]), "device " + d.name + " is declared twice");
        cell_.devices.push_back(d);
    }

    Element element(const Token& t, const std::string& value, Channel strip) {
        Element e;
        Token v{value, t.column};
        e.where = at(t);
        if (value == "gap") {
            e.kind = Kind::gap;
            return e;
        }
        auto colon = value.find(':');
        if (colon == std::string::npos) fail(at(t), "expected contact:NET, diffusion:NET, gate:DEVICE or gap");
        std::string kind = value.substr(0, colon);
        Token rest{value.substr(colon + 1), t.column + static_cast<int>(colon) + 1};
        if (kind == "contact") {
            e.kind = Kind::contact;
            e.net = name(rest, "net");
        } else if (kind == "diffusion") {
            e.kind = Kind::diffusion;
            e.net = name(rest, "net");
        } else if (kind == "gate") {
            e.kind = Kind::gate;
            e.device = name(rest, "device");
            const Device* d = cell_.device(e.device);
            if (!d) fail(at(rest), "no device " + e.device + " is declared above");
            if (d->type != strip)
                fail(at(rest), "device " + e.device + " is not an " +
                                   std::string(strip == Channel::nmos ? "nmos" : "pmos") + " device");
            if (gates_.count(e.device)) fail(at(rest), "gate of " + e.device + " is placed twice");
            gates_.insert(e.device);
        } else {
            fail(at(t), "unknown element '" + kind + "'");
        }
        return e;
    }

    void column(const std::vector<Token>& tokens) {
        if (tokens.size() < 2 || tokens.size() > 3) fail(at(tokens[0]), "expected 'column n=... p=...', 'column pin=NET' or 'column jog=NET'");
        Column c;
        c.where = at(tokens[0]);
        std::set<std::string> seen;
        for (std::size_t i = 1; i < tokens.size(); ++i) {
            auto eq = tokens[i].text.find('=');
            if (eq == std::string::npos) fail(at(tokens[i]), "expected n=, p= or pin=");
            std::string key = tokens[i].text.substr(0, eq);
            std::string value = tokens[i].text.substr(eq + 1);
            Token v{value, tokens[i].column + static_cast<int>(eq) + 1};
            if (!seen.insert(key).second) fail(at(tokens[i]), "'" + key + "' given twice");
            if (key == "n")
                c.n = element(v, value, Channel::nmos);
            else if (key == "p")
                c.p = element(v, value, Channel::pmos);
            else if (key == "pin")
                c.pin = name(v, "pin");
            else if (key == "jog")
                c.jog = name(v, "net");
            else
                fail(at(tokens[i]), "unknown column key '" + key + "'");
        }
        bool special = !c.pin.empty() || !c.jog.empty();
        if (special && (c.n.kind != Kind::none || c.p.kind != Kind::none || tokens.size() > 2))
            fail(at(tokens[1]), "a pin or jog column holds nothing else");
        if (!c.pin.empty() && !cell_.pin(c.pin)) fail(at(tokens[1]), "no pin " + c.pin + " is declared above");
        cell_.columns.push_back(c);
    }

    void wire(const std::vector<Token>& tokens) {
        expect(tokens, 3, "wire m1|m2 NET");
        Wire w;
        w.where = at(tokens[0]);
        if (tokens[1].text == "m1")
            w.layer = WireLayer::metal1;
        else if (tokens[1].text == "m2")
            w.layer = WireLayer::metal2;
        else
            fail(at(tokens[1]), "wire layer must be m1 or m2, not '" + tokens[1].text + "'");
        w.net = name(tokens[2], "net");
        if (cell_.wire(w.net)) fail(at(tokens[2]), "net " + w.net + " has a wire already");
        cell_.wires.push_back(w);
    }

    // each gate sits between diffusion of its own source and drain
    void check_gates() {
        for (const auto& d : cell_.devices)
            if (!gates_.count(d.name)) fail(d.where, "device " + d.name + " is placed in no column");
        for (Channel strip : {Channel::nmos, Channel::pmos}) {
            std::vector<const Element*> row;
            for (const auto& c : cell_.columns) {
                const Element& e = strip == Channel::nmos ? c.n : c.p;
                if (e.kind != Kind::none) row.push_back(&e);
            }
            for (std::size_t i = 0; i < row.size(); ++i) {
                if (row[i]->kind != Kind::gate) continue;
                const Device* d = cell_.device(row[i]->device);
                const Element* left = i > 0 ? row[i - 1] : nullptr;
                const Element* right = i + 1 < row.size() ? row[i + 1] : nullptr;
                auto diffusion = [](const Element* e) {
                    return e && (e->kind == Kind::contact || e->kind == Kind::diffusion);
                };
                if (!diffusion(left) || !diffusion(right))
                    fail(row[i]->where, "gate of " + d->name + " needs diffusion on both sides");
                bool forward = left->net == d->source && right->net == d->drain;
                bool backward = left->net == d->drain && right->net == d->source;
                if (!forward && !backward)
                    fail(row[i]->where, "gate of " + d->name + " lies between " + left->net + " and " + right->net +
                                            ", but its source and drain are " + d->source + " and " + d->drain);
            }
        }
    }

    void check_pairs() {
        for (const auto& p : cell_.pairs) {
            if (!cell_.pin(p.true_rail)) fail(p.where, "pair names " + p.true_rail + ", which is no pin");
            if (!cell_.pin(p.complement)) fail(p.where, "pair names " + p.complement + ", which is no pin");
        }
    }

    Cell cell_;
    std::set<std::string> gates_;
    int number_ = 0;
};

}  // namespace

Cell parse(std::istream& in, const std::string& file) {
    Parser parser(file);
    std::string text;
    int number = 0;
    while (std::getline(in, text)) parser.line(text, ++number);
    return parser.finish();
}

Cell parse_file(const std::filesystem::path& path) {
    std::ifstream in(path);
    if (!in) throw StickError(path.string() + ":0:0: cannot open the stick file");
    return parse(in, path.string());
}

}  // namespace weftpad::stick
