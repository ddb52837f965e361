#define BOOST_TEST_MODULE count
#include <boost/test/unit_test.hpp>

#include <fstream>
#include <sstream>
#include <string>
#include <vector>

#include "count/count.hpp"

using namespace weftpad::count;

namespace {

std::string cases(const std::string& name) { return std::string(WEFTPAD_CASES) + "/count/" + name; }

Subcircuit only_cell(const std::string& name) {
    Netlist netlist = parse_file(cases(name));
    BOOST_REQUIRE_EQUAL(netlist.subcircuits.size(), 1u);
    return netlist.subcircuits.front();
}

// what() of the NetlistError that reading the case throws
std::string error_of_case(const std::string& name) {
    try {
        parse_file(cases(name));
    } catch (const NetlistError& e) {
        return e.what();
    }
    return "";
}

std::string error_of(const std::string& text) {
    std::istringstream in(text);
    try {
        parse(in, "case.cdl");
    } catch (const NetlistError& e) {
        return e.what();
    }
    return "";
}

bool has(const std::string& text, const std::string& part) { return text.find(part) != std::string::npos; }

}  // namespace

BOOST_AUTO_TEST_CASE(domino_node_counts_follow_its_lines) {
    Subcircuit cell = only_cell("domino_node.cdl");

    // every transistor line of the case begins with M, and no two of them are in parallel
    std::ifstream in(cases("domino_node.cdl"));
    std::string line;
    int transistor_lines = 0;
    while (std::getline(in, line))
        if (!line.empty() && line[0] == 'M') ++transistor_lines;
    BOOST_REQUIRE_EQUAL(transistor_lines, 6);

    // MK is the one keeper, from VDD to X and gated by Y, the output of the inverter MN and MI on X.
    // MP also runs from VDD to X, but CLK gates it.
    Counts counts = count(cell);
    BOOST_TEST(counts.written == transistor_lines);
    BOOST_TEST(counts.merged == transistor_lines);
    BOOST_TEST(counts.keepers == 1);
    BOOST_TEST(counts.without_keepers() == transistor_lines - 1);
    BOOST_TEST(keepers(cell) == std::vector<std::string>{"MK"});
}

BOOST_AUTO_TEST_CASE(continuations_and_comments_are_read) {
    Subcircuit cell = only_cell("domino_node.cdl");
    BOOST_TEST(cell.name == "domino_node");
    BOOST_TEST(cell.ports == (std::vector<std::string>{"clk", "a", "y", "vdd", "vss"}));
    BOOST_TEST(cell.bidirectional == (std::vector<std::string>{"vdd", "vss"}));
    BOOST_REQUIRE_EQUAL(cell.transistors.size(), 6u);
    const Transistor& evaluate = cell.transistors[1];
    BOOST_TEST(evaluate.name == "MA");
    BOOST_TEST(evaluate.line == 9);
    BOOST_TEST(evaluate.drain == "x");
    BOOST_TEST(evaluate.source == "f");
    const Transistor& keeper = cell.transistors[3];
    BOOST_TEST(keeper.name == "MK");
    BOOST_TEST(keeper.line == 14);
    BOOST_TEST((keeper.type == Channel::pmos));
}

BOOST_AUTO_TEST_CASE(parallel_fingers_merge_and_other_gates_do_not) {
    Subcircuit cell = only_cell("fingers.spice");

    // X0 and X1 are one device, written with source and drain swapped; X2 and X3 lie on the same nets with other gates
    auto devices = merge_fingers(cell.transistors);
    BOOST_REQUIRE_EQUAL(devices.size(), 3u);
    BOOST_TEST(devices[0].first.name == "X0");
    BOOST_TEST(devices[0].fingers == 2);
    BOOST_TEST(devices[1].fingers == 1);
    BOOST_TEST(devices[2].fingers == 1);

    Counts counts = count(cell);
    BOOST_TEST(counts.written == 4);
    BOOST_TEST(counts.merged == 3);
    BOOST_TEST(counts.keepers == 0);
    BOOST_TEST(counts.without_keepers() == 3);
}

BOOST_AUTO_TEST_CASE(supplies_default_to_vdd_and_vss) {
    Subcircuit cell = only_cell("fingers.spice");
    BOOST_TEST(cell.bidirectional.empty());
    BOOST_TEST(supply_nets(cell) == (std::set<std::string>{"vdd", "vss"}));
}

BOOST_AUTO_TEST_CASE(pull_up_gated_by_another_inverter_is_no_keeper) {
    Subcircuit cell = only_cell("crossed_feedback.cdl");
    BOOST_TEST(keepers(cell).empty());
    Counts counts = count(cell);
    BOOST_TEST(counts.written == 9);
    BOOST_TEST(counts.merged == 9);
    BOOST_TEST(counts.keepers == 0);
    BOOST_TEST(counts.without_keepers() == 9);
}

BOOST_AUTO_TEST_CASE(sum_gate_schematic_matches_a_hand_count) {
    Netlist netlist = parse_file(std::string(WEFTPAD_SOURCE_DIR) + "/cells/wp_dxor2_1/wp_dxor2_1.cdl");
    BOOST_REQUIRE_EQUAL(netlist.subcircuits.size(), 1u);
    const Subcircuit& cell = netlist.subcircuits.front();
    BOOST_TEST(cell.name == "wp_dxor2_1");

    // MF1 MF2 MC MCN MT1 MT2 MB1 MB2 MP1 MP2 MK1 MK2 MIN1 MIP1 MIN2 MIP2 are written, and the foot MF1, MF2
    // is one device of two fingers. MK1 keeps DS, the input of MIN1 and MIP1, and is gated by their output S.
    // MK2 keeps DSN in the same way through MIN2, MIP2 and S_N.
    Counts counts = count(cell);
    BOOST_TEST(counts.written == 16);
    BOOST_TEST(counts.merged == 15);
    BOOST_TEST(counts.keepers == 2);
    BOOST_TEST(counts.without_keepers() == 13);
    BOOST_TEST(keepers(cell) == (std::vector<std::string>{"MK1", "MK2"}));
}

BOOST_AUTO_TEST_CASE(missing_file_fails) {
    BOOST_CHECK_THROW(parse_file(cases("no_such_netlist.cdl")), NetlistError);
    BOOST_TEST(has(error_of_case("no_such_netlist.cdl"), "no_such_netlist.cdl:0:"));
}

BOOST_AUTO_TEST_CASE(unreadable_netlists_name_file_and_line) {
    BOOST_CHECK_THROW(parse_file(cases("too_few_nodes.cdl")), NetlistError);
    BOOST_TEST(has(error_of_case("too_few_nodes.cdl"), "too_few_nodes.cdl:4: MP has 3 nodes"));

    BOOST_CHECK_THROW(parse_file(cases("unknown_model_m.cdl")), NetlistError);
    BOOST_TEST(has(error_of_case("unknown_model_m.cdl"), "unknown_model_m.cdl:4: MP uses the unknown model sg13_lv_pfet"));

    BOOST_CHECK_THROW(parse_file(cases("unknown_model_x.spice")), NetlistError);
    BOOST_TEST(has(error_of_case("unknown_model_x.spice"), "unknown_model_x.spice:4: X2 uses the unknown model"));

    BOOST_CHECK_THROW(parse_file(cases("hierarchical.cdl")), NetlistError);
    BOOST_TEST(has(error_of_case("hierarchical.cdl"), "hierarchical.cdl:4: XI1 instantiates subcircuit inverter"));

    BOOST_CHECK_THROW(parse_file(cases("no_ends.cdl")), NetlistError);
    BOOST_TEST(has(error_of_case("no_ends.cdl"), "no_ends.cdl:2: subcircuit open_inverter has no .ENDS"));

    BOOST_CHECK_THROW(parse_file(cases("no_subcircuit.cdl")), NetlistError);
    BOOST_TEST(has(error_of_case("no_subcircuit.cdl"), "no_subcircuit.cdl:3: the file holds no subcircuit"));
}

BOOST_AUTO_TEST_CASE(garbled_lines_name_their_line) {
    BOOST_TEST(error_of("+ w=1u\n").find("case.cdl:1:") == 0u);
    BOOST_TEST(error_of("* a\nM1 a b c d sg13_lv_nmos\n").find("case.cdl:2:") == 0u);
    BOOST_TEST(error_of(".SUBCKT a\n.ENDS b\n").find("case.cdl:2:") == 0u);
    BOOST_TEST(error_of(".ENDS\n").find("case.cdl:1:") == 0u);
    BOOST_TEST(error_of(".SUBCKT a\n.ENDS\n.subckt A\n.ends\n").find("case.cdl:3:") == 0u);
    BOOST_TEST(error_of(".SUBCKT a Y\n*.PININFO Y\n.ENDS\n").find("case.cdl:2:") == 0u);
    BOOST_TEST(error_of("").find("no subcircuit") != std::string::npos);
}
