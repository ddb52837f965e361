#pragma once

#include <filesystem>
#include <map>
#include <string>
#include <utility>
#include <vector>

namespace weftpad::pairs {

// LEF coordinates are kept in microns, as written
struct MicronRect {
    double x0 = 0, y0 = 0, x1 = 0, y1 = 0;
};

struct PinShape {
    std::string layer;
    MicronRect rect;
};

struct MacroPin {
    std::string name;
    std::string direction;  // INPUT, OUTPUT, INOUT or FEEDTHRU, empty when the LEF gives none
    std::vector<PinShape> shapes;
    // a POLYGON, PATH, VIA or RECT ITERATE in a port, which are not read
    std::string unread;
    int line = 0;
};

struct Macro {
    std::string name;
    std::string file;
    int line = 0;
    double width = 0, height = 0;
    double origin_x = 0, origin_y = 0;
    std::vector<MacroPin> pins;

    const MacroPin* pin(const std::string& name) const;
};

// a dual-rail output, X and X_N of one macro, both of direction OUTPUT
struct RailPins {
    std::string true_pin;
    std::string complement_pin;
};

std::vector<RailPins> rail_pairs(const Macro& macro);

struct ViaLayers {
    std::vector<std::string> layers;  // every layer that the definition names, cut layers included
    std::string file;
    int line = 0;
};

class Library {
public:
    // A macro or via defined twice over all files is refused. Layers may be defined again, and the later
    // type holds.
    void read(const std::filesystem::path& file);

    bool routing_layer(const std::string& name) const;
    const Macro* macro(const std::string& name) const;
    const ViaLayers* via(const std::string& name) const;

private:
    std::map<std::string, std::string> layer_types_;
    std::map<std::string, ViaLayers> vias_;
    std::map<std::string, Macro> macros_;
};

}  // namespace weftpad::pairs
