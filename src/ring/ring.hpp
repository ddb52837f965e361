#pragma once

#include <cstddef>
#include <filesystem>
#include <ostream>
#include <string>
#include <vector>

#include "geometry/layout.hpp"
#include "rules/rules.hpp"

namespace weftpad::ring {

struct Options {
    std::filesystem::path gds;
    std::string top;  // empty for the one structure that no other references
    std::string net;
    std::vector<std::string> supplies;
};

// a direct reference of the top structure, which owns every shape that it brings in
struct Owner {
    std::string structure;
    Point at;
    bool mirror_x = false;
    int angle = 0;
};

constexpr int top_owner = -1;

struct BridgeShape {
    std::string layer;  // the kit's layer name, Activ for diffusion and well taps
    Rect box;
    int owner = top_owner;  // index into Report::owners
};

struct Path {
    std::vector<std::string> supplies;  // those that the path's last shape carries, in the order of the options
    std::vector<BridgeShape> bridge;
    bool touching_pair = false;  // the bridge is the touching of its two shapes, not the shapes
};

struct Report {
    std::string top;
    std::string net;
    std::vector<Owner> owners;
    std::vector<Path> paths;
};

constexpr std::size_t max_paths = 10000;

// Throws std::runtime_error, with the file named, when the check cannot run.
Report check(const Options& options, const Rules& rules);

void write(const Report& report, std::ostream& out);

}  // namespace weftpad::ring
