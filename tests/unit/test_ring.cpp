#define BOOST_TEST_MODULE ring
#define BOOST_TEST_NO_MAIN
#include <boost/test/unit_test.hpp>

#include <cmath>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

#include <unistd.h>

#include "gds/gds.hpp"
#include "ring/ring.hpp"
#include "rules/rules.hpp"

namespace fs = std::filesystem;
using namespace weftpad;

namespace {

const fs::path case_dir = fs::path(WEFTPAD_CASES) / "ring";

const Rules& kit_rules() {
    static const Rules rules = Rules::load(KitFiles::under(WEFTPAD_KIT_ROOT));
    return rules;
}

// case files, as tests/cases/ring/README.md describes them

[[noreturn]] void bad_line(const fs::path& file, int line, const std::string& what) {
    throw std::runtime_error(file.string() + ":" + std::to_string(line) + ": " + what);
}

Coord nm(const std::string& um, const fs::path& file, int line) {
    std::size_t used = 0;
    double value = 0;
    try {
        value = std::stod(um, &used);
    } catch (const std::exception&) {
        used = 0;
    }
    if (used != um.size()) bad_line(file, line, "not a length in um: " + um);
    return static_cast<Coord>(std::llround(value * 1000));
}

LayerNumber layer_of(const std::string& name, const fs::path& file, int line) {
    const auto slash = name.find('/');
    if (slash != std::string::npos) {
        try {
            return {std::stoi(name.substr(0, slash)), std::stoi(name.substr(slash + 1))};
        } catch (const std::exception&) {
            bad_line(file, line, "not a layer L/D: " + name);
        }
    }
    return kit_rules().layer(name);
}

void read_case(const fs::path& file, gds::Library& library) {
    std::ifstream in(file);
    if (!in) throw std::runtime_error(file.string() + ": cannot open the case");
    std::string text;
    int line = 0;
    while (std::getline(in, text)) {
        ++line;
        text = text.substr(0, text.find('#'));
        std::istringstream words(text);
        std::vector<std::string> w;
        for (std::string word; words >> word;) w.push_back(word);
        if (w.empty()) continue;
        if (w[0] == "include" && w.size() == 2) {
            read_case(file.parent_path() / w[1], library);
            continue;
        }
        if (w[0] == "structure" && w.size() == 2) {
            library.structures.push_back({w[1], {}, {}, {}});
            continue;
        }
        if (library.structures.empty()) bad_line(file, line, "an item before the first structure line");
        gds::Structure& s = library.structures.back();
        if (w[0] == "rect" && w.size() == 6) {
            const LayerNumber layer = layer_of(w[1], file, line);
            const Coord x0 = nm(w[2], file, line), y0 = nm(w[3], file, line);
            const Coord x1 = nm(w[4], file, line), y1 = nm(w[5], file, line);
            s.boundaries.push_back({layer.layer, layer.datatype, {{x0, y0}, {x1, y0}, {x1, y1}, {x0, y1}}});
        } else if (w[0] == "text" && w.size() == 5) {
            const LayerNumber layer = layer_of(w[1], file, line);
            s.texts.push_back({layer.layer, layer.datatype, w[2], {nm(w[3], file, line), nm(w[4], file, line)}});
        } else if (w[0] == "place" && w.size() >= 4) {
            gds::Reference r{w[1], {nm(w[2], file, line), nm(w[3], file, line)}, false, 0};
            for (std::size_t i = 4; i < w.size(); ++i) {
                if (w[i] == "mirror")
                    r.mirror_x = true;
                else if (w[i] == "angle" && i + 1 < w.size())
                    r.angle = std::stoi(w[++i]);
                else
                    bad_line(file, line, "a placement is: place NAME X Y [mirror] [angle A]");
            }
            s.references.push_back(r);
        } else {
            bad_line(file, line, "cannot read: " + text);
        }
    }
}

gds::Library case_library(const std::string& name) {
    gds::Library library;
    library.name = name;
    read_case(case_dir / (name + ".txt"), library);
    return library;
}

const fs::path& scratch() {
    static const fs::path dir = [] {
        fs::path d = fs::temp_directory_path() / ("weftpad_test_ring_" + std::to_string(::getpid()));
        fs::create_directories(d);
        return d;
    }();
    return dir;
}

struct Cleanup {
    ~Cleanup() {
        std::error_code ignored;
        fs::remove_all(fs::temp_directory_path() / ("weftpad_test_ring_" + std::to_string(::getpid())), ignored);
    }
};
BOOST_TEST_GLOBAL_FIXTURE(Cleanup);

fs::path case_gds(const std::string& name) {
    const fs::path path = scratch() / (name + ".gds");
    gds::write(case_library(name), path);
    return path;
}

ring::Options options_for(const fs::path& gds, std::vector<std::string> supplies = {"vdd", "vss"}) {
    ring::Options options;
    options.gds = gds;
    options.net = "VDD_ADD";
    options.supplies = std::move(supplies);
    return options;
}

std::string output_of(const ring::Report& report) {
    std::ostringstream out;
    ring::write(report, out);
    return out.str();
}

std::string run(const std::string& name) { return output_of(ring::check(options_for(case_gds(name)), kit_rules())); }

// the message of the failure, or a note that there was none
std::string failure(const ring::Options& options) {
    try {
        ring::check(options, kit_rules());
    } catch (const std::runtime_error& e) {
        return e.what();
    }
    return "(no failure)";
}

bool holds(const std::string& text, const std::string& part) { return text.find(part) != std::string::npos; }

// every case as DIR/NAME.gds
int write_cases(const fs::path& dir) {
    fs::create_directories(dir);
    for (const auto& entry : fs::directory_iterator(case_dir)) {
        const fs::path file = entry.path();
        if (file.extension() != ".txt" || file.stem() == "cells") continue;
        gds::write(case_library(file.stem().string()), dir / (file.stem().string() + ".gds"));
    }
    return 0;
}

}  // namespace

BOOST_AUTO_TEST_CASE(clean_strip_has_no_path) { BOOST_TEST(run("clean") == "paths = 0\n"); }

BOOST_AUTO_TEST_CASE(well_left_whole_in_one_break) {
    BOOST_TEST(run("well_whole") ==
               "path 1 from VDD_ADD to vdd\n"
               "  bridge NWell 44.000 2.000 48.000 8.000 in break_well at 44.000 0.000\n"
               "paths = 1\n");
}

BOOST_AUTO_TEST_CASE(metal3_bridge_drawn_in_the_top) {
    BOOST_TEST(run("metal3_bridge") ==
               "path 1 from VDD_ADD to vdd\n"
               "  bridge Metal3 19.000 18.000 25.000 22.000 in the top\n"
               "paths = 1\n");
}

// The Metal3 bridge is the shorter path, so it comes first on either side.
BOOST_AUTO_TEST_CASE(two_bridges_on_either_side) {
    BOOST_TEST(run("two_bridges_metal3_left") ==
               "path 1 from VDD_ADD to vdd\n"
               "  bridge Metal3 19.000 18.000 25.000 22.000 in the top\n"
               "path 2 from VDD_ADD to vdd\n"
               "  bridge NWell 44.000 2.000 48.000 8.000 in break_well at 44.000 0.000\n"
               "paths = 2\n");
    BOOST_TEST(run("two_bridges_metal3_right") ==
               "path 1 from VDD_ADD to vdd\n"
               "  bridge Metal3 43.000 18.000 49.000 22.000 in the top\n"
               "path 2 from VDD_ADD to vdd\n"
               "  bridge NWell 20.000 2.000 24.000 8.000 in break_well at 20.000 0.000\n"
               "paths = 2\n");
}

BOOST_AUTO_TEST_CASE(channel_under_a_gate_does_not_conduct) {
    BOOST_TEST(run("gate") == "paths = 0\n");
    const std::string channel = run("channel");
    BOOST_TEST(channel.rfind("path 1 from VDD_ADD to vss\n", 0) == 0U);
    BOOST_TEST(holds(channel, "  bridge Activ 26.000 10.000 32.000 12.000 in segment_channel at 24.000 0.000\n"));
    BOOST_TEST(holds(channel, "\npaths = 1\n"));
}

// A short inside one cell is the whole path less its two labelled ends.
BOOST_AUTO_TEST_CASE(short_inside_one_cell) {
    const std::string channel = run("channel");
    std::size_t lines = 0;
    for (char c : channel) lines += c == '\n';
    BOOST_TEST(lines == 13U);  // Via2, Metal2, Via1, Metal1, Cont, Activ and back, between the heading and the count
    BOOST_TEST(!holds(channel, "bridge Metal3"));
}

BOOST_AUTO_TEST_CASE(no_path_through_the_well_junction) {
    BOOST_TEST(run("pdiff") == "paths = 0\n");
    const std::string tap = run("ndiff");
    BOOST_TEST(tap.rfind("path 1 from VDD_ADD to vss\n", 0) == 0U);
    BOOST_TEST(holds(tap, "\npaths = 1\n"));
}

BOOST_AUTO_TEST_CASE(poly_resistor_conducts) {
    const std::string resistor = run("poly_resistor");
    BOOST_TEST(holds(resistor, "  bridge GatPoly 26.000 10.000 32.000 12.000 in segment_resistor at 24.000 0.000\n"));
    BOOST_TEST(holds(resistor, "\npaths = 1\n"));
}

BOOST_AUTO_TEST_CASE(pad_next_to_the_segment) {
    BOOST_TEST(run("no_break") ==
               "path 1 from VDD_ADD to vdd\n"
               "  bridge Metal3 20.000 18.000 40.000 22.000 in segment at 20.000 0.000 touching "
               "Metal3 0.000 18.000 20.000 22.000 in pad at 20.000 0.000 mirrored rotated 180\n"
               "path 2 from VDD_ADD to vdd\n"
               "  bridge NWell 20.000 2.000 40.000 8.000 in segment at 20.000 0.000 touching "
               "NWell 0.000 2.000 20.000 8.000 in pad at 20.000 0.000 mirrored rotated 180\n"
               "paths = 2\n");
}

// the pin shapes double the touching pairs where the cells meet, and the junction is one path all the same
BOOST_AUTO_TEST_CASE(pin_shapes_over_a_junction_count_once) {
    const std::string text = run("pin_over_drawing");
    BOOST_TEST(text.find("paths = 2\n") != std::string::npos);
    BOOST_TEST(text.find("path 1 from VDD_ADD to vdd\n  bridge Metal3 ") != std::string::npos);
    BOOST_TEST(text.find("path 2 from VDD_ADD to vdd\n  bridge NWell ") != std::string::npos);
}

BOOST_AUTO_TEST_CASE(corner_touch_connects) {
    const auto report = ring::check(options_for(case_gds("corner_touch"), {"vdd"}), kit_rules());
    BOOST_TEST(output_of(report) ==
               "path 1 from VDD_ADD to vdd\n"
               "  bridge Metal3 0.000 0.000 2.000 2.000 in the top touching Metal3 2.000 2.000 4.000 4.000 in the top\n"
               "paths = 1\n");
}

BOOST_AUTO_TEST_CASE(one_shape_with_both_labels) {
    const auto report = ring::check(options_for(case_gds("both_labels"), {"vdd"}), kit_rules());
    BOOST_TEST(output_of(report) ==
               "path 1 from VDD_ADD to vdd\n"
               "  bridge Metal3 0.000 0.000 2.000 2.000 in the top\n"
               "paths = 1\n");
}

BOOST_AUTO_TEST_CASE(unknown_layer_fails) {
    const fs::path gds = case_gds("unknown_layer");
    const std::string message = failure(options_for(gds));
    BOOST_TEST(holds(message, gds.string()));
    BOOST_TEST(holds(message, "structure 'strip'"));
    BOOST_TEST(holds(message, "layer 999/0"));
}

BOOST_AUTO_TEST_CASE(garbled_gds_fails) {
    const fs::path gds = case_gds("clean");
    fs::resize_file(gds, fs::file_size(gds) - 7);
    const std::string message = failure(options_for(gds));
    BOOST_TEST(message.rfind("gds: " + gds.string() + ": byte ", 0) == 0U, message);
    BOOST_TEST(failure(options_for(scratch() / "no_such_file.gds")).rfind("gds: ", 0) == 0U);
}

BOOST_AUTO_TEST_CASE(labels_that_name_nothing_fail) {
    BOOST_TEST(holds(failure(options_for(case_gds("clean"), {"vdd", "vss", "iovdd"})),
                     "no shape carries the label 'iovdd' (--supply)"));
    BOOST_TEST(holds(failure(options_for(case_gds("label_on_nothing"))),
                     "the label 'VDD_ADD' on Metal3.text at 34.000 40.000 touches no Metal3 shape"));
    ring::Options no_net = options_for(case_gds("clean"));
    no_net.net = "VDD_CORE";
    BOOST_TEST(holds(failure(no_net), "no shape carries the label 'VDD_CORE' (--net)"));
}

BOOST_AUTO_TEST_CASE(top_structure) {
    const fs::path gds = case_gds("two_tops");
    BOOST_TEST(holds(failure(options_for(gds)), "2 structures that no other references (strip, spare)"));
    ring::Options options = options_for(gds);
    options.top = "strip";
    const auto report = ring::check(options, kit_rules());
    BOOST_TEST(report.top == "strip");
    BOOST_TEST(report.owners.size() == 3U);
    BOOST_TEST(report.paths.empty());
    options.top = "no_such_cell";
    BOOST_TEST(holds(failure(options), "no structure 'no_such_cell' (--top)"));
}

BOOST_AUTO_TEST_CASE(net_among_the_supplies_fails) {
    BOOST_TEST(holds(failure(options_for(case_gds("clean"), {"vdd", "VDD_ADD"})), "is also a --supply"));
}

// a bar of VDD_ADD and one of vdd, joined by as many bridges as asked for
BOOST_AUTO_TEST_CASE(limit_by_count) {
    auto bars = [](int bridges) {
        gds::Library library;
        library.name = "bars";
        gds::Structure top;
        top.name = "bars";
        const LayerNumber metal3 = kit_rules().layer("Metal3.drawing");
        const LayerNumber text = kit_rules().layer("Metal3.text");
        auto bar = [&](Coord x0, Coord y0, Coord x1, Coord y1) {
            top.boundaries.push_back({metal3.layer, metal3.datatype, {{x0, y0}, {x1, y0}, {x1, y1}, {x0, y1}}});
        };
        const Coord length = 1000 * static_cast<Coord>(bridges);
        bar(0, 0, length, 500);
        bar(0, 1500, length, 2000);
        for (Coord x = 0; x < length; x += 1000) bar(x, 500, x + 500, 1500);
        top.texts.push_back({text.layer, text.datatype, "VDD_ADD", {100, 100}});
        top.texts.push_back({text.layer, text.datatype, "vdd", {100, 1900}});
        library.structures.push_back(top);
        const fs::path path = scratch() / ("bars_" + std::to_string(bridges) + ".gds");
        gds::write(library, path);
        return options_for(path, {"vdd"});
    };
    const auto report = ring::check(bars(static_cast<int>(ring::max_paths)), kit_rules());
    BOOST_TEST(report.paths.size() == ring::max_paths);
    BOOST_TEST(holds(failure(bars(static_cast<int>(ring::max_paths) + 1)), "more than 10000 paths"));
}

// --write DIR writes every case's GDS for tests/ring/compare_ring.py
int main(int argc, char* argv[]) {
    if (argc >= 2 && std::string(argv[1]) == "--write") {
        if (argc != 3) {
            std::cerr << "usage: " << argv[0] << " --write DIR\n";
            return 2;
        }
        try {
            return write_cases(argv[2]);
        } catch (const std::exception& e) {
            std::cerr << argv[0] << ": " << e.what() << '\n';
            return 1;
        }
    }
    return boost::unit_test::unit_test_main(&init_unit_test, argc, argv);
}
