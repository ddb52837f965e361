#define BOOST_TEST_MODULE compact
#include <boost/test/unit_test.hpp>

#include <algorithm>
#include <cmath>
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

BOOST_AUTO_TEST_CASE(a_metal2_lane_leaves_a_metal1_pin_free) {
    auto slot_of = [](const std::vector<Lane>& lanes, const std::string& net) {
        for (const auto& lane : lanes)
            if (lane.net == net) return lane.slot;
        BOOST_FAIL("no lane for " + net);
        return -1;
    };
    auto any_slot = [](const Lane&) { return true; };
    LaneOptions stacked;
    stacked.stacked = true;

    // Y is a pin in the first cell, under the span of A
    auto pin = stick::parse_file(cases("compact/pin_under_metal2.stick"));
    auto lanes = assign_lanes(pin, 4, any_slot, stacked);
    BOOST_TEST(slot_of(lanes, "A") != slot_of(lanes, "Y"));

    auto net = stick::parse_file(cases("compact/net_under_metal2.stick"));
    lanes = assign_lanes(net, 4, any_slot, stacked);
    BOOST_TEST(slot_of(lanes, "A") == slot_of(lanes, "Y"));

    // the lane of A ends in the column next to the pin, and then two columns before it
    auto beside = stick::parse_file(cases("compact/pin_beside_metal2.stick"));
    lanes = assign_lanes(beside, 4, any_slot, stacked);
    BOOST_TEST(slot_of(lanes, "A") != slot_of(lanes, "Y"));

    auto apart = stick::parse_file(cases("compact/pin_two_columns_from_metal2.stick"));
    lanes = assign_lanes(apart, 4, any_slot, stacked);
    BOOST_TEST(slot_of(lanes, "A") == slot_of(lanes, "Y"));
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

namespace {

int column_of(const stick::Cell& cell, const std::string& what) {
    for (std::size_t c = 0; c < cell.columns.size(); ++c) {
        const auto& column = cell.columns[c];
        if (column.n.device == what || column.n.net == what) return static_cast<int>(c);
    }
    BOOST_FAIL("no nmos column holds " + what);
    return -1;
}

// the height of the diffusion drawn at x, from the merged Activ shapes
Coord diffusion_height(const CellLayout& layout, Coord x, Coord below) {
    Coord top = 0, bottom = 0;
    bool found = false;
    for (const auto& p : layout.polygons) {
        if (p.layer != "Activ.drawing") continue;
        for (std::size_t k = 0; k < p.points.size(); ++k) {
            const auto& a = p.points[k];
            const auto& b = p.points[(k + 1) % p.points.size()];
            if (a.y != b.y || std::min(a.x, b.x) > x || std::max(a.x, b.x) < x || a.y >= below) continue;
            if (a.y < 300) continue;  // the substrate tap under the rail
            if (!found) top = bottom = a.y;
            top = std::max(top, a.y);
            bottom = std::min(bottom, a.y);
            found = true;
        }
    }
    BOOST_REQUIRE(found);
    return top - bottom;
}

}  // namespace

BOOST_AUTO_TEST_CASE(a_contact_steps_from_a_wide_gate_to_a_narrow_one) {
    const Coord cont = kit().length("Cnt_a");
    const Coord stepped = std::max(kit().length("Cnt_f"), kit().length("Gat_d") + kit().length("Cnt_c"));
    const Coord middle = kit().row().row_height / 2;
    for (const char* name : {"compact/contact_step.stick", "compact/contact_step_reversed.stick"}) {
        auto cell = stick::parse_file(cases(name));
        auto result = compact::compact(cell, kit(), row());
        int a = column_of(cell, "MA"), z = column_of(cell, "Z"), b = column_of(cell, "MB");
        bool a_wide = cell.device("MA")->width > cell.device("MB")->width;
        Coord narrow_gap = a_wide ? result.column_x[b] - result.column_x[z] : result.column_x[z] - result.column_x[a];
        BOOST_TEST(narrow_gap >= cont / 2 + stepped + 65, name);

        // each gate sees its own width, and the contact between them the wider
        BOOST_TEST(diffusion_height(result.layout, result.column_x[a], middle) == cell.device("MA")->width, name);
        BOOST_TEST(diffusion_height(result.layout, result.column_x[b], middle) == cell.device("MB")->width, name);
        BOOST_TEST(diffusion_height(result.layout, result.column_x[z], middle) == 600, name);

        // the step keeps Gat_d from the narrow gate's poly
        Coord narrow_x = result.column_x[a_wide ? b : a];
        Coord step = result.column_x[z] + (a_wide ? 1 : -1) * (cont / 2 + kit().length("Cnt_c"));
        BOOST_TEST(diffusion_height(result.layout, step + (a_wide ? 1 : -1) * 5, middle) == 350, name);
        BOOST_TEST(std::abs(step - narrow_x) - 65 >= kit().length("Gat_d"), name);
    }
}

BOOST_AUTO_TEST_CASE(shared_diffusion_steps_with_gat_d_and_act_c) {
    const Coord middle = kit().row().row_height / 2;
    for (const char* name : {"compact/diffusion_step.stick", "compact/diffusion_step_reversed.stick"}) {
        auto cell = stick::parse_file(cases(name));
        auto result = compact::compact(cell, kit(), row());
        int a = column_of(cell, "MA"), x = column_of(cell, "x"), b = column_of(cell, "MB");
        bool a_wide = cell.device("MA")->width > cell.device("MB")->width;
        Coord to_wide = a_wide ? result.column_x[x] - result.column_x[a] : result.column_x[b] - result.column_x[x];
        Coord to_narrow = a_wide ? result.column_x[b] - result.column_x[x] : result.column_x[x] - result.column_x[a];
        BOOST_TEST(to_wide - 65 >= kit().length("Act_c"), name);
        BOOST_TEST(to_narrow - 65 >= kit().length("Gat_d"), name);
        BOOST_TEST(diffusion_height(result.layout, result.column_x[a], middle) == cell.device("MA")->width, name);
        BOOST_TEST(diffusion_height(result.layout, result.column_x[b], middle) == cell.device("MB")->width, name);
    }
}

BOOST_AUTO_TEST_CASE(a_gate_contact_clears_the_wide_diffusion_below_it) {
    auto cell = stick::parse_file(cases("compact/wide_input.stick"));
    auto result = compact::compact(cell, kit(), row());
    Coord y = 0;
    for (const auto& lane : result.lanes)
        if (lane.net == "A") y = result.slot_y[lane.slot];
    int gate = column_of(cell, "MN");
    Coord middle = kit().row().row_height / 2;
    Coord diffusion_top = 0;
    for (const auto& p : result.layout.polygons)
        if (p.layer == "Activ.drawing")
            for (const auto& point : p.points)
                if (point.y < middle && std::abs(point.x - result.column_x[gate]) < 500) diffusion_top = std::max(diffusion_top, point.y);
    Coord head = std::max(kit().length("Cnt_a") / 2 + kit().length("Cnt_d") + kit().length("Gat_d"),
                          kit().length("Cnt_a") / 2 + kit().length("Cnt_e"));
    BOOST_TEST(y - diffusion_top >= head);

    // the narrow devices of the sum gate leave its lowest channel lane well below this one
    BOOST_TEST(diffusion_top - 800 > 0);
}

BOOST_AUTO_TEST_CASE(neighbouring_metal2_gate_pads_join) {
    auto cell = stick::parse_file(cases("compact/metal2_gates.stick"));
    auto result = compact::compact(cell, kit(), row());
    int first = column_of(cell, "MN1"), second = column_of(cell, "MN2");
    Coord lane = (std::max(kit().length("Cnt_a"), kit().length("V1_a") + 2 * kit().length("V1_c")) + 9) / 10 * 10;
    Coord least = (static_cast<Coord>(std::ceil(kit().area("M1_d") / lane / 2)) + 4) / 5 * 5;
    BOOST_TEST(result.column_x[second] - result.column_x[first] < 2 * least + kit().length("M1_b"));

    // one Metal1 shape holds both pads
    int holding = 0;
    for (const auto& p : result.layout.polygons) {
        if (p.layer != "Metal1.drawing") continue;
        Coord x0 = p.points[0].x, x1 = p.points[0].x;
        for (const auto& point : p.points) {
            x0 = std::min(x0, point.x);
            x1 = std::max(x1, point.x);
        }
        if (x0 < result.column_x[first] && x1 > result.column_x[second] && x1 - x0 < 2000) ++holding;
    }
    BOOST_TEST(holding == 1);
}

BOOST_AUTO_TEST_CASE(the_widest_path_names_its_arcs_and_their_slack) {
    ConstraintGraph graph;
    int a = graph.add("a");
    int b = graph.add("b");
    int c = graph.add("c");
    graph.arc(graph.origin(), a, 100, "start");
    graph.arc(a, b, 200, "ab");
    graph.arc(a, c, 250, "ac");
    graph.arc(b, c, 100, "bc");
    graph.arc(graph.origin(), c, 430, "on a track");
    auto x = graph.solve();
    auto path = graph.tight_path(x, c);
    BOOST_REQUIRE(path.size() == 3);
    BOOST_TEST(path[0].find("(start)") != std::string::npos, path[0]);
    BOOST_TEST(path[1].find("(ab)") != std::string::npos, path[1]);
    BOOST_TEST(path[2].find("(bc), 30 nm more") != std::string::npos, path[2]);
}

BOOST_AUTO_TEST_CASE(every_cell_keeps_its_pairs_on_adjacent_tracks) {
    for (const char* name : {"wp_gpn_1", "wp_cla4_1", "wp_dxor2_1"}) {
        auto cell = stick::parse_file(std::string(WEFTPAD_SOURCE_DIR) + "/cells/" + name + "/" + name + ".stick");
        auto result = compact::compact(cell, kit(), row());
        BOOST_TEST(result.layout.width % kit().row().site_width == 0, name);
        for (const auto& pair : cell.pairs) {
            Coord t = -1, f = -1;
            for (std::size_t c = 0; c < cell.columns.size(); ++c) {
                if (cell.columns[c].pin == pair.true_rail) t = result.column_x[c];
                if (cell.columns[c].pin == pair.complement) f = result.column_x[c];
            }
            BOOST_TEST(f - t == kit().row().metal2_pitch, std::string(name) + " " + pair.true_rail);
        }
    }
}
