#include "lef/lef.hpp"

#include <algorithm>
#include <fstream>
#include <set>
#include <sstream>
#include <stdexcept>
#include <tuple>
#include <vector>

#include <boost/polygon/polygon.hpp>

namespace weftpad::lef {

namespace {

namespace gtl = boost::polygon;
using Unit = long long;
using Region = gtl::polygon_90_set_data<Unit>;
using Box = gtl::rectangle_data<Unit>;

// OBS routing and drawing layers
const std::vector<std::pair<std::string, std::string>> obstruction_layers = {
    {"Metal1", "Metal1.drawing"},
    {"Via1", "Via1.drawing"},
    {"Metal2", "Metal2.drawing"},
};

// Magic's extraction with the kit's technology joins two Via1 cuts of different nets that lie exactly
// the kit's least spacing apart, so a router's cut is kept this much further from the cell's own.
const Unit via_margin = 10;

[[noreturn]] void fail(const std::string& what) { throw std::runtime_error("lef: " + what); }

bool is_word(const std::string& s) {
    return !s.empty() && std::none_of(s.begin(), s.end(), [](char c) {
        return c == ' ' || c == '\t' || c == '\n' || c == '\r' || c == ';' || c == '#';
    });
}

std::string power_use(const std::string& pin_name) {
    if (pin_name == "VDD") return "POWER";
    if (pin_name == "VSS") return "GROUND";
    return {};
}

std::string rect_text(const Rect& r) {
    return "RECT " + microns(r.x0) + " " + microns(r.y0) + " " + microns(r.x1) + " " + microns(r.y1) + " ;";
}

bool rect_less(const Rect& a, const Rect& b) {
    return std::tie(a.x0, a.y0, a.x1, a.y1) < std::tie(b.x0, b.y0, b.x1, b.y1);
}

// repeated and collinear points dropped
std::vector<gtl::point_data<Unit>> rectilinear_ring(const Polygon& polygon, const std::string& cell) {
    const std::string context = "cell " + cell + ": polygon on " + polygon.layer;
    std::vector<Point> ring;
    for (const Point& p : polygon.points)
        if (ring.empty() || ring.back().x != p.x || ring.back().y != p.y) ring.push_back(p);
    while (ring.size() > 1 && ring.front().x == ring.back().x && ring.front().y == ring.back().y) ring.pop_back();
    for (std::size_t i = 0; i < ring.size(); ++i) {
        const Point& a = ring[i];
        const Point& b = ring[(i + 1) % ring.size()];
        if (a.x != b.x && a.y != b.y)
            fail(context + " is not rectilinear: edge " + std::to_string(a.x) + "," + std::to_string(a.y) + " to " +
                 std::to_string(b.x) + "," + std::to_string(b.y));
    }
    // drop collinear points
    bool changed = true;
    while (changed && ring.size() >= 3) {
        changed = false;
        for (std::size_t i = 0; i < ring.size() && ring.size() >= 3; ++i) {
            const Point& prev = ring[(i + ring.size() - 1) % ring.size()];
            const Point& cur = ring[i];
            const Point& next = ring[(i + 1) % ring.size()];
            if ((prev.x == cur.x && cur.x == next.x) || (prev.y == cur.y && cur.y == next.y)) {
                ring.erase(ring.begin() + static_cast<std::ptrdiff_t>(i));
                changed = true;
                break;
            }
        }
        // a point removed can leave two equal neighbours behind
        std::vector<Point> deduplicated;
        for (const Point& p : ring)
            if (deduplicated.empty() || deduplicated.back().x != p.x || deduplicated.back().y != p.y)
                deduplicated.push_back(p);
        while (deduplicated.size() > 1 && deduplicated.front().x == deduplicated.back().x &&
               deduplicated.front().y == deduplicated.back().y)
            deduplicated.pop_back();
        if (deduplicated.size() != ring.size()) changed = true;
        ring = std::move(deduplicated);
    }
    if (ring.size() < 4) fail(context + " has no area");
    std::vector<gtl::point_data<Unit>> out;
    out.reserve(ring.size());
    for (const Point& p : ring) out.emplace_back(static_cast<Unit>(p.x), static_cast<Unit>(p.y));
    return out;
}

Box box_of(const Rect& r) {
    return gtl::construct<Box>(static_cast<Unit>(r.x0), static_cast<Unit>(r.y0), static_cast<Unit>(r.x1),
                               static_cast<Unit>(r.y1));
}

struct PinText {
    std::string name;
    std::string direction;
    std::string use;
    bool abutment = false;
    std::string layer;
    std::vector<Rect> rects;
    std::vector<Rect> metal2_rects;
};

PinText checked_pin(const Pin& pin, const std::string& cell) {
    const std::string context = "cell " + cell + ": pin " + pin.name;
    if (!is_word(pin.name)) fail("cell " + cell + ": pin name '" + pin.name + "' is empty or holds a space");
    PinText out;
    out.name = pin.name;
    const std::string power = power_use(pin.name);
    out.abutment = !power.empty();

    out.direction = pin.direction;
    if (out.direction.empty() && !power.empty()) out.direction = "INOUT";
    static const std::set<std::string> directions = {"INPUT", "OUTPUT", "OUTPUT TRISTATE", "INOUT", "FEEDTHRU"};
    if (out.direction.empty()) fail(context + " has no direction");
    if (!directions.count(out.direction)) fail(context + ": unknown direction '" + out.direction + "'");

    out.use = pin.use.empty() ? (power.empty() ? "SIGNAL" : power) : pin.use;
    static const std::set<std::string> uses = {"SIGNAL", "CLOCK", "POWER", "GROUND", "ANALOG"};
    if (!uses.count(out.use)) fail(context + ": unknown use '" + out.use + "'");
    if (!power.empty() && out.use != power) fail(context + " has use " + out.use + ", not " + power);

    out.layer = pin.layer.empty() ? "Metal1" : pin.layer;
    if (!is_word(out.layer)) fail(context + ": layer name '" + out.layer + "' holds a space");
    if (pin.shapes.empty()) fail(context + " has no shapes");
    for (const Rect& r : pin.shapes)
        if (r.x1 <= r.x0 || r.y1 <= r.y0)
            fail(context + ": empty rectangle " + std::to_string(r.x0) + "," + std::to_string(r.y0) + " " +
                 std::to_string(r.x1) + "," + std::to_string(r.y1));
    for (const Rect& r : pin.metal2_shapes)
        if (r.x1 <= r.x0 || r.y1 <= r.y0)
            fail(context + ": empty Metal2 rectangle " + std::to_string(r.x0) + "," + std::to_string(r.y0) + " " +
                 std::to_string(r.x1) + "," + std::to_string(r.y1));
    if (!pin.metal2_shapes.empty() && out.layer == "Metal2")
        fail(context + " has Metal2 shapes beside a port on Metal2");
    auto sorted = [](std::vector<Rect> rects) {
        std::sort(rects.begin(), rects.end(), rect_less);
        rects.erase(std::unique(rects.begin(), rects.end(),
                                [](const Rect& a, const Rect& b) { return !rect_less(a, b) && !rect_less(b, a); }),
                    rects.end());
        return rects;
    };
    out.rects = sorted(pin.shapes);
    out.metal2_rects = sorted(pin.metal2_shapes);
    return out;
}

}  // namespace

std::string microns(Coord nm) {
    const bool negative = nm < 0;
    // safe for the most negative value
    const unsigned long long magnitude =
        negative ? static_cast<unsigned long long>(-(nm + 1)) + 1 : static_cast<unsigned long long>(nm);
    std::string text = std::to_string(magnitude / 1000);
    std::string fraction = std::to_string(magnitude % 1000 + 1000).substr(1);  // three digits
    while (!fraction.empty() && fraction.back() == '0') fraction.pop_back();
    if (!fraction.empty()) text += "." + fraction;
    return (negative ? "-" : "") + text;
}

void write(const CellLayout& cell, const RowFacts& row, std::ostream& out) {
    if (!is_word(cell.name)) fail("cell name '" + cell.name + "' is empty or holds a space");
    const std::string context = "cell " + cell.name;
    if (!is_word(row.site)) fail(context + ": site name '" + row.site + "' is empty or holds a space");
    if (cell.width <= 0 || cell.height <= 0)
        fail(context + ": size " + std::to_string(cell.width) + " by " + std::to_string(cell.height));
    if (row.site_width > 0 && cell.width % row.site_width != 0)
        fail(context + ": width " + std::to_string(cell.width) + " is not a whole number of sites of " +
             std::to_string(row.site_width));
    if (row.row_height > 0 && cell.height != row.row_height)
        fail(context + ": height " + std::to_string(cell.height) + " is not the row height " +
             std::to_string(row.row_height));

    std::vector<PinText> pins;
    std::set<std::string> names;
    for (const Pin& pin : cell.pins) {
        pins.push_back(checked_pin(pin, cell.name));
        if (!names.insert(pin.name).second) fail(context + ": pin " + pin.name + " twice");
    }

    // metal less pins as OBS
    std::vector<std::pair<std::string, std::vector<Rect>>> obstructions;
    for (const auto& [routing, drawing] : obstruction_layers) {
        using namespace gtl::operators;
        Region metal;
        for (const Polygon& polygon : cell.polygons) {
            if (polygon.layer != drawing) continue;
            const auto ring = rectilinear_ring(polygon, cell.name);
            gtl::polygon_90_data<Unit> shape;
            shape.set(ring.begin(), ring.end());
            metal.insert(shape);
        }
        Region pin_metal;
        for (const PinText& pin : pins) {
            if (pin.layer == routing)
                for (const Rect& r : pin.rects) pin_metal.insert(box_of(r));
            if (routing == "Metal2")
                for (const Rect& r : pin.metal2_rects) pin_metal.insert(box_of(r));
        }
        metal -= pin_metal;
        if (routing == "Via1") gtl::bloat(metal, via_margin);
        std::vector<Box> boxes;
        metal.get_rectangles(boxes);
        std::vector<Rect> rects;
        rects.reserve(boxes.size());
        for (const Box& b : boxes)
            rects.push_back({static_cast<Coord>(gtl::xl(b)), static_cast<Coord>(gtl::yl(b)),
                             static_cast<Coord>(gtl::xh(b)), static_cast<Coord>(gtl::yh(b))});
        std::sort(rects.begin(), rects.end(), rect_less);
        if (!rects.empty()) obstructions.emplace_back(routing, std::move(rects));
    }

    std::ostringstream text;
    text << "VERSION 5.8 ;\n"
         << "BUSBITCHARS \"[]\" ;\n"
         << "DIVIDERCHAR \"/\" ;\n"
         << "\n"
         << "MACRO " << cell.name << "\n"
         << "  CLASS CORE ;\n"
         << "  ORIGIN 0 0 ;\n"
         << "  FOREIGN " << cell.name << " 0 0 ;\n"
         << "  SIZE " << microns(cell.width) << " BY " << microns(cell.height) << " ;\n"
         << "  SYMMETRY X Y ;\n"
         << "  SITE " << row.site << " ;\n";
    for (const PinText& pin : pins) {
        text << "  PIN " << pin.name << "\n"
             << "    DIRECTION " << pin.direction << " ;\n"
             << "    USE " << pin.use << " ;\n";
        if (pin.abutment) text << "    SHAPE ABUTMENT ;\n";
        text << "    PORT\n"
             << "      LAYER " << pin.layer << " ;\n";
        for (const Rect& r : pin.rects) text << "        " << rect_text(r) << "\n";
        if (!pin.metal2_rects.empty()) {
            text << "      LAYER Metal2 ;\n";
            for (const Rect& r : pin.metal2_rects) text << "        " << rect_text(r) << "\n";
        }
        text << "    END\n"
             << "  END " << pin.name << "\n";
    }
    if (!obstructions.empty()) {
        text << "  OBS\n";
        for (const auto& [layer, rects] : obstructions) {
            text << "    LAYER " << layer << " ;\n";
            for (const Rect& r : rects) text << "      " << rect_text(r) << "\n";
        }
        text << "  END\n";
    }
    text << "END " << cell.name << "\n"
         << "\n"
         << "END LIBRARY\n";
    out << text.str();
    if (!out) fail(context + ": cannot write the LEF");
}

void write(const CellLayout& cell, const RowFacts& row, const std::filesystem::path& path, const std::string& comment) {
    std::ostringstream buffer;
    write(cell, row, buffer);  // before the file is opened, so that a bad cell leaves no file
    std::ofstream file(path, std::ios::trunc);
    if (!file) fail("cannot open " + path.string() + " for writing");
    if (!comment.empty()) file << "# " << comment << "\n";
    file << buffer.str();
    file.close();
    if (!file) fail("cannot write " + path.string());
}

}  // namespace weftpad::lef
