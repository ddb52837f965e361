#pragma once

#include <cstdint>
#include <string>
#include <vector>

namespace weftpad {

// every coordinate is in nanometres, the database unit of the stream files
using Coord = std::int64_t;

struct Point {
    Coord x = 0;
    Coord y = 0;
};

struct Rect {
    Coord x0 = 0;
    Coord y0 = 0;
    Coord x1 = 0;
    Coord y1 = 0;

    Coord width() const { return x1 - x0; }
    Coord height() const { return y1 - y0; }
};

// layer names are the kit's, as its KLayout layer properties spell them: "Metal1.drawing", "Metal1.pin"
struct Polygon {
    std::string layer;
    std::vector<Point> points;
};

struct Label {
    std::string layer;
    std::string text;
    Point at;
};

struct Pin {
    std::string name;
    std::string direction;  // INPUT, OUTPUT, INOUT
    std::string use;        // SIGNAL, CLOCK, POWER, GROUND
    std::string layer;      // routing layer of its shapes, "Metal1"
    std::vector<Rect> shapes;
    std::vector<Rect> metal2_shapes;  // all of the net's Metal2, for a pin on a Metal2 wire
};

struct CellLayout {
    std::string name;
    Coord width = 0;
    Coord height = 0;
    std::vector<Polygon> polygons;  // merged, one layer each
    std::vector<Label> labels;
    std::vector<Pin> pins;
};

}  // namespace weftpad
