#define BOOST_TEST_MODULE char_logic
#include <boost/test/unit_test.hpp>

#include <sstream>
#include <string>
#include <utility>
#include <vector>

#include "char/logic.hpp"

using namespace weftpad::characterise;

namespace {

std::string cases(const std::string& name) { return std::string(WEFTPAD_CASES) + "/char/" + name; }

CellFunction cell(const std::string& name) {
    std::string stem = std::string(WEFTPAD_SOURCE_DIR) + "/cells/" + name + "/" + name;
    return read_function(stem + ".function", stem + ".cdl");
}

// what() of the FunctionError that reading the case and its subcircuit in cells.cdl throws
std::string error_of_case(const std::string& name) {
    try {
        read_function(cases(name + ".function"), cases("cells.cdl"));
    } catch (const FunctionError& e) {
        return e.what();
    }
    return "";
}

const std::string and2_schematic =
    ".SUBCKT and2 CLK A A_N B B_N Y Y_N VDD VSS\n"
    "*.PININFO CLK:I A:I A_N:I B:I B_N:I Y:O Y_N:O VDD:B VSS:B\n"
    ".ENDS\n";

const std::string and2_function =
    "Y = CLK & A & B\n"
    "Y_N = CLK & (A_N | B_N)\n"
    "precharge = !CLK\n"
    "legal = !(A & A_N) & !(B & B_N)\n";

CellFunction parse_and2(const std::string& function, const std::string& schematic = and2_schematic) {
    std::istringstream in(function);
    std::istringstream netlist(schematic);
    return parse_function(in, "and2.function", netlist, "and2.cdl");
}

std::string error_of(const std::string& function, const std::string& schematic = and2_schematic) {
    try {
        parse_and2(function, schematic);
    } catch (const FunctionError& e) {
        return e.what();
    }
    return "";
}

std::string error_of_expression(const std::string& text) {
    try {
        Expression::parse(text);
    } catch (const FunctionError& e) {
        return e.what();
    }
    return "";
}

bool has(const std::string& text, const std::string& part) { return text.find(part) != std::string::npos; }

bool value(const std::string& text, const std::map<std::string, bool>& values) {
    return Expression::parse(text).evaluate(values);
}

const DataArc* arc_of(const std::vector<DataArc>& arcs, const std::string& input, const std::string& output) {
    for (const auto& arc : arcs)
        if (arc.input == input && arc.output == output) return &arc;
    return nullptr;
}

std::size_t side_states(const std::vector<DataArc>& arcs, const std::string& input, const std::string& output) {
    const DataArc* arc = arc_of(arcs, input, output);
    return arc ? arc->side_states.size() : 0;
}

std::vector<std::pair<std::string, std::string>> pairs_of(const std::vector<DataArc>& arcs) {
    std::vector<std::pair<std::string, std::string>> pairs;
    for (const auto& arc : arcs) pairs.emplace_back(arc.input, arc.output);
    return pairs;
}

std::vector<std::string> data_inputs(const CellFunction& cell) {
    std::vector<std::string> names;
    for (const auto& name : cell.inputs)
        if (name != cell.clock) names.push_back(name);
    return names;
}

// The arcs straight from their definition, trying every assignment of the other inputs whether legal or not.
std::vector<DataArc> reference_arcs(const CellFunction& cell) {
    auto inputs = data_inputs(cell);
    std::vector<std::vector<DataArc>> found(cell.outputs.size());
    for (const auto& input : inputs) {
        std::vector<std::string> others;
        for (const auto& name : inputs)
            if (name != input) others.push_back(name);

        std::vector<DataArc> arcs;
        for (const auto& output : cell.outputs) arcs.push_back({input, output, {}});
        for (unsigned code = 0; code < (1u << others.size()); ++code) {
            State side;
            for (std::size_t i = 0; i < others.size(); ++i) side[others[i]] = (code >> (others.size() - 1 - i)) & 1u;
            State low = side;
            State high = side;
            low[input] = false;
            high[input] = true;
            if (!cell.legal.evaluate(low) || !cell.legal.evaluate(high)) continue;
            low[cell.clock] = true;
            high[cell.clock] = true;
            for (auto& arc : arcs) {
                const Expression& function = cell.functions.at(arc.output);
                if (!function.evaluate(low) && function.evaluate(high)) arc.side_states.push_back(side);
            }
        }
        for (std::size_t i = 0; i < arcs.size(); ++i)
            if (!arcs[i].side_states.empty()) found[i].push_back(arcs[i]);
    }

    std::vector<DataArc> arcs;
    for (const auto& output_arcs : found) arcs.insert(arcs.end(), output_arcs.begin(), output_arcs.end());
    return arcs;
}

bool same_arcs(const std::vector<DataArc>& found, const std::vector<DataArc>& expected) {
    if (found.size() != expected.size()) return false;
    for (std::size_t i = 0; i < found.size(); ++i)
        if (found[i].input != expected[i].input || found[i].output != expected[i].output ||
            found[i].side_states != expected[i].side_states)
            return false;
    return true;
}

}  // namespace

BOOST_AUTO_TEST_CASE(and_binds_tighter_than_or) {
    // (A | B) & C would be low here
    BOOST_TEST(value("A | B & C", {{"A", true}, {"B", false}, {"C", false}}));
    BOOST_TEST(value("B & C | A", {{"A", true}, {"B", false}, {"C", false}}));
    BOOST_TEST(!value("(A | B) & C", {{"A", true}, {"B", false}, {"C", false}}));

    BOOST_TEST(value("!A & B", {{"A", false}, {"B", true}}));
    BOOST_TEST(!value("!(A & B)", {{"A", true}, {"B", true}}));
    BOOST_TEST(value("!!A", {{"A", true}}));
    BOOST_TEST(value("A ^ B ^ C", {{"A", true}, {"B", true}, {"C", true}}));
    BOOST_TEST(!value("A ^ B ^ C", {{"A", true}, {"B", true}, {"C", false}}));
    BOOST_TEST(value("(A ^ B) & C", {{"A", true}, {"B", false}, {"C", true}}));
    BOOST_TEST(value("A ^ (B & C)", {{"A", true}, {"B", false}, {"C", true}}));
    BOOST_TEST(value("1", {}));
    BOOST_TEST(!value("0 | A & 1", {{"A", false}}));
    BOOST_TEST(value("\tA_1&b2 ", {{"A_1", true}, {"b2", true}}));
}

BOOST_AUTO_TEST_CASE(text_and_pins_are_kept_as_given) {
    Expression expression = Expression::parse(" B & A | !B & (C ^ A) ");
    BOOST_TEST(expression.text() == " B & A | !B & (C ^ A) ");
    BOOST_TEST(expression.pins() == (std::vector<std::string>{"B", "A", "C"}));
    BOOST_TEST(Expression::parse("1 & !0").pins().empty());
    BOOST_TEST(Expression().pins().empty());
}

BOOST_AUTO_TEST_CASE(every_pin_needs_a_value) {
    Expression expression = Expression::parse("A & B");
    BOOST_CHECK_THROW(expression.evaluate({{"A", true}}), FunctionError);

    // A low decides the value, but B is still missing
    BOOST_CHECK_THROW(expression.evaluate({{"A", false}}), FunctionError);
    try {
        expression.evaluate({{"A", false}});
    } catch (const FunctionError& e) {
        BOOST_TEST(has(e.what(), "pin B of 'A & B' has no value"));
    }
    BOOST_CHECK_THROW(Expression().evaluate({}), FunctionError);
}

BOOST_AUTO_TEST_CASE(exclusive_or_beside_and_or_needs_parentheses) {
    BOOST_CHECK_THROW(Expression::parse("A ^ B & C"), FunctionError);
    BOOST_CHECK_THROW(Expression::parse("A & B ^ C"), FunctionError);
    BOOST_CHECK_THROW(Expression::parse("A | B ^ C"), FunctionError);
    BOOST_CHECK_THROW(Expression::parse("(A ^ B | C) & D"), FunctionError);
    BOOST_TEST(error_of_expression("A & B ^ C") ==
               "column 7 of 'A & B ^ C': ^ and & need parentheses between them, as Liberty tools differ on which "
               "binds tighter");
    BOOST_TEST(has(error_of_expression("A ^ B | C"), "column 7 of 'A ^ B | C': ^ and |"));
    BOOST_CHECK_NO_THROW(Expression::parse("!(A ^ B) & (C ^ D) | E"));
}

BOOST_AUTO_TEST_CASE(garbled_expressions_are_refused) {
    for (const char* text : {"", "A &", "& A", "A & & B", "A B", "A (B)", "!", "()", "(A", "((A)", "A)", "A # B",
                             "A &| B", "2", "01", "1A", "A & B)"})
        BOOST_CHECK_THROW(Expression::parse(text), FunctionError);

    BOOST_TEST(error_of_expression("A &") == "column 4 of 'A &': an operand is missing at the end");
    BOOST_TEST(error_of_expression("A B") == "column 3 of 'A B': an operator is missing");
    BOOST_TEST(error_of_expression("A # B") == "column 3 of 'A # B': stray character '#'");
    BOOST_TEST(error_of_expression("A & (B | C") == "column 5 of 'A & (B | C': this ( is never closed");
    BOOST_TEST(error_of_expression("A & B)") == "column 6 of 'A & B)': this ) closes no (");
    BOOST_TEST(error_of_expression("2 & A") == "column 1 of '2 & A': '2' is neither a pin name nor 0 or 1");
}

BOOST_AUTO_TEST_CASE(sum_gate_reads_from_its_files) {
    CellFunction sum = cell("wp_dxor2_1");
    BOOST_TEST(sum.name == "wp_dxor2_1");
    BOOST_TEST(sum.clock == "CLK");
    BOOST_TEST(sum.inputs == (std::vector<std::string>{"CLK", "P", "P_N", "C", "C_N"}));
    BOOST_TEST(sum.outputs == (std::vector<std::string>{"S", "S_N"}));
    BOOST_REQUIRE_EQUAL(sum.functions.size(), 2u);
    BOOST_TEST(sum.functions.at("S").text() == "CLK & (P & C_N | P_N & C)");
    BOOST_TEST(sum.precharge.text() == "!CLK");
    BOOST_TEST(sum.legal.text() == "!(P & P_N) & !(C & C_N)");
}

BOOST_AUTO_TEST_CASE(sum_gate_has_nine_legal_states) {
    // each pair is low-low, low-high or high-low, and P is the most significant bit
    auto states = legal_states(cell("wp_dxor2_1"));
    BOOST_REQUIRE_EQUAL(states.size(), 9u);
    BOOST_TEST((states.front() == State{{"P", false}, {"P_N", false}, {"C", false}, {"C_N", false}}));
    BOOST_TEST((states[1] == State{{"P", false}, {"P_N", false}, {"C", false}, {"C_N", true}}));
    BOOST_TEST((states[3] == State{{"P", false}, {"P_N", true}, {"C", false}, {"C_N", false}}));
    BOOST_TEST((states.back() == State{{"P", true}, {"P_N", false}, {"C", true}, {"C_N", false}}));
}

BOOST_AUTO_TEST_CASE(sum_gate_data_arcs) {
    CellFunction sum = cell("wp_dxor2_1");
    auto arcs = data_arcs(sum);
    BOOST_TEST(same_arcs(arcs, reference_arcs(sum)));

    // P rising raises S only with C_N high, so C is low, and P_N must be low once P is high
    BOOST_REQUIRE_EQUAL(arcs.size(), 8u);
    const DataArc* p_to_s = arc_of(arcs, "P", "S");
    BOOST_REQUIRE(p_to_s);
    BOOST_REQUIRE_EQUAL(p_to_s->side_states.size(), 1u);
    BOOST_TEST((p_to_s->side_states[0] == State{{"P_N", false}, {"C", false}, {"C_N", true}}));

    std::vector<std::pair<std::string, std::string>> expected;
    for (const char* output : {"S", "S_N"})
        for (const char* input : {"P", "P_N", "C", "C_N"}) expected.emplace_back(input, output);
    BOOST_TEST((pairs_of(arcs) == expected));
    for (const auto& arc : arcs) BOOST_TEST(arc.side_states.size() == 1u);
}

BOOST_AUTO_TEST_CASE(sum_gate_clock_arcs) {
    auto arcs = clock_arcs(cell("wp_dxor2_1"));
    BOOST_REQUIRE_EQUAL(arcs.size(), 2u);
    BOOST_TEST(arcs[0].output == "S");
    BOOST_REQUIRE_EQUAL(arcs[0].states.size(), 2u);
    BOOST_TEST((arcs[0].states[0] == State{{"P", false}, {"P_N", true}, {"C", true}, {"C_N", false}}));
    BOOST_TEST((arcs[0].states[1] == State{{"P", true}, {"P_N", false}, {"C", false}, {"C_N", true}}));
    BOOST_TEST(arcs[1].output == "S_N");
    BOOST_TEST(arcs[1].states.size() == 2u);
}

BOOST_AUTO_TEST_CASE(generator_gate_has_clock_arcs_only) {
    CellFunction generator = cell("wp_gpn_1");
    BOOST_TEST(legal_states(generator).size() == 4u);

    // one rail of a pair cannot rise alone while exactly one of the two must be high
    BOOST_TEST(data_arcs(generator).empty());
    BOOST_TEST(reference_arcs(generator).empty());

    auto arcs = clock_arcs(generator);
    BOOST_REQUIRE_EQUAL(arcs.size(), 4u);
    BOOST_TEST(arcs[0].output == "G");
    BOOST_REQUIRE_EQUAL(arcs[0].states.size(), 1u);
    BOOST_TEST((arcs[0].states[0] == State{{"A", true}, {"A_N", false}, {"B", true}, {"B_N", false}}));
    BOOST_TEST(arcs[1].output == "N");
    BOOST_TEST(arcs[1].states.size() == 1u);
    BOOST_TEST(arcs[2].output == "P");
    BOOST_TEST(arcs[2].states.size() == 2u);
    BOOST_TEST(arcs[3].output == "P_N");
    BOOST_TEST(arcs[3].states.size() == 2u);
}

BOOST_AUTO_TEST_CASE(carry_gate_data_arcs) {
    CellFunction carry = cell("wp_cla4_1");

    // the C0 pair has three legal values and each bit's G, N, P group four
    BOOST_TEST(legal_states(carry).size() == 3u * 4 * 4 * 4 * 4);

    auto arcs = data_arcs(carry);
    BOOST_TEST(same_arcs(arcs, reference_arcs(carry)));

    // C_j is raised by C0 and by G_i and P_i for i up to j, and C_j_N likewise by C0_N, N_i and P_i
    std::vector<std::pair<std::string, std::string>> expected;
    for (int j = 1; j <= 4; ++j)
        for (const std::string rail : {"", "_N"}) {
            std::string output = "C" + std::to_string(j) + rail;
            expected.emplace_back("C0" + rail, output);
            for (int i = 1; i <= j; ++i) {
                expected.emplace_back((rail.empty() ? "G" : "N") + std::to_string(i), output);
                expected.emplace_back("P" + std::to_string(i), output);
            }
        }
    BOOST_TEST(expected.size() == 48u);
    BOOST_TEST((pairs_of(arcs) == expected));

    // G4 leaves N4 and P4 low and the 3 * 4 * 4 * 4 states of C0 and bits 1 to 3 free
    BOOST_TEST(side_states(arcs, "G4", "C4") == 192u);
    BOOST_TEST(side_states(arcs, "N4", "C4_N") == 192u);

    // P1 reaches C4 only through P2, P3 and P4 high with C0 high, which leaves no other input free
    BOOST_TEST(side_states(arcs, "P1", "C4") == 1u);
    BOOST_TEST(side_states(arcs, "C0", "C4") == 1u);

    // G1 needs P2, P3 and P4 high, with the C0 pair free
    BOOST_TEST(side_states(arcs, "G1", "C4") == 3u);

    // C0 needs P1 high and leaves bits 2 to 4 free
    BOOST_TEST(side_states(arcs, "C0", "C1") == 64u);
    BOOST_TEST(side_states(arcs, "C0_N", "C1_N") == 64u);

    // P4 needs a carry into bit 4, which 64 of the 192 states of C0 and bits 1 to 3 give
    BOOST_TEST(side_states(arcs, "P4", "C4") == 64u);
}

BOOST_AUTO_TEST_CASE(carry_gate_clock_arcs) {
    auto arcs = clock_arcs(cell("wp_cla4_1"));
    BOOST_REQUIRE_EQUAL(arcs.size(), 8u);

    // C1 is high for G1 with the C0 pair free, or P1 with C0, and bits 2 to 4 free in both
    BOOST_TEST(arcs[0].output == "C1");
    BOOST_TEST(arcs[0].states.size() == (3u + 1) * 64);

    // C4 is high for G4 with bits below it free, or P4 with a carry into bit 4
    BOOST_TEST(arcs[6].output == "C4");
    BOOST_TEST(arcs[6].states.size() == 192u + 64);
    BOOST_TEST(arcs[7].states.size() == 192u + 64);
}

BOOST_AUTO_TEST_CASE(when_follows_subcircuit_order) {
    CellFunction sum = cell("wp_dxor2_1");
    State state{{"C_N", true}, {"P", false}, {"C", false}, {"P_N", true}};
    BOOST_TEST(when_of(sum, state) == "!P&P_N&!C&C_N");
    BOOST_TEST(when_of(sum, state, 1) == "CLK&!P&P_N&!C&C_N");
    BOOST_TEST(when_of(sum, state, 0) == "!CLK&!P&P_N&!C&C_N");

    auto arcs = data_arcs(sum);
    const DataArc* p_to_s = arc_of(arcs, "P", "S");
    BOOST_REQUIRE(p_to_s);
    BOOST_TEST(when_of(sum, p_to_s->side_states[0], 1) == "CLK&!P_N&!C&C_N");

    BOOST_CHECK_THROW(when_of(sum, {{"CLK", true}}), FunctionError);
    BOOST_CHECK_THROW(when_of(sum, {{"S", true}}), FunctionError);
}

BOOST_AUTO_TEST_CASE(and_gate_reads_from_text) {
    CellFunction and2 = parse_and2("\n" + and2_function + "\n");
    BOOST_TEST(and2.name == "and2");
    BOOST_TEST(and2.inputs == (std::vector<std::string>{"CLK", "A", "A_N", "B", "B_N"}));
    BOOST_TEST(and2.outputs == (std::vector<std::string>{"Y", "Y_N"}));
    BOOST_TEST(legal_states(and2).size() == 9u);

    // A raises Y with B high, so B_N low, and A_N low once A is high
    auto arcs = data_arcs(and2);
    BOOST_TEST(same_arcs(arcs, reference_arcs(and2)));
    BOOST_TEST(side_states(arcs, "A", "Y") == 1u);
    BOOST_TEST(side_states(arcs, "A_N", "Y_N") == 2u);

    // continuations, comments and other subcircuits around the one that is read
    CellFunction continued = parse_and2(and2_function,
                                        ".subckt other X\n.ends\n"
                                        ".SUBCKT AND2 CLK A A_N\n* the B pair\n+ B B_N Y Y_N VDD VSS\n"
                                        "*.PININFO CLK:I A:I A_N:I b:i B_N:I\n*.PININFO Y:O Y_N:O VDD:B VSS:B\n"
                                        "M1 x y z w sg13_lv_nmos\n*.PININFO CLK:O\n.ENDS\n");
    BOOST_TEST(continued.inputs == and2.inputs);
    BOOST_TEST(continued.outputs == and2.outputs);
}

BOOST_AUTO_TEST_CASE(error_cases_name_file_and_line) {
    BOOST_TEST(has(error_of_case("garbled_line"),
                   "garbled_line.function:2: 'Y_N CLK & (A_N | B_N)' is not NAME = expression"));
    BOOST_TEST(has(error_of_case("unknown_pin"), "unknown_pin.function:1: Y names C, which is not an input of unknown_pin"));
    BOOST_TEST(has(error_of_case("no_function"), "no_function.function:3: the file ends without a function for output Y_N"));
    BOOST_TEST(has(error_of_case("no_legal"), "no_legal.function:4: the file ends without a legal line"));
    BOOST_TEST(has(error_of_case("unbalanced"),
                   "unbalanced.function:2: column 7 of 'CLK & (A_N | B_N': this ( is never closed"));
    BOOST_TEST(has(error_of_case("mixed_xor"), "mixed_xor.function:4: column 15 of '(A ^ A_N) & B ^ B_N': ^ and &"));
    BOOST_TEST(has(error_of_case("no_pininfo"), "cells.cdl:28: subcircuit no_pininfo has no *.PININFO line"));
    BOOST_TEST(has(error_of_case("no_such_cell"), "no_such_cell.function:0: cannot open"));
}

BOOST_AUTO_TEST_CASE(garbled_function_texts_name_their_line) {
    BOOST_TEST(error_of(and2_function + "Y = CLK\n") == "and2.function:5: Y is given a second time, first at line 1");
    BOOST_TEST(error_of(and2_function + "legal = 1\n") ==
               "and2.function:5: legal is given a second time, first at line 4");
    BOOST_TEST(error_of(and2_function + "Z = CLK\n") == "and2.function:5: Z is not an output of and2 in and2.cdl");
    BOOST_TEST(error_of(and2_function + "# a comment\n").find("and2.function:5: ") == 0u);
    BOOST_TEST(error_of(and2_function + "Y =\n").find("and2.function:5: ") == 0u);
    BOOST_TEST(error_of(and2_function + "2Y = A\n").find("and2.function:5: ") == 0u);
    BOOST_TEST(error_of("Y = CLK & Y_N\n" + and2_function.substr(16)) ==
               "and2.function:1: Y names Y_N, which is not an input of and2");
    BOOST_TEST(error_of("Y = CLK & A & B\nY_N = CLK & (A_N | B_N)\nlegal = 1\n") ==
               "and2.function:3: the file ends without a precharge line");
    BOOST_TEST(error_of(and2_function.substr(0, 57) + "legal = CLK & !(A & A_N)\n") ==
               "and2.function:4: legal names the clock CLK, but it holds for the data inputs alone");
}

BOOST_AUTO_TEST_CASE(garbled_schematics_name_their_line) {
    BOOST_TEST(error_of(and2_function, ".SUBCKT and3 CLK A Y\n*.PININFO CLK:I A:I Y:O\n.ENDS\n") ==
               "and2.cdl:3: the file ends without a subcircuit and2");
    BOOST_TEST(error_of(and2_function, "* gate\n.SUBCKT and2 CLK A A_N B B_N Y Y_N VDD VSS\n"
                                       "*.PININFO CLK:I A:I A_N:I B:I B_N:I Y:O VDD:B VSS:B\n.ENDS\n") ==
               "and2.cdl:3: *.PININFO gives port Y_N no direction");
    BOOST_TEST(error_of(and2_function, ".SUBCKT and2 CLK A A_N B B_N Y Y_N VDD VSS\n"
                                       "*.PININFO CLK:I A:I A_N:I B:I B_N:I Y:O Y_N VDD:B VSS:B\n.ENDS\n") ==
               "and2.cdl:2: 'Y_N' in *.PININFO is not NAME:DIRECTION");
    BOOST_TEST(error_of(and2_function, ".SUBCKT and2 CLK A A_N B B_N Y Y_N VDD VSS\n"
                                       "*.PININFO CLK:I A:I A_N:I B:I B_N:I Y:O Y_N:X VDD:B VSS:B\n.ENDS\n") ==
               "and2.cdl:2: 'Y_N:X' in *.PININFO has a direction other than I, O and B");
    BOOST_TEST(error_of(and2_function, ".SUBCKT and2 CLK A A_N B B_N Y Y_N VDD VSS\n"
                                       "*.PININFO CLK:O A:I A_N:I B:I B_N:I Y:O Y_N:O VDD:B VSS:B\n.ENDS\n") ==
               "and2.cdl:1: the clock CLK is not an input of and2");
    BOOST_TEST(error_of(and2_function, ".SUBCKT and2 CLK A A_N B B_N Y Y_N VDD VSS\n"
                                       "*.PININFO CLK:I A:I A_N:I B:I B_N:I Y:O Y_N:O Z:I VDD:B VSS:B\n.ENDS\n") ==
               "and2.cdl:2: *.PININFO names z, which is no port of and2");
}

BOOST_AUTO_TEST_CASE(legal_naming_the_clock_is_refused) {
    CellFunction and2 = parse_and2(and2_function);
    and2.legal = Expression::parse("CLK | A");
    BOOST_CHECK_THROW(legal_states(and2), FunctionError);
    BOOST_CHECK_THROW(data_arcs(and2), FunctionError);
}
