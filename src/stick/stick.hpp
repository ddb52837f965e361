#pragma once

#include <filesystem>
#include <optional>
#include <stdexcept>
#include <string>
#include <vector>

#include "geometry/layout.hpp"

namespace weftpad::stick {

// what() is "file:line:column: message"
class StickError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

// a word of a line with its column, counted from 1; '#' starts a comment to the end of the line
struct Token {
    std::string text;
    int column = 0;
};

std::vector<Token> split(const std::string& line);

// a letter or '_', then letters, digits and '_'
bool is_name(const std::string& s);

struct Where {
    std::string file;
    int line = 0;
    int column = 0;

    std::string str() const;
};

enum class Channel { nmos, pmos };

struct Device {
    std::string name;
    Channel type = Channel::nmos;
    std::string drain, gate, source;
    Coord width = 0;
    Coord length = 0;
    Where where;
};

enum class Kind { none, contact, diffusion, gate, gap };

struct Element {
    Kind kind = Kind::none;
    std::string net;     // contact and diffusion
    std::string device;  // gate
    Where where;
};

struct Column {
    Element n;
    Element p;
    std::string pin;  // a pin column holds only the pin of this net
    std::string jog;  // a jog column holds only a Metal2 jog between the two lanes of this net
    Where where;
};

struct PinDecl {
    std::string name;
    std::string direction;  // INPUT, OUTPUT, INOUT
    std::string use;        // SIGNAL, CLOCK, POWER, GROUND
    Where where;
};

enum class WireLayer { metal1, metal2 };

struct Wire {
    std::string net;
    WireLayer layer = WireLayer::metal1;
    Where where;
};

struct Pair {
    std::string true_rail;
    std::string complement;
    Where where;
};

struct Cell {
    std::string name;
    std::vector<PinDecl> pins;
    std::vector<Pair> pairs;
    std::vector<Device> devices;
    std::vector<Column> columns;
    std::vector<Wire> wires;
    std::string file;

    const Device* device(const std::string& name) const;
    const Wire* wire(const std::string& net) const;
    const PinDecl* pin(const std::string& name) const;
};

Cell parse(std::istream& in, const std::string& file);
Cell parse_file(const std::filesystem::path& path);

}  // namespace weftpad::stick
