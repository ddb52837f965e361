#pragma once

#include <filesystem>
#include <map>
#include <optional>
#include <string>
#include <vector>

#include "pairs/library.hpp"

namespace weftpad::pairs {

// DEF coordinates, in DEF database units
struct Spot {
    long long x = 0;
    long long y = 0;

    bool operator==(const Spot& other) const { return x == other.x && y == other.y; }
    bool operator<(const Spot& other) const { return x != other.x ? x < other.x : y < other.y; }
};

enum class Orientation { N, S, E, W, FN, FS, FE, FW };

struct Component {
    std::string name;
    const Macro* macro = nullptr;
    bool placed = false;
    Spot at;
    Orientation orientation = Orientation::N;
    int line = 0;
};

struct Connection {
    std::string component;  // empty for a pin of the design
    std::string pin;
    int line = 0;
};

struct Segment {
    std::string layer;
    Spot from, to;
};

struct ViaDrop {
    std::string name;
    std::string from_layer, to_layer;  // the wire's layer before the via and after it
    Spot at;
    int line = 0;
};

struct Net {
    std::string name;
    int line = 0;
    std::vector<Connection> connections;
    bool routed = false;
    std::vector<Segment> segments;
    std::vector<ViaDrop> vias;
};

struct Design {
    std::string file;
    std::string name;
    long long units = 0;  // database units in one micron
    std::vector<Spot> die;
    std::vector<Component> components;
    std::vector<std::string> pins;
    std::map<std::string, ViaLayers> vias;
    std::vector<Net> nets;

    std::map<std::string, std::size_t> component_index;
    std::map<std::string, std::size_t> net_index;

    const Component* component(const std::string& name) const;
};

// SPECIALNETS and the sections that say nothing about signal wiring are passed over. A component whose macro
// is not in the library, a connection to a pin that its macro lacks, a wire on a layer that is not a routing
// layer, an unknown via and any statement that does not parse are refused.
Design read_design(const std::filesystem::path& file, const Library& library);

std::optional<Orientation> orientation_named(const std::string& text);

}  // namespace weftpad::pairs
