#define BOOST_TEST_MODULE lef
#include <boost/test/unit_test.hpp>

#include <algorithm>
#include <cmath>
#include <filesystem>
#include <fstream>
#include <iterator>
#include <map>
#include <random>
#include <sstream>
#include <stdexcept>
#include <string>
#include <tuple>
#include <vector>

#include <unistd.h>

#include "lef/lef.hpp"

namespace fs = std::filesystem;
using namespace weftpad;

namespace {

RowFacts row_facts() {
    RowFacts row;
    row.site = "CoreSite";
    row.site_width = 480;
    row.row_height = 3780;
    row.rail_width = 440;
    row.metal1_pitch = 420;
    row.metal2_pitch = 480;
    row.metal2_offset = 240;
    return row;
}

Polygon box(const std::string& layer, Coord x0, Coord y0, Coord x1, Coord y1) {
    return {layer, {{x0, y0}, {x1, y0}, {x1, y1}, {x0, y1}}};
}

// two sites wide, with shapes on layers the LEF leaves out
CellLayout small_cell() {
    CellLayout cell;
    cell.name = "wp_test_1";
    cell.width = 960;
    cell.height = 3780;
    cell.polygons = {
        box("Metal1.drawing", 0, 3560, 960, 4000),   // VDD rail
        box("Metal1.drawing", 0, -220, 960, 220),    // VSS rail
        box("Metal1.drawing", 100, 1500, 300, 2200),  // A, pin up to 1900
        box("Metal1.drawing", 600, 600, 800, 3200),   // Y
        box("Metal1.drawing", 350, 2500, 550, 3000),  // internal
        box("Metal2.drawing", 400, 500, 540, 3000),   // internal
        box("Metal1.pin", 100, 1500, 300, 1900),
        box("Activ.drawing", 50, 300, 900, 1200),
        box("Metal3.drawing", 0, 0, 960, 300),
    };
    cell.pins = {
        {"VDD", "INOUT", "POWER", "Metal1", {{0, 3560, 960, 4000}}, {}},
        {"VSS", "INOUT", "GROUND", "Metal1", {{0, -220, 960, 220}}, {}},
        {"A", "INPUT", "SIGNAL", "Metal1", {{100, 1500, 300, 1900}}, {}},
        {"Y", "OUTPUT", "SIGNAL", "Metal1", {{600, 600, 800, 3200}}, {}},
    };
    return cell;
}

std::string lef_of(const CellLayout& cell, const RowFacts& row = row_facts()) {
    std::ostringstream out;
    lef::write(cell, row, out);
    return out.str();
}

// reader for the output

struct ParsedPin {
    std::string direction;
    std::string use;
    bool abutment = false;
    std::map<std::string, std::vector<Rect>> rects;  // by layer
};

struct ParsedLef {
    std::vector<std::string> lines;  // trimmed
    std::vector<std::string> pin_order;
    std::map<std::string, ParsedPin> pins;
    std::map<std::string, std::vector<Rect>> obstructions;  // by layer
};

std::string trimmed(const std::string& s) {
    const auto first = s.find_first_not_of(' ');
    if (first == std::string::npos) return {};
    return s.substr(first, s.find_last_not_of(' ') - first + 1);
}

Coord nanometres(const std::string& um) { return static_cast<Coord>(std::llround(std::stod(um) * 1000)); }

ParsedLef parse(const std::string& text) {
    ParsedLef lef;
    std::istringstream in(text);
    std::string line;
    std::string pin;   // inside PIN
    bool obs = false;  // inside OBS
    std::string layer;
    while (std::getline(in, line)) {
        const std::string t = trimmed(line);
        lef.lines.push_back(t);
        std::istringstream words(t);
        std::string w;
        words >> w;
        if (w == "PIN") {
            words >> pin;
            lef.pin_order.push_back(pin);
            lef.pins[pin];
        } else if (w == "OBS") {
            obs = true;
        } else if (w == "END" && t == "END " + pin && !pin.empty()) {
            pin.clear();
        } else if (w == "END" && t == "END" && obs) {
            obs = false;
        } else if (w == "DIRECTION" && !pin.empty()) {
            words >> lef.pins[pin].direction;
        } else if (w == "USE" && !pin.empty()) {
            words >> lef.pins[pin].use;
        } else if (t == "SHAPE ABUTMENT ;" && !pin.empty()) {
            lef.pins[pin].abutment = true;
        } else if (w == "LAYER") {
            words >> layer;
        } else if (w == "RECT") {
            std::string x0, y0, x1, y1, semicolon;
            words >> x0 >> y0 >> x1 >> y1 >> semicolon;
            BOOST_REQUIRE_MESSAGE(semicolon == ";", "RECT line without ';': " << t);
            const Rect r{nanometres(x0), nanometres(y0), nanometres(x1), nanometres(y1)};
            if (!pin.empty())
                lef.pins[pin].rects[layer].push_back(r);
            else if (obs)
                lef.obstructions[layer].push_back(r);
            else
                BOOST_FAIL("RECT outside PIN and OBS: " << t);
        }
    }
    return lef;
}

bool has_line(const ParsedLef& lef, const std::string& line) {
    return std::find(lef.lines.begin(), lef.lines.end(), line) != lef.lines.end();
}

Coord overlap_area(const Rect& a, const Rect& b) {
    const Coord w = std::min(a.x1, b.x1) - std::max(a.x0, b.x0);
    const Coord h = std::min(a.y1, b.y1) - std::max(a.y0, b.y0);
    return (w > 0 && h > 0) ? w * h : 0;
}

// "x0,y0 x1,y1" strings
std::vector<std::string> tuples(const std::vector<Rect>& rects) {
    std::vector<std::string> out;
    for (const Rect& r : rects)
        out.push_back(std::to_string(r.x0) + "," + std::to_string(r.y0) + " " + std::to_string(r.x1) + "," +
                      std::to_string(r.y1));
    return out;
}

}  // namespace

BOOST_AUTO_TEST_CASE(header_and_size) {
    const std::string text = lef_of(small_cell());
    BOOST_TEST(text.rfind("VERSION 5.8 ;\nBUSBITCHARS \"[]\" ;\nDIVIDERCHAR \"/\" ;\n", 0) == 0U);
    const ParsedLef lef = parse(text);
    BOOST_TEST(has_line(lef, "SIZE 0.96 BY 3.78 ;"));
    BOOST_TEST(has_line(lef, "MACRO wp_test_1"));
    BOOST_TEST(has_line(lef, "CLASS CORE ;"));
    BOOST_TEST(has_line(lef, "ORIGIN 0 0 ;"));
    BOOST_TEST(has_line(lef, "FOREIGN wp_test_1 0 0 ;"));
    BOOST_TEST(has_line(lef, "SYMMETRY X Y ;"));
    BOOST_TEST(has_line(lef, "SITE CoreSite ;"));
    const std::string ending = "END wp_test_1\n\nEND LIBRARY\n";
    BOOST_TEST(text.size() > ending.size());
    BOOST_TEST(text.compare(text.size() - ending.size(), ending.size(), ending) == 0);
}

BOOST_AUTO_TEST_CASE(pins) {
    const ParsedLef lef = parse(lef_of(small_cell()));
    BOOST_TEST(lef.pin_order == (std::vector<std::string>{"VDD", "VSS", "A", "Y"}), boost::test_tools::per_element());
    const ParsedPin& vdd = lef.pins.at("VDD");
    BOOST_TEST(vdd.use == "POWER");
    BOOST_TEST(vdd.direction == "INOUT");
    BOOST_TEST(vdd.abutment);
    BOOST_TEST(tuples(vdd.rects.at("Metal1")) == tuples({{0, 3560, 960, 4000}}), boost::test_tools::per_element());
    const ParsedPin& vss = lef.pins.at("VSS");
    BOOST_TEST(vss.use == "GROUND");
    BOOST_TEST(vss.abutment);
    BOOST_TEST(tuples(vss.rects.at("Metal1")) == tuples({{0, -220, 960, 220}}), boost::test_tools::per_element());
    const ParsedPin& a = lef.pins.at("A");
    BOOST_TEST(a.direction == "INPUT");
    BOOST_TEST(a.use == "SIGNAL");
    BOOST_TEST(!a.abutment);
    BOOST_TEST(tuples(a.rects.at("Metal1")) == tuples({{100, 1500, 300, 1900}}), boost::test_tools::per_element());
    const ParsedPin& y = lef.pins.at("Y");
    BOOST_TEST(y.direction == "OUTPUT");
    BOOST_TEST(!y.abutment);
}

BOOST_AUTO_TEST_CASE(power_pins_get_their_use_without_being_told) {
    CellLayout cell = small_cell();
    for (Pin& pin : cell.pins)
        if (pin.name == "VDD" || pin.name == "VSS") {
            pin.use.clear();
            pin.direction.clear();
        }
    const ParsedLef lef = parse(lef_of(cell));
    BOOST_TEST(lef.pins.at("VDD").use == "POWER");
    BOOST_TEST(lef.pins.at("VSS").use == "GROUND");
    BOOST_TEST(lef.pins.at("VDD").direction == "INOUT");
    BOOST_TEST(lef.pins.at("VSS").abutment);
}

BOOST_AUTO_TEST_CASE(internal_wires_are_obstructions) {
    const ParsedLef lef = parse(lef_of(small_cell()));
    BOOST_REQUIRE(lef.obstructions.count("Metal1"));
    BOOST_REQUIRE(lef.obstructions.count("Metal2"));
    BOOST_TEST(lef.obstructions.size() == 2U);  // nothing of Metal3 or Activ
    // internal wire and A above its pin
    BOOST_TEST(tuples(lef.obstructions.at("Metal1")) == tuples({{100, 1900, 300, 2200}, {350, 2500, 550, 3000}}),
               boost::test_tools::per_element());
    BOOST_TEST(tuples(lef.obstructions.at("Metal2")) == tuples({{400, 500, 540, 3000}}),
               boost::test_tools::per_element());
}

BOOST_AUTO_TEST_CASE(via_cuts_are_obstructions_with_a_margin) {
    CellLayout cell = small_cell();
    cell.polygons.push_back(box("Via1.drawing", 375, 2600, 565, 2790));
    cell.polygons.push_back(box("Via1.drawing", 375, 3010, 565, 3200));
    const ParsedLef lef = parse(lef_of(cell));
    BOOST_REQUIRE(lef.obstructions.count("Via1"));

    // each cut grown by 10 nm, and two cuts the least spacing apart still two rectangles
    BOOST_TEST(tuples(lef.obstructions.at("Via1")) == tuples({{365, 2590, 575, 2800}, {365, 3000, 575, 3210}}),
               boost::test_tools::per_element());
}

BOOST_AUTO_TEST_CASE(a_pin_on_a_metal2_wire_takes_in_its_metal2) {
    CellLayout cell = small_cell();
    cell.pins[2].metal2_shapes = {{400, 500, 540, 3000}};
    const ParsedLef lef = parse(lef_of(cell));
    BOOST_REQUIRE(lef.pins.at("A").rects.count("Metal2"));
    BOOST_TEST(tuples(lef.pins.at("A").rects.at("Metal2")) == tuples({{400, 500, 540, 3000}}),
               boost::test_tools::per_element());

    // the wire is the pin's now, so no Metal2 is left to obstruct
    BOOST_TEST(!lef.obstructions.count("Metal2"));
}

BOOST_AUTO_TEST_CASE(bad_metal2_pin_shapes_throw) {
    CellLayout empty = small_cell();
    empty.pins[2].metal2_shapes = {{400, 500, 400, 3000}};
    BOOST_CHECK_THROW(lef_of(empty), std::runtime_error);

    CellLayout twice = small_cell();
    twice.pins[2].layer = "Metal2";
    twice.pins[2].metal2_shapes = {{400, 500, 540, 3000}};
    BOOST_CHECK_THROW(lef_of(twice), std::runtime_error);
}

BOOST_AUTO_TEST_CASE(no_obstruction_overlaps_a_pin) {
    CellLayout cell = small_cell();
    // Metal1 running through the pins
    cell.polygons.push_back(box("Metal1.drawing", 0, 0, 960, 1700));
    cell.polygons.push_back({"Metal1.drawing", {{50, 50}, {900, 50}, {900, 3700}, {700, 3700}, {700, 400}, {50, 400}}});
    const ParsedLef lef = parse(lef_of(cell));
    Coord obstruction_area = 0;
    for (const auto& [layer, rects] : lef.obstructions)
        for (std::size_t i = 0; i < rects.size(); ++i) {
            obstruction_area += rects[i].width() * rects[i].height();
            for (const auto& [name, pin] : lef.pins) {
                auto on_layer = pin.rects.find(layer);
                if (on_layer == pin.rects.end()) continue;
                for (const Rect& p : on_layer->second)
                    BOOST_TEST(overlap_area(rects[i], p) == 0,
                               "OBS rectangle " << i << " on " << layer << " overlaps pin " << name);
            }
            for (std::size_t j = i + 1; j < rects.size(); ++j) BOOST_TEST(overlap_area(rects[i], rects[j]) == 0);
        }
    BOOST_TEST(obstruction_area > 0);
}

BOOST_AUTO_TEST_CASE(an_l_shaped_wire_is_cut_into_rectangles) {
    CellLayout cell = small_cell();
    cell.polygons.push_back(
        {"Metal2.drawing", {{600, 1000}, {900, 1000}, {900, 1100}, {700, 1100}, {700, 2000}, {600, 2000}}});
    const ParsedLef lef = parse(lef_of(cell));
    const std::vector<Rect>& rects = lef.obstructions.at("Metal2");
    Coord area = 0;
    for (const Rect& r : rects) {
        area += r.width() * r.height();
        BOOST_TEST(r.width() > 0);
        BOOST_TEST(r.height() > 0);
    }
    BOOST_TEST(area == 140 * 2500 + 300 * 100 + 100 * 900);
    BOOST_TEST(std::is_sorted(rects.begin(), rects.end(), [](const Rect& a, const Rect& b) {
        return std::tie(a.x0, a.y0, a.x1, a.y1) < std::tie(b.x0, b.y0, b.x1, b.y1);
    }));
}

BOOST_AUTO_TEST_CASE(equal_cells_give_equal_text) {
    const std::string expected = lef_of(small_cell());
    BOOST_TEST(lef_of(small_cell()) == expected);
    CellLayout cell = small_cell();
    std::mt19937 random(3);
    for (int round = 0; round < 10; ++round) {
        std::shuffle(cell.polygons.begin(), cell.polygons.end(), random);
        for (Polygon& p : cell.polygons) {
            std::rotate(p.points.begin(), p.points.begin() + static_cast<std::ptrdiff_t>(random() % p.points.size()),
                        p.points.end());
            if (random() % 2) std::reverse(p.points.begin(), p.points.end());
        }
        BOOST_TEST(lef_of(cell) == expected);
    }
    // overlapping pieces, collinear point
    cell = small_cell();
    cell.polygons[4] = box("Metal1.drawing", 350, 2500, 550, 2800);
    cell.polygons.push_back(box("Metal1.drawing", 350, 2700, 550, 3000));
    cell.polygons[5] = {"Metal2.drawing", {{400, 500}, {540, 500}, {540, 1000}, {540, 3000}, {400, 3000}}};
    BOOST_TEST(lef_of(cell) == expected);
}

BOOST_AUTO_TEST_CASE(bad_cells_throw) {
    const CellLayout good = small_cell();
    CellLayout cell = good;
    cell.pins[2].shapes.clear();  // A without shapes
    BOOST_CHECK_THROW(lef_of(cell), std::runtime_error);
    cell = good;
    cell.pins[3].direction.clear();
    BOOST_CHECK_THROW(lef_of(cell), std::runtime_error);
    cell = good;
    cell.pins[3].direction = "SIDEWAYS";
    BOOST_CHECK_THROW(lef_of(cell), std::runtime_error);
    cell = good;
    cell.pins[0].use = "SIGNAL";  // VDD
    BOOST_CHECK_THROW(lef_of(cell), std::runtime_error);
    cell = good;
    cell.pins[3].name = "A";
    BOOST_CHECK_THROW(lef_of(cell), std::runtime_error);
    cell = good;
    cell.pins[2].shapes[0].x1 = cell.pins[2].shapes[0].x0;
    BOOST_CHECK_THROW(lef_of(cell), std::runtime_error);
    cell = good;
    cell.polygons.push_back({"Metal1.drawing", {{0, 0}, {100, 0}, {50, 80}}});
    BOOST_CHECK_THROW(lef_of(cell), std::runtime_error);
    cell = good;
    cell.width = 1000;  // not a whole number of sites
    BOOST_CHECK_THROW(lef_of(cell), std::runtime_error);
    cell = good;
    cell.height = 3000;
    BOOST_CHECK_THROW(lef_of(cell), std::runtime_error);
    cell = good;
    cell.name = "two words";
    BOOST_CHECK_THROW(lef_of(cell), std::runtime_error);
    RowFacts row = row_facts();
    row.site.clear();
    BOOST_CHECK_THROW(lef_of(good, row), std::runtime_error);
}

BOOST_AUTO_TEST_CASE(micron_text) {
    BOOST_TEST(lef::microns(0) == "0");
    BOOST_TEST(lef::microns(960) == "0.96");
    BOOST_TEST(lef::microns(3780) == "3.78");
    BOOST_TEST(lef::microns(4000) == "4");
    BOOST_TEST(lef::microns(-220) == "-0.22");
    BOOST_TEST(lef::microns(1005) == "1.005");
    BOOST_TEST(lef::microns(5) == "0.005");
    BOOST_TEST(lef::microns(-5) == "-0.005");
    BOOST_TEST(lef::microns(123456789) == "123456.789");
}

BOOST_AUTO_TEST_CASE(write_to_a_file) {
    const fs::path dir = fs::temp_directory_path() / ("weftpad_test_lef_" + std::to_string(::getpid()));
    fs::create_directories(dir);
    lef::write(small_cell(), row_facts(), dir / "cell.lef");
    std::ifstream in(dir / "cell.lef");
    const std::string text{std::istreambuf_iterator<char>(in), std::istreambuf_iterator<char>()};
    BOOST_TEST(text == lef_of(small_cell()));
    CellLayout bad = small_cell();
    bad.pins[0].shapes.clear();
    BOOST_CHECK_THROW(lef::write(bad, row_facts(), dir / "bad.lef"), std::runtime_error);
    BOOST_TEST(!fs::exists(dir / "bad.lef"));
    fs::remove_all(dir);
}

BOOST_AUTO_TEST_CASE(the_file_opens_with_its_comment) {
    const auto path = std::filesystem::temp_directory_path() / ("test_lef_" + std::to_string(::getpid()) + ".lef");
    lef::write(small_cell(), row_facts(), path, "generated by a test; do not edit");
    std::ifstream in(path);
    std::string first, rest((std::istreambuf_iterator<char>(in)), std::istreambuf_iterator<char>());
    std::filesystem::remove(path);
    first = rest.substr(0, rest.find('\n'));
    BOOST_TEST(first == "# generated by a test; do not edit");
    BOOST_TEST(rest.substr(rest.find('\n') + 1) == lef_of(small_cell()));
}
