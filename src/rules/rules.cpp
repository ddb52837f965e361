#include "rules/rules.hpp"

#include <algorithm>
#include <cctype>
#include <charconv>
#include <cstdlib>
#include <cmath>
#include <fstream>
#include <optional>
#include <regex>
#include <sstream>
#include <system_error>
#include <tuple>
#include <utility>
#include <vector>

#include <boost/property_tree/json_parser.hpp>
#include <boost/property_tree/ptree.hpp>
#include <boost/property_tree/xml_parser.hpp>

namespace weftpad {

namespace fs = std::filesystem;
namespace pt = boost::property_tree;

namespace {

[[noreturn]] void fail(const fs::path& file, const std::string& what) {
    throw RuleError(file.string() + ": " + what);
}

[[noreturn]] void fail_at(const fs::path& file, unsigned long line, const std::string& what) {
    if (line == 0) fail(file, what);
    throw RuleError(file.string() + ":" + std::to_string(line) + ": " + what);
}

std::string read_text(const fs::path& file, const char* kind) {
    std::error_code ec;
    if (!fs::exists(file, ec)) fail(file, std::string("no such file (the kit's ") + kind + ")");
    if (!fs::is_regular_file(file, ec)) fail(file, std::string("not a file (the kit's ") + kind + ")");
    std::ifstream in(file, std::ios::binary);
    if (!in) fail(file, std::string("cannot open the kit's ") + kind);
    std::ostringstream text;
    text << in.rdbuf();
    if (in.bad()) fail(file, std::string("cannot read the kit's ") + kind);
    return text.str();
}

std::string trim(const std::string& s) {
    const auto* space = " \t\r\n";
    const auto first = s.find_first_not_of(space);
    if (first == std::string::npos) return {};
    return s.substr(first, s.find_last_not_of(space) - first + 1);
}

// from_chars, unlike strtod, ignores the locale's decimal point
std::optional<double> parse_number(const std::string& text) {
    std::string s = trim(text);
    if (!s.empty() && s.front() == '+') s.erase(0, 1);
    if (s.empty()) return std::nullopt;
    double value = 0;
    const auto [end, ec] = std::from_chars(s.data(), s.data() + s.size(), value);
    if (ec != std::errc() || end != s.data() + s.size() || !std::isfinite(value)) return std::nullopt;
    return value;
}

Coord micrometres_to_nm(double um) { return static_cast<Coord>(std::llround(um * 1000.0)); }

// rule table

void read_rule_table(const fs::path& file, std::map<std::string, double>& values,
                     std::map<std::string, std::string>& unvalued) {
    std::istringstream text(read_text(file, "rule table"));
    pt::ptree tree;
    try {
        pt::read_json(text, tree);
    } catch (const pt::json_parser_error& e) {
        fail_at(file, e.line(), "not a JSON rule table: " + e.message());
    }
    const auto rules = tree.get_child_optional("drc_rules");
    if (!rules) fail(file, "no \"drc_rules\" object");
    for (const auto& [name, node] : *rules) {
        if (name.empty()) fail(file, "\"drc_rules\" is not an object");
        if (!node.empty()) {  // object or array
            unvalued[name] = "(a JSON object or array)";
            values.erase(name);
            continue;
        }
        if (const auto v = parse_number(node.data())) {
            values[name] = *v;  // last of a repeated key wins
            unvalued.erase(name);
        } else {
            unvalued[name] = node.data();
            values.erase(name);
        }
    }
    if (values.empty()) fail(file, "\"drc_rules\" holds no numeric rule");
}

// layer properties

// Sources may read "8/2", "8/2@1", "Metal1 (8/2)" or "8/2@1 (r90)". Wildcards and bare names give nothing.
std::optional<LayerNumber> parse_source(const std::string& source) {
    std::string s = source.substr(0, source.find('@'));
    static const std::regex number(R"((^|[\s(])(\d+)\s*/\s*(\d+)($|[\s)]))");
    std::smatch m;
    if (!std::regex_search(s, m, number)) return std::nullopt;
    try {
        return LayerNumber{std::stoi(m[2].str()), std::stoi(m[3].str())};
    } catch (const std::exception&) {  // out of range
        return std::nullopt;
    }
}

void take_layer(const pt::ptree& entry, std::map<std::string, LayerNumber>& layers) {
    const std::string name = trim(entry.get<std::string>("name", ""));
    const auto dot = name.find('.');
    if (dot == std::string::npos || dot == 0 || dot + 1 == name.size()) return;
    const auto number = parse_source(entry.get<std::string>("source", ""));
    if (!number) return;
    layers.emplace(name, *number);  // first entry of a name wins
}

// group members at any depth
void collect_layers(const pt::ptree& node, std::map<std::string, LayerNumber>& layers) {
    for (const auto& [key, child] : node) {
        if (key == "properties" || key == "group-members") {
            take_layer(child, layers);
            collect_layers(child, layers);
        }
    }
}

void read_layer_table(const fs::path& file, std::map<std::string, LayerNumber>& layers) {
    std::istringstream text(read_text(file, "layer properties"));
    pt::ptree tree;
    try {
        pt::read_xml(text, tree, pt::xml_parser::no_comments);
    } catch (const pt::xml_parser_error& e) {
        fail_at(file, e.line(), "not a KLayout layer properties file: " + e.message());
    }
    if (const auto single = tree.get_child_optional("layer-properties")) {
        collect_layers(*single, layers);
    } else if (const auto tabs = tree.get_child_optional("layer-properties-tabs")) {
        for (const auto& [key, tab] : *tabs)
            if (key == "layer-properties") collect_layers(tab, layers);
    } else {
        fail(file, "no <layer-properties> element");
    }
    if (layers.empty()) fail(file, "no layer (no <properties> with <name>X.purpose</name> and <source>L/D</source>)");
}

// LEF reading

struct Token {
    std::string text;
    std::string key;  // upper case, as LEF keywords ignore case and names do not
    unsigned long line = 0;
};

Token make_token(std::string text, unsigned long line) {
    std::string key = text;
    for (char& c : key) c = static_cast<char>(std::toupper(static_cast<unsigned char>(c)));
    return {std::move(text), std::move(key), line};
}

// A ";" is a word of its own even where it touches the word before.
std::vector<Token> tokenize_lef(const fs::path& file, const char* kind) {
    const std::string text = read_text(file, kind);
    std::vector<Token> tokens;
    unsigned long line = 1;
    std::size_t i = 0;
    const std::size_t n = text.size();
    while (i < n) {
        const char c = text[i];
        if (c == '\n') {
            ++line;
            ++i;
        } else if (std::isspace(static_cast<unsigned char>(c))) {
            ++i;
        } else if (c == '#') {
            while (i < n && text[i] != '\n') ++i;
        } else if (c == ';') {
            tokens.push_back(make_token(";", line));
            ++i;
        } else if (c == '"') {
            const unsigned long start_line = line;
            std::size_t j = i + 1;
            while (j < n && text[j] != '"') {
                if (text[j] == '\\' && j + 1 < n) ++j;
                if (text[j] == '\n') ++line;
                ++j;
            }
            if (j >= n) fail_at(file, start_line, "unterminated string");
            tokens.push_back(make_token(text.substr(i, j + 1 - i), start_line));
            i = j + 1;
        } else {
            std::size_t j = i;
            while (j < n && !std::isspace(static_cast<unsigned char>(text[j])) && text[j] != ';') ++j;
            tokens.push_back(make_token(text.substr(i, j - i), line));
            i = j;
        }
    }
    return tokens;
}

using Tokens = std::vector<Token>;
using Statement = std::vector<Token>;

// keywords match in any case, names exactly
std::size_t find_end(const Tokens& t, std::size_t from, std::size_t to, const std::string& name,
                     bool keyword = false) {
    for (std::size_t i = from; i + 1 < to; ++i)
        if (t[i].key == "END" && (keyword ? t[i + 1].key : t[i + 1].text) == name) return i;
    return to;
}

// leaves i past the ";"
Statement next_statement(const Tokens& t, std::size_t& i, std::size_t to) {
    Statement s;
    while (i < to && t[i].text != ";") s.push_back(t[i++]);
    if (i < to) ++i;
    return s;
}

struct Block {
    std::string kind;
    std::string name;
    std::size_t begin = 0;  // body tokens, end excluded
    std::size_t end = 0;
    unsigned long line = 0;
};

// top-level blocks
std::vector<Block> lef_blocks(const fs::path& file, const Tokens& t) {
    static const std::vector<std::string> named = {"LAYER", "SITE", "MACRO", "VIA", "VIARULE", "NONDEFAULTRULE",
                                                   "ARRAY"};
    static const std::vector<std::string> unnamed = {"UNITS", "PROPERTYDEFINITIONS", "SPACING", "IRDROP",
                                                     "NOISETABLE", "CORRECTIONTABLE"};
    auto is_in = [](const std::vector<std::string>& list, const std::string& word) {
        for (const auto& w : list)
            if (w == word) return true;
        return false;
    };
    std::vector<Block> blocks;
    const std::size_t n = t.size();
    std::size_t i = 0;
    while (i < n) {
        const std::string& word = t[i].key;
        if (word == "END") {
            if (i + 1 < n && t[i + 1].key == "LIBRARY") break;
            fail_at(file, t[i].line, "END " + (i + 1 < n ? t[i + 1].text : std::string()) + " outside a block");
        }
        if (is_in(named, word) || is_in(unnamed, word)) {
            const bool has_name = is_in(named, word);
            if (has_name && i + 1 >= n) fail_at(file, t[i].line, word + " without a name");
            Block b{word, has_name ? t[i + 1].text : word, i + (has_name ? 2 : 1), 0, t[i].line};
            b.end = find_end(t, b.begin, n, b.name, !has_name);
            if (b.end == n) fail_at(file, t[i].line, word + " " + b.name + " without END " + b.name);
            blocks.push_back(b);
            i = b.end + 2;
        } else if (word == "BEGINEXT") {
            while (i < n && t[i].key != "ENDEXT") ++i;
            ++i;
        } else {
            next_statement(t, i, n);
        }
    }
    return blocks;
}

const Block* find_block(const std::vector<Block>& blocks, const std::string& kind, const std::string& name) {
    for (const auto& b : blocks)
        if (b.kind == kind && (name.empty() || b.name == name)) return &b;
    return nullptr;
}

double lef_number(const fs::path& file, const Tokens& t, std::size_t at_line_of, const std::string& word,
                  const std::string& item) {
    const auto v = parse_number(word);
    if (!v) fail_at(file, t[at_line_of].line, item + ": \"" + word + "\" is no number");
    return *v;
}

struct Track {
    Coord pitch = 0;
    std::optional<Coord> offset;
};

// Of two values ("PITCH x y"), the one across the layer's direction counts.
Track read_track(const fs::path& file, const Tokens& t, const std::vector<Block>& blocks,
                 const std::string& layer) {
    const Block* b = find_block(blocks, "LAYER", layer);
    if (!b) fail(file, "no LAYER " + layer);
    std::optional<std::vector<double>> pitch, offset;
    std::string direction;
    std::size_t i = b->begin;
    while (i < b->end) {
        const std::size_t start = i;
        const Statement s = next_statement(t, i, b->end);
        if (s.empty()) continue;
        if (s[0].key == "DIRECTION" && s.size() > 1) direction = s[1].key;
        if ((s[0].key == "PITCH" && !pitch) || (s[0].key == "OFFSET" && !offset)) {
            const std::string item = "LAYER " + layer + " " + s[0].key;
            if (s.size() < 2 || s.size() > 3) fail_at(file, t[start].line, item + " takes one or two values");
            std::vector<double> values;
            for (std::size_t k = 1; k < s.size(); ++k) values.push_back(lef_number(file, t, start, s[k].text, item));
            (s[0].key == "PITCH" ? pitch : offset) = values;
        }
    }
    auto across = [&](const std::vector<double>& v) {
        if (v.size() == 1) return v[0];
        return direction == "HORIZONTAL" ? v[1] : v[0];  // x for vertical tracks, y for horizontal
    };
    if (!pitch) fail(file, "LAYER " + layer + " has no PITCH");
    Track track;
    track.pitch = micrometres_to_nm(across(*pitch));
    if (track.pitch <= 0) fail(file, "LAYER " + layer + " PITCH is not positive");
    if (offset) track.offset = micrometres_to_nm(across(*offset));
    return track;
}

void read_technology_lef(const fs::path& file, RowFacts& row) {
    const Tokens t = tokenize_lef(file, "technology LEF");
    const auto blocks = lef_blocks(file, t);
    row.metal1_pitch = read_track(file, t, blocks, "Metal1").pitch;
    const Track metal2 = read_track(file, t, blocks, "Metal2");
    if (!metal2.offset) fail(file, "LAYER Metal2 has no OFFSET");
    row.metal2_pitch = metal2.pitch;
    row.metal2_offset = *metal2.offset;
}

// SIZE w BY h in nm
std::pair<Coord, Coord> read_size(const fs::path& file, const Tokens& t, const Block& b, const std::string& item) {
    std::size_t i = b.begin;
    while (i < b.end) {
        const std::size_t start = i;
        const Statement s = next_statement(t, i, b.end);
        if (s.empty() || s[0].key != "SIZE") continue;
        if (s.size() != 4 || s[2].key != "BY") fail_at(file, t[start].line, item + " SIZE is not \"SIZE w BY h\"");
        const Coord w = micrometres_to_nm(lef_number(file, t, start, s[1].text, item + " SIZE"));
        const Coord h = micrometres_to_nm(lef_number(file, t, start, s[3].text, item + " SIZE"));
        if (w <= 0 || h <= 0) fail_at(file, t[start].line, item + " SIZE is not positive");
        return {w, h};
    }
    fail(file, item + " has no SIZE");
}

// port rectangles on any layer
std::vector<Rect> pin_rects(const fs::path& file, const Tokens& t, std::size_t begin, std::size_t end,
                            const std::string& item) {
    std::vector<Rect> rects;
    std::size_t i = begin;
    while (i < end) {
        if (t[i].key == "PORT") {
            ++i;
            while (i < end && t[i].key != "END") {
                const std::size_t start = i;
                const Statement s = next_statement(t, i, end);
                if (s.empty() || s[0].key != "RECT") continue;
                if (s.size() < 5) fail_at(file, t[start].line, item + " RECT needs four values");
                double v[4];
                for (int k = 0; k < 4; ++k) v[k] = lef_number(file, t, start, s[s.size() - 4 + k].text, item + " RECT");
                Rect r{micrometres_to_nm(std::min(v[0], v[2])), micrometres_to_nm(std::min(v[1], v[3])),
                       micrometres_to_nm(std::max(v[0], v[2])), micrometres_to_nm(std::max(v[1], v[3]))};
                rects.push_back(r);
            }
            ++i;  // past the port's END
        } else {
            next_statement(t, i, end);
        }
    }
    return rects;
}

void read_cell_lef(const fs::path& file, RowFacts& row) {
    const Tokens t = tokenize_lef(file, "cell LEF");
    const auto blocks = lef_blocks(file, t);

    const std::string site = "CoreSite";
    const Block* site_block = find_block(blocks, "SITE", site);
    if (!site_block) fail(file, "no SITE " + site);
    row.site = site;
    std::tie(row.site_width, row.row_height) = read_size(file, t, *site_block, "SITE " + site);

    const Block* macro = find_block(blocks, "MACRO", "");
    if (!macro) fail(file, "no MACRO (the rails are read from the first one)");
    const std::string item = "MACRO " + macro->name;
    const Coord cell_width = read_size(file, t, *macro, item).first;

    // rails of the first macro
    std::map<std::string, Coord> rails;  // height by pin name
    std::size_t i = macro->begin;
    while (i < macro->end) {
        const std::string& word = t[i].key;
        if (word == "PIN" && i + 1 < macro->end) {
            const std::string pin = t[i + 1].text;
            const std::size_t pin_end = find_end(t, i + 2, macro->end, pin);
            if (pin_end == macro->end) fail_at(file, t[i].line, item + " PIN " + pin + " without END " + pin);
            if (pin == "VDD" || pin == "VSS") {
                for (const Rect& r : pin_rects(file, t, i + 2, pin_end, item + " PIN " + pin)) {
                    const bool spans = r.x0 <= 0 && r.x1 >= cell_width;
                    const Coord twice_centre = r.y0 + r.y1;
                    const bool centred = std::llabs(twice_centre) <= 1 ||
                                         std::llabs(twice_centre - 2 * row.row_height) <= 1;
                    if (spans && centred && r.height() > 0 && !rails.count(pin)) rails[pin] = r.height();
                }
            }
            i = pin_end + 2;
        } else if (word == "OBS") {
            while (i < macro->end && t[i].key != "END") ++i;
            ++i;
        } else {
            next_statement(t, i, macro->end);
        }
    }
    for (const char* pin : {"VDD", "VSS"})
        if (!rails.count(pin))
            fail(file, item + " PIN " + pin + " has no rail (a RECT across the cell centred on y = 0 or y = " +
                           std::to_string(row.row_height) + " nm)");
    if (rails["VDD"] != rails["VSS"])
        fail(file, item + " rails differ: VDD " + std::to_string(rails["VDD"]) + " nm, VSS " +
                       std::to_string(rails["VSS"]) + " nm");
    row.rail_width = rails["VDD"];
}

}  // namespace

KitFiles KitFiles::under(const fs::path& kit_root) {
    KitFiles files;
    files.rule_table = kit_root / "libs.tech" / "klayout" / "tech" / "drc" / "rule_decks" / "sg13g2_tech_default.json";
    files.layer_table = kit_root / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp";
    files.technology_lef = kit_root / "libs.ref" / "sg13g2_stdcell" / "lef" / "sg13g2_tech.lef";
    files.cell_lef = kit_root / "libs.ref" / "sg13g2_stdcell" / "lef" / "sg13g2_stdcell.lef";
    return files;
}

Rules Rules::load(const KitFiles& files) {
    Rules rules;
    rules.files_ = files;
    read_rule_table(files.rule_table, rules.values_, rules.unvalued_);
    read_layer_table(files.layer_table, rules.layers_);
    read_technology_lef(files.technology_lef, rules.row_);
    read_cell_lef(files.cell_lef, rules.row_);
    return rules;
}

double Rules::value(const std::string& name) const {
    if (const auto it = values_.find(name); it != values_.end()) return it->second;
    if (const auto it = unvalued_.find(name); it != unvalued_.end())
        fail(files_.rule_table, "rule " + name + " has no numeric value: " + it->second);
    fail(files_.rule_table, "no rule " + name);
}

Coord Rules::length(const std::string& name) const { return micrometres_to_nm(value(name)); }

double Rules::area(const std::string& name) const { return std::round(value(name) * 1e6); }

bool Rules::has(const std::string& name) const { return values_.count(name) != 0; }

LayerNumber Rules::layer(const std::string& name) const {
    const auto it = layers_.find(name);
    if (it == layers_.end()) fail(files_.layer_table, "no layer " + name);
    return it->second;
}

}  // namespace weftpad
