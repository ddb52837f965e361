#pragma once

#include <filesystem>
#include <istream>
#include <set>
#include <stdexcept>
#include <string>
#include <vector>

namespace weftpad::count {

// what() is "file:line: message"
class NetlistError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

enum class Channel { nmos, pmos };

// SPICE names are not case sensitive, so nets and models are kept in lower case and device names as written
struct Transistor {
    std::string name;
    Channel type = Channel::nmos;
    std::string model;
    std::string drain, gate, source, bulk;
    int line = 0;
};

struct Subcircuit {
    std::string name;
    std::vector<std::string> ports;
    std::vector<std::string> bidirectional;  // ports of direction B in *.PININFO
    std::vector<Transistor> transistors;
    int line = 0;
};

struct Netlist {
    std::string file;
    std::vector<Subcircuit> subcircuits;
};

// Only flat subcircuits are read. An X line that instantiates a subcircuit of the same file is refused.
Netlist parse(std::istream& in, const std::string& file);
Netlist parse_file(const std::filesystem::path& path);

// transistors in parallel, with the same source and drain in either order and the same gate, bulk and model
struct Device {
    Transistor first;
    int fingers = 1;
};

std::vector<Device> merge_fingers(const std::vector<Transistor>& transistors);

// the ports of direction B, or vdd and vss when *.PININFO names none
std::set<std::string> supply_nets(const Subcircuit& cell);

// A keeper is a pmos from the supply of a static inverter to that inverter's input, gated by its output.
// The names are those of each keeper's first finger.
std::vector<std::string> keepers(const Subcircuit& cell);

struct Counts {
    int written = 0;
    int merged = 0;
    int keepers = 0;

    int without_keepers() const { return merged - keepers; }
};

Counts count(const Subcircuit& cell);

}  // namespace weftpad::count
