#define BOOST_TEST_MODULE compact
#include <boost/test/unit_test.hpp>

#include <algorithm>
#include <cstdlib>

#include "compact/compact.hpp"

using namespace weftpad;
using namespace weftpad::compact;

namespace {

std::string cases(const std::string& name) { return std::string(WEFTPAD_CASES) + "/" + name; }

const Rules& kit() {
    static Rules rules = Rules::load(KitFiles::under(WEFTPAD_KIT_ROOT));
    return rules;
}

RowTemplate row() {
    const char* path = std::getenv("WEFTPAD_ROW_TEMPLATE");
    BOOST_REQUIRE_MESSAGE(path, "WEFTPAD_ROW_TEMPLATE names the row template that scripts/row_template.py writes");
    return RowTemplate::read(path);
}

}  // namespace

BOOST_AUTO_TEST_CASE(facing_positions_sit_at_the_gap) {
    ConstraintGraph graph;
    int left = graph.add("left strap");
    int right = graph.add("right strap");
    graph.arc(graph.origin(), left, 90, "half a space from the edge");
    graph.arc(left, right, kit().length("M1_b"), "M1_b");
    auto x = graph.solve();
    BOOST_TEST(x[left] == 90);
    BOOST_TEST(x[right] - x[left] == 180);
}

BOOST_AUTO_TEST_CASE(the_longest_of_two_paths_wins, *boost::unit_test::tolerance(0)) {
    for (bool swap : {false, true}) {
        ConstraintGraph graph;
        int a = graph.add("a");
        int b = graph.add("b");
        int c = graph.add("c");
        graph.arc(a, c, swap ? 300 : 500, "short or long");
        graph.arc(a, b, 100, "step");
        graph.arc(b, c, swap ? 500 : 300, "long or short");
        auto x = graph.solve();
        BOOST_TEST(x[c] == (swap ? 600 : 500));
    }
}

BOOST_AUTO_TEST_CASE(a_cycle_is_reported_with_its_arcs) {
    ConstraintGraph graph;
    int a = graph.add("column 3");
    int b = graph.add("column 4");
    graph.arc(a, b, 300, "contact to gate");
    graph.equal(a, b, 200, "pair on adjacent tracks");
    try {
        graph.solve();
        BOOST_FAIL("a positive cycle was solved");
    } catch (const CycleError& e) {
        std::string what = e.what();
        BOOST_TEST(what.find("column 3 -> column 4") != std::string::npos, what);
        BOOST_TEST(what.find("column 4 -> column 3") != std::string::npos, what);
    }
}

BOOST_AUTO_TEST_CASE(inverter_gate_sits_at_the_contact_spacing) {
    auto cell = stick::parse_file(cases("stick/inverter.stick"));
    auto result = compact::compact(cell, kit(), row());
    Coord gap = result.column_x[2] - result.column_x[1];
    Coord rule = kit().length("Cnt_a") / 2 + kit().length("Cnt_f") + 130 / 2;
    BOOST_TEST(gap == rule);
    BOOST_TEST(result.layout.width % kit().row().site_width == 0);
    BOOST_TEST(result.layout.height == kit().row().row_height);

    // the pin columns sit on Metal2 tracks
    BOOST_TEST(result.column_x[0] % kit().row().metal2_pitch == 0);
    BOOST_TEST(result.column_x[4] % kit().row().metal2_pitch == 0);
}

BOOST_AUTO_TEST_CASE(pairs_sit_on_adjacent_tracks_true_rail_first) {
    auto cell = stick::parse_file(std::string(WEFTPAD_SOURCE_DIR) + "/cells/wp_dxor2_1/wp_dxor2_1.stick");
    auto result = compact::compact(cell, kit(), row());
    for (const auto& pair : cell.pairs) {
        Coord t = 0, f = 0;
        for (std::size_t c = 0; c < cell.columns.size(); ++c) {
            if (cell.columns[c].pin == pair.true_rail) t = result.column_x[c];
            if (cell.columns[c].pin == pair.complement) f = result.column_x[c];
        }
        BOOST_TEST(f - t == kit().row().metal2_pitch, pair.true_rail);
    }
}

BOOST_AUTO_TEST_CASE(crossed_straps_are_a_cycle) {
    auto cell = stick::parse_file(cases("compact/crossed_lanes.stick"));
    std::vector<SlotKind> slots(6, SlotKind::channel);
    try {
        assign_lanes(cell, slots);
        BOOST_FAIL("crossed straps were stacked");
    } catch (const LayoutError& e) {
        std::string what = e.what();
        BOOST_TEST(what.find("can't be stacked") != std::string::npos, what);
        BOOST_TEST(what.find("X above Y") != std::string::npos, what);
        BOOST_TEST(what.find(" above X") != std::string::npos, what);
    }
}

BOOST_AUTO_TEST_CASE(too_few_slots_fail) {
    auto cell = stick::parse_file(cases("stick/inverter.stick"));
    std::vector<SlotKind> none;
    BOOST_CHECK_THROW(assign_lanes(cell, none), LayoutError);
}

BOOST_AUTO_TEST_CASE(missing_row_template_fails) {
    BOOST_CHECK_THROW(RowTemplate::read(cases("compact/no_such_template.txt")), TemplateError);
}

BOOST_AUTO_TEST_CASE(faults_of_a_stick_are_reported) {
    const std::vector<std::pair<std::string, std::string>> faults = {
        {"compact/wide_nmos.stick", "don't fit under the well"},
        {"compact/stray_wire.stick", "net Z has no terminal"},
        {"compact/metal2_jog.stick", "a jog joins two Metal1 lanes"},
    };
    for (const auto& [file, words] : faults) {
        auto cell = stick::parse_file(cases(file));
        try {
            compact::compact(cell, kit(), row());
            BOOST_ERROR(file + " was drawn");
        } catch (const LayoutError& e) {
            std::string what = e.what();
            BOOST_TEST(what.find(words) != std::string::npos, what);
        }
    }
}
