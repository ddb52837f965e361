#define BOOST_TEST_MODULE pairs
#include <boost/test/unit_test.hpp>

#include <sstream>
#include <string>
#include <vector>

#include "pairs/design.hpp"
#include "pairs/library.hpp"
#include "pairs/measure.hpp"
#include "pairs/tokens.hpp"

using namespace weftpad::pairs;

namespace {

std::string cases(const std::string& name) { return std::string(WEFTPAD_CASES) + "/pairs/" + name; }

Library case_library() {
    Library library;
    library.read(cases("tech.lef"));
    library.read(cases("cells.lef"));
    return library;
}

Library kit_library() {
    const std::string lef = std::string(WEFTPAD_KIT_ROOT) + "/libs.ref/sg13g2_stdcell/lef/";
    const std::string views = std::string(WEFTPAD_SOURCE_DIR) + "/views/lef/";
    Library library;
    library.read(lef + "sg13g2_tech.lef");
    library.read(lef + "sg13g2_stdcell.lef");
    for (const char* cell : {"wp_gpn_1", "wp_cla4_1", "wp_dxor2_1"}) library.read(views + cell + ".lef");
    return library;
}

Report measured(const std::string& name) {
    Library library = case_library();
    return measure(read_design(cases(name), library));
}

// what() of the ReadError that reading and measuring the case throws
std::string error_of(const std::string& name) {
    try {
        measured(name);
    } catch (const ReadError& e) {
        return e.what();
    }
    return "";
}

std::string table_of(const Report& report) {
    std::ostringstream out;
    write_table(report, out);
    return out.str();
}

bool has(const std::string& text, const std::string& part) { return text.find(part) != std::string::npos; }

}  // namespace

BOOST_AUTO_TEST_CASE(difference_one_unit_past_the_bound) {
    Report report = measured("bound_past.def");
    BOOST_REQUIRE_EQUAL(report.rows.size(), 1u);
    BOOST_TEST(report.units == 1000);
    BOOST_TEST(report.rows[0].true_length == 18000.0);
    BOOST_TEST(report.rows[0].complement_length == 16999.0);
    BOOST_TEST(report.rows[0].difference() == 1001.0);
    BOOST_TEST(has(table_of(report), "max_diff_um = 1.001\n"));
}

BOOST_AUTO_TEST_CASE(difference_at_the_bound) {
    Report report = measured("bound_at.def");
    BOOST_REQUIRE_EQUAL(report.rows.size(), 1u);
    BOOST_TEST(report.rows[0].difference() == 1000.0);
    BOOST_TEST(has(table_of(report), "max_diff_um = 1.000\n"));
}

BOOST_AUTO_TEST_CASE(greatest_difference_first_in_the_file) {
    Report report = measured("greater_first.def");
    BOOST_REQUIRE_EQUAL(report.rows.size(), 2u);
    BOOST_TEST(report.rows[0].driver == "d0");
    BOOST_TEST(report.rows[0].difference() == 700.0);
    BOOST_TEST(report.rows[1].difference() == 400.0);
    BOOST_TEST(report.greatest() == 0u);
    BOOST_TEST(has(table_of(report), "max_diff_um = 0.700\n"));
}

BOOST_AUTO_TEST_CASE(greatest_difference_second_in_the_file) {
    Report report = measured("greater_second.def");
    BOOST_REQUIRE_EQUAL(report.rows.size(), 2u);
    BOOST_TEST(report.rows[1].driver == "d1");
    BOOST_TEST(report.rows[0].difference() == 400.0);
    BOOST_TEST(report.rows[1].difference() == 700.0);
    BOOST_TEST(report.greatest() == 1u);
    BOOST_TEST(has(table_of(report), "max_diff_um = 0.700\n"));
}

BOOST_AUTO_TEST_CASE(table_columns) {
    std::istringstream table(table_of(measured("greater_second.def")));
    std::vector<std::vector<std::string>> lines;
    std::string line;
    while (std::getline(table, line)) {
        std::istringstream words(line);
        std::vector<std::string> fields;
        std::string word;
        while (words >> word) fields.push_back(word);
        lines.push_back(fields);
    }
    BOOST_REQUIRE_EQUAL(lines.size(), 4u);
    BOOST_TEST(lines[0] == (std::vector<std::string>{"driver", "pins", "load", "load_pins", "true_um", "complement_um",
                                                     "diff_um"}));
    BOOST_TEST(lines[1] == (std::vector<std::string>{"d0", "X/X_N", "l0", "A/A_N", "18.000", "17.600", "0.400"}));
    BOOST_TEST(lines[2] == (std::vector<std::string>{"d1", "X/X_N", "l1", "A/A_N", "18.000", "17.300", "0.700"}));
    BOOST_TEST(lines[3] == (std::vector<std::string>{"max_diff_um", "=", "0.700"}));
}

BOOST_AUTO_TEST_CASE(worked_case_from_its_segments) {
    Report report = measured("worked.def");

    // true wire from d0 X to l0 A:
    //   Metal2 (500 2000) to (500 6000)      4000
    //   Metal1 (500 6000) to (11500 6000)   11000, from the via's T junction on the run that starts at x = 0
    //   Metal2 (11500 6000) to (11500 2000)  4000
    const double true_length = (6000 - 2000) + (11500 - 500) + (6000 - 2000);
    // complement wire from d0 X_N to l0 A_N:
    //   Metal2 (1500 2000) to (1500 5000)    3000
    //   Metal1 (1500 5000) to (10500 5000)   9000
    //   Metal2 (10500 5000) to (10500 2000)  3000
    const double complement_length = (5000 - 2000) + (10500 - 1500) + (5000 - 2000);

    // s0 takes only the true wire, so l0 is the one row
    BOOST_REQUIRE_EQUAL(report.rows.size(), 1u);
    const Row& row = report.rows[0];
    BOOST_TEST(row.load == "l0");
    BOOST_TEST(row.load_pins.true_pin == "A");
    BOOST_TEST(row.load_pins.complement_pin == "A_N");
    BOOST_TEST(row.true_length == true_length);
    BOOST_TEST(row.complement_length == complement_length);
    BOOST_TEST(row.difference() == 4000.0);
    BOOST_TEST(has(table_of(report), "max_diff_um = 4.000\n"));
}

BOOST_AUTO_TEST_CASE(branch_through_a_t_junction_and_the_def_vias) {
    Library library = case_library();
    Design design = read_design(cases("worked.def"), library);
    const Net& x = design.nets[design.net_index.at("x")];

    // Metal2 up 4000, Metal1 from the rise at x = 500 to the branch at x = 5500, where via12_shapes stands
    // on the run's interior, then Metal2 from 6000 to 9000 into s0's pin through via12_rule
    const double branch = (6000 - 2000) + (5500 - 500) + (9000 - 6000);
    BOOST_TEST(wired_length(design, x, {"d0", "X", 0}, {"s0", "A", 0}) == branch);

    BOOST_REQUIRE_EQUAL(x.vias.size(), 6u);
    BOOST_TEST(x.vias[4].name == "via12_shapes");
    BOOST_TEST(x.vias[4].from_layer == "Metal1");
    BOOST_TEST(x.vias[4].to_layer == "Metal2");
    BOOST_TEST(x.vias[5].name == "via12_rule");
    BOOST_TEST(x.vias[5].to_layer == "Metal1");
}

BOOST_AUTO_TEST_CASE(crossing_of_one_layer_joins) {
    Report report = measured("crossing.def");
    BOOST_REQUIRE_EQUAL(report.rows.size(), 1u);

    // Metal2 from the pin to the crossing at y = 6000, the run to x = 10500, then down to the load; the rise
    // above the crossing, up to 7000, and the run's start at x = 0 are stubs
    BOOST_TEST(report.rows[0].true_length == (6000 - 2000) + (10500 - 500) + (6000 - 2000));
}

BOOST_AUTO_TEST_CASE(flipped_components_place_their_pins) {
    Library library = case_library();
    Design design = read_design(cases("worked.def"), library);

    // l0 is FN at x = 10000 in a 2 um cell: A at 0.4 to 0.6 um lands at 10000 + 2000 - 600 to 10000 + 2000 - 400
    const Component& load = *design.component("l0");
    BOOST_TEST((load.orientation == Orientation::FN));
    Box a = place(load.macro->pin("A")->shapes[0].rect, *load.macro, load.at, load.orientation, design.units);
    BOOST_TEST(a.x0 == 11400);
    BOOST_TEST(a.x1 == 11600);
    BOOST_TEST(a.y0 == 1000);
    BOOST_TEST(a.y1 == 3000);

    // s0 is FS at y = 8000 in a 4 um cell: A at 2.5 to 3.5 um lands at 8000 + 4000 - 3500 to 8000 + 4000 - 2500
    const Component& single = *design.component("s0");
    BOOST_TEST((single.orientation == Orientation::FS));
    Box b = place(single.macro->pin("A")->shapes[0].rect, *single.macro, single.at, single.orientation, design.units);
    BOOST_TEST(b.x0 == 5400);
    BOOST_TEST(b.x1 == 5600);
    BOOST_TEST(b.y0 == 8500);
    BOOST_TEST(b.y1 == 9500);
}

BOOST_AUTO_TEST_CASE(every_orientation) {
    Macro cell;
    cell.width = 2;
    cell.height = 4;
    MicronRect rect{0.2, 0.5, 0.6, 1.5};
    const Spot at{10000, 20000};

    struct Expected {
        Orientation orientation;
        Box box;
    };
    // x' and y' of the rotated or mirrored cell, whose lower left corner is the location
    const std::vector<Expected> expected = {
        {Orientation::N, {200, 500, 600, 1500}},      // x, y
        {Orientation::S, {1400, 2500, 1800, 3500}},   // 2000 - x, 4000 - y
        {Orientation::W, {2500, 200, 3500, 600}},     // 4000 - y, x
        {Orientation::E, {500, 1400, 1500, 1800}},    // y, 2000 - x
        {Orientation::FN, {1400, 500, 1800, 1500}},   // 2000 - x, y
        {Orientation::FS, {200, 2500, 600, 3500}},    // x, 4000 - y
        {Orientation::FW, {500, 200, 1500, 600}},     // y, x
        {Orientation::FE, {2500, 1400, 3500, 1800}},  // 4000 - y, 2000 - x
    };
    for (const auto& e : expected) {
        Box placed = place(rect, cell, at, e.orientation, 1000);
        BOOST_TEST(placed.x0 == at.x + e.box.x0);
        BOOST_TEST(placed.y0 == at.y + e.box.y0);
        BOOST_TEST(placed.x1 == at.x + e.box.x1);
        BOOST_TEST(placed.y1 == at.y + e.box.y1);
    }

    // an ORIGIN moves the LEF shapes before they are placed
    cell.origin_x = 0.1;
    cell.origin_y = 0.2;
    Box moved = place(rect, cell, at, Orientation::N, 1000);
    BOOST_TEST(moved.x0 == at.x + 300);
    BOOST_TEST(moved.y0 == at.y + 700);
}

BOOST_AUTO_TEST_CASE(missing_def_fails) {
    BOOST_TEST(has(error_of("no_such_file.def"), "no_such_file.def: cannot open"));
}

BOOST_AUTO_TEST_CASE(garbled_def_fails) {
    BOOST_TEST(has(error_of("garbled.def"), "garbled.def:11: expected an integer but found ')'"));
}

BOOST_AUTO_TEST_CASE(unknown_macro_fails) {
    BOOST_TEST(has(error_of("unknown_macro.def"), "unknown_macro.def:11: component l0 uses the unknown macro no_such_load"));
}

BOOST_AUTO_TEST_CASE(unknown_pin_fails) {
    BOOST_TEST(has(error_of("unknown_pin.def"), "unknown_pin.def:15: unknown pin B of l0, macro pair_load"));
}

BOOST_AUTO_TEST_CASE(unreached_pin_fails) {
    BOOST_TEST(has(error_of("unreached_pin.def"), "unreached_pin.def:17: pin l0 A_N is not reached by the wiring of net x_n"));
}

BOOST_AUTO_TEST_CASE(a_path_through_the_metal_of_a_pin) {
    Report report = measured("through_pin.def");
    BOOST_REQUIRE_EQUAL(report.rows.size(), 1u);

    // true wire: Metal1 500 to 5500 at y 3000 into s0's pin, through the pin from y 3000 to 2600, and
    // Metal1 5500 to 10500 at y 2600 into l0's pin
    BOOST_TEST(report.rows[0].true_length == (5500 - 500) + (3000 - 2600) + (10500 - 5500));
    // complement wire: Metal2 2000 to 500, 1500 to 11500, and 500 to 2000
    BOOST_TEST(report.rows[0].complement_length == (2000 - 500) + (11500 - 1500) + (2000 - 500));
}

BOOST_AUTO_TEST_CASE(wiring_that_does_not_join_fails) {
    BOOST_TEST(has(error_of("wiring_gap.def"), "wiring_gap.def:15: the wiring of net x does not join d0 X to l0 A"));
}

BOOST_AUTO_TEST_CASE(unrouted_net_of_a_pair_fails) {
    BOOST_TEST(has(error_of("unrouted.def"), "unrouted.def:17: net x_n of pair d0 X/X_N is not routed"));
}

BOOST_AUTO_TEST_CASE(design_without_shared_load_fails) {
    BOOST_TEST(has(error_of("no_shared_load.def"), "no_shared_load.def: no pair has a load that both of its wires reach"));
}

BOOST_AUTO_TEST_CASE(missing_and_garbled_lef_fail) {
    Library library;
    BOOST_CHECK_EXCEPTION(library.read(cases("no_such_file.lef")), ReadError,
                          [](const ReadError& e) { return has(e.what(), "no_such_file.lef: cannot open"); });
    BOOST_CHECK_EXCEPTION(library.read(cases("garbled.lef")), ReadError,
                          [](const ReadError& e) { return has(e.what(), "garbled.lef:7: expected a number but found ';'"); });
}

BOOST_AUTO_TEST_CASE(macro_defined_twice_fails) {
    Library library = case_library();
    BOOST_CHECK_EXCEPTION(library.read(cases("cells.lef")), ReadError,
                          [](const ReadError& e) { return has(e.what(), "macro pair_driver is defined a second time"); });
}

BOOST_AUTO_TEST_CASE(pairs_are_two_outputs) {
    Library library = case_library();
    auto driver = rail_pairs(*library.macro("pair_driver"));
    BOOST_REQUIRE_EQUAL(driver.size(), 1u);
    BOOST_TEST(driver[0].true_pin == "X");
    BOOST_TEST(driver[0].complement_pin == "X_N");
    BOOST_TEST(rail_pairs(*library.macro("half_driver")).empty());
    BOOST_TEST(rail_pairs(*library.macro("pair_load")).empty());
}

BOOST_AUTO_TEST_CASE(kit_and_library_lef) {
    Library library = kit_library();
    BOOST_TEST(library.routing_layer("Metal1"));
    BOOST_TEST(!library.routing_layer("Via1"));
    BOOST_TEST(library.via("Via1_XX")->layers == (std::vector<std::string>{"Metal1", "Via1", "Metal2"}));

    auto names = [&](const std::string& macro) {
        std::vector<std::string> found;
        for (const auto& p : rail_pairs(*library.macro(macro))) found.push_back(p.true_pin + "/" + p.complement_pin);
        return found;
    };
    BOOST_TEST(names("sg13g2_dfrbp_1") == (std::vector<std::string>{"Q/Q_N"}));
    BOOST_TEST(names("wp_gpn_1") == (std::vector<std::string>{"P/P_N"}));
    BOOST_TEST(names("wp_dxor2_1") == (std::vector<std::string>{"S/S_N"}));
    BOOST_TEST(names("wp_cla4_1") == (std::vector<std::string>{"C1/C1_N", "C2/C2_N", "C3/C3_N", "C4/C4_N"}));
}

BOOST_AUTO_TEST_CASE(kit_flip_flop_drives_the_generator) {
    Library library = kit_library();
    Report report = measure(read_design(cases("kit_cells.def"), library));
    BOOST_REQUIRE_EQUAL(report.rows.size(), 1u);

    // Q: Metal2 2500 to 4500, Metal1 13450 to 22960, Metal2 4500 to 1900
    BOOST_TEST(report.rows[0].true_length == (4500 - 2500) + (22960 - 13450) + (4500 - 1900));
    // Q_N: Metal2 2000 to 4000, Metal1 11530 to 27440, Metal2 4000 to 2310
    BOOST_TEST(report.rows[0].complement_length == (4000 - 2000) + (27440 - 11530) + (4000 - 2310));
    BOOST_TEST(has(table_of(report), "max_diff_um = 5.490\n"));
}

BOOST_AUTO_TEST_CASE(microns_show_one_def_unit) {
    BOOST_TEST(microns(1001, 1000) == "1.001");
    BOOST_TEST(microns(1, 2000) == "0.0005");
    BOOST_TEST(microns(5, 100) == "0.05");
}
