#define BOOST_TEST_MODULE char_liberty
#define BOOST_TEST_NO_MAIN
#include <boost/test/unit_test.hpp>

#include <cmath>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <limits>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

#include "char/liberty.hpp"
#include "char/logic.hpp"

namespace fs = std::filesystem;
using namespace weftpad::characterise;

namespace {

const std::vector<double> slews = {0.02, 0.07, 0.2};
const std::vector<double> loads = {0.001, 0.004, 0.008, 0.03};
const std::vector<double> constrained_slews = {0.02, 0.07, 0.3};
const std::vector<double> related_slews = {0.07, 0.15};

// The entry in row i and column j is base + 0.01 i + 0.001 j, so no two entries of a table are equal and the
// bases keep the tables apart.
Table table(const std::vector<double>& index_1, const std::vector<double>& index_2, double base) {
    Table t{index_1, index_2, {}};
    for (std::size_t i = 0; i < index_1.size(); ++i) {
        t.values.emplace_back();
        for (std::size_t j = 0; j < index_2.size(); ++j) t.values.back().push_back(base + 0.01 * i + 0.001 * j);
    }
    return t;
}

Table delay(double base) { return table(slews, loads, base); }
Table limit(double base) { return table(constrained_slews, related_slews, base); }

TimingArc arc(const std::string& related_pin, ArcType type) {
    TimingArc a;
    a.related_pin = related_pin;
    a.type = type;
    return a;
}

// A dual-rail gate Y = (A^B)&CLK, outputs first as in the kit's subcircuits
CellView sample_cell() {
    CellView cell;
    cell.name = "wp_sample_1";
    cell.area = 12.7008;
    cell.leakage = {{"!A&!B&CLK", 10}, {"A&!B&CLK", 20}, {"!A&B&CLK", 30}, {"A&B&CLK", 60}};

    Pin y;
    y.name = "Y";
    y.output = true;
    y.function = "(A^B)&CLK";
    y.max_capacitance = 0.3;
    TimingArc clock_y = arc("CLK", ArcType::combinational);
    clock_y.cell_rise = delay(0.1);
    clock_y.rise_transition = delay(0.2);
    clock_y.cell_fall = delay(0.3);
    clock_y.fall_transition = delay(0.4);
    TimingArc a_y = arc("A", ArcType::combinational_rise);
    a_y.cell_rise = delay(0.5);
    a_y.rise_transition = delay(0.6);
    TimingArc b_y = arc("B", ArcType::combinational_rise);
    b_y.cell_rise = delay(0.7);
    b_y.rise_transition = delay(0.75);
    y.timing = {clock_y, a_y, b_y};
    y.power = {{"CLK", delay(2.1), delay(2.2)}, {"A", delay(2.3), delay(2.4)}};

    Pin y_n;
    y_n.name = "Y_N";
    y_n.output = true;
    y_n.function = "!(A^B)&CLK";
    y_n.max_capacitance = 0.3;
    TimingArc clock_y_n = arc("CLK", ArcType::combinational);
    clock_y_n.cell_rise = delay(0.8);
    clock_y_n.rise_transition = delay(0.85);
    clock_y_n.cell_fall = delay(0.9);
    clock_y_n.fall_transition = delay(0.95);
    TimingArc a_y_n = arc("A", ArcType::combinational_rise);
    a_y_n.cell_rise = delay(1.0);
    a_y_n.rise_transition = delay(1.05);
    y_n.timing = {clock_y_n, a_y_n};

    Pin a;
    a.name = "A";
    a.capacitance = 0.0025;
    TimingArc a_setup = arc("CLK", ArcType::setup_rising);
    a_setup.rise_constraint = limit(0.4);
    a_setup.fall_constraint = limit(0.5);
    TimingArc a_hold = arc("CLK", ArcType::hold_falling);
    a_hold.rise_constraint = limit(0.7);
    a_hold.fall_constraint = limit(0.6);
    a.timing = {a_setup, a_hold};

    // falling data only for setup and rising data only for hold, as the carry gate's C input takes them
    Pin b;
    b.name = "B";
    b.capacitance = 0.0026;
    TimingArc b_setup = arc("CLK", ArcType::setup_rising);
    b_setup.fall_constraint = limit(0.8);
    TimingArc b_hold = arc("CLK", ArcType::hold_falling);
    b_hold.rise_constraint = limit(0.9);
    b.timing = {b_setup, b_hold};

    Pin clock;
    clock.name = "CLK";
    clock.capacitance = 0.004 / 3;

    cell.pins = {y, y_n, a, b, clock};
    return cell;
}

CellFunction sample_function() {
    CellFunction function;
    function.name = "wp_sample_1";
    function.inputs = {"A", "B", "CLK"};
    function.outputs = {"Y", "Y_N"};
    function.functions["Y"] = Expression::parse("(A^B)&CLK");
    function.functions["Y_N"] = Expression::parse("!(A^B)&CLK");
    return function;
}

LibraryView sample_library(const std::string& corner) {
    return {"weftpad_" + corner, corner_named(corner), {sample_cell()}, "weftpad test"};
}

std::string liberty_of(const LibraryView& library) {
    std::ostringstream out;
    write_liberty(library, out);
    return out.str();
}

std::string verilog_of(const CellView& cell) {
    std::ostringstream out;
    write_verilog(sample_function(), cell, "weftpad test", out);
    return out.str();
}

bool has(const std::string& text, const std::string& part) { return text.find(part) != std::string::npos; }

std::size_t count(const std::string& text, const std::string& part) {
    std::size_t n = 0;
    for (auto at = text.find(part); at != std::string::npos; at = text.find(part, at + 1)) ++n;
    return n;
}

Pin& pin_named(CellView& cell, const std::string& name) {
    for (Pin& pin : cell.pins)
        if (pin.name == name) return pin;
    throw std::logic_error("no pin " + name);
}

int write_samples(const fs::path& dir) {
    fs::create_directories(dir);
    for (const Corner& corner : corners()) {
        std::ofstream lib(dir / ("sample_" + corner.name + ".lib"));
        write_liberty(sample_library(corner.name), lib);
        lib.close();
        if (!lib) throw std::runtime_error("cannot write the sample Liberty of " + corner.name);
    }
    std::ofstream verilog(dir / "wp_sample_1.v");
    write_verilog(sample_function(), sample_cell(), "weftpad test", verilog);
    verilog.close();
    if (!verilog) throw std::runtime_error("cannot write the sample Verilog");
    return 0;
}

}  // namespace

BOOST_AUTO_TEST_CASE(corners_are_those_of_the_specification) {
    BOOST_REQUIRE_EQUAL(corners().size(), 2u);
    const Corner& typical = corner_named("typ_1p20V_25C");
    BOOST_TEST(typical.process == "tt");
    BOOST_TEST(typical.vdd == 1.2);
    BOOST_TEST(typical.temperature == 25);
    BOOST_TEST(typical.res == "res_typ");
    BOOST_TEST(typical.cap == "cap_typ");
    const Corner& slow = corner_named("slow_1p08V_125C");
    BOOST_TEST(slow.process == "ss");
    BOOST_TEST(slow.vdd == 1.08);
    BOOST_TEST(slow.temperature == 125);
    BOOST_TEST(slow.res == "res_wcs");
    BOOST_TEST(slow.cap == "cap_wcs");
}

BOOST_AUTO_TEST_CASE(unknown_corner_is_refused) {
    BOOST_CHECK_THROW(corner_named("nokit_1p00V_25C"), std::runtime_error);
}

BOOST_AUTO_TEST_CASE(entry_takes_index_points_only) {
    const Table t = delay(0.1);
    BOOST_TEST(entry(t, 0.07, 0.008) == t.values[1][2]);
    BOOST_TEST(entry(t, 0.02, 0.03) == t.values[0][3]);
    BOOST_TEST(entry(t, 0.07 + 1e-10, 0.008 - 1e-10) == t.values[1][2]);
    BOOST_CHECK_THROW(entry(t, 0.05, 0.008), std::runtime_error);
    BOOST_CHECK_THROW(entry(t, 0.07, 0.005), std::runtime_error);
    BOOST_CHECK_THROW(entry(t, 0.07 + 1e-6, 0.008), std::runtime_error);
}

BOOST_AUTO_TEST_CASE(entry_refuses_a_ragged_table) {
    Table short_row = delay(0.1);
    short_row.values[2].pop_back();
    BOOST_CHECK_THROW(entry(short_row, 0.07, 0.008), std::runtime_error);
    Table missing_row = delay(0.1);
    missing_row.values.pop_back();
    BOOST_CHECK_THROW(entry(missing_row, 0.02, 0.001), std::runtime_error);
}

BOOST_AUTO_TEST_CASE(liberty_opens_with_the_kit_header) {
    const std::string lib = liberty_of(sample_library("typ_1p20V_25C"));
    BOOST_TEST(lib.rfind("/* generated by weftpad test; do not edit */\nlibrary (weftpad_typ_1p20V_25C) {\n", 0) == 0u);
    for (const char* line : {
             "  delay_model : table_lookup;\n",
             "  capacitive_load_unit (1,pf);\n",
             "  current_unit : \"1uA\";\n",
             "  leakage_power_unit : \"1pW\";\n",
             "  pulling_resistance_unit : \"1kohm\";\n",
             "  time_unit : \"1ns\";\n",
             "  voltage_unit : \"1V\";\n",
             "  input_threshold_pct_rise : 50;\n",
             "  output_threshold_pct_fall : 50;\n",
             "  slew_derate_from_library : 1;\n",
             "  slew_lower_threshold_pct_rise : 20;\n",
             "  slew_upper_threshold_pct_fall : 80;\n",
             "  nom_process : 1;\n",
             "  nom_temperature : 25;\n",
             "  nom_voltage : 1.2;\n",
             "  operating_conditions (weftpad_typ_1p20V_25C) {\n"
             "    process : 1;\n"
             "    temperature : 25;\n"
             "    voltage : 1.2;\n"
             "  }\n",
             "  default_operating_conditions : weftpad_typ_1p20V_25C;\n",
         })
        BOOST_TEST(has(lib, line), line);
    BOOST_TEST(!has(lib, "pg_pin"));

    const std::string slow = liberty_of(sample_library("slow_1p08V_125C"));
    BOOST_TEST(has(slow, "  nom_temperature : 125;\n  nom_voltage : 1.08;\n"));
    BOOST_TEST(has(slow, "  default_operating_conditions : weftpad_slow_1p08V_125C;\n"));
}

BOOST_AUTO_TEST_CASE(liberty_has_one_template_per_shape) {
    const std::string lib = liberty_of(sample_library("typ_1p20V_25C"));
    BOOST_TEST(count(lib, "_template (") == 3u);
    BOOST_TEST(has(lib, "  lu_table_template (delay_template_3x4) {\n"
                        "    variable_1 : input_net_transition;\n"
                        "    variable_2 : total_output_net_capacitance;\n"
                        "  }\n"));
    BOOST_TEST(has(lib, "  lu_table_template (constraint_template_3x2) {\n"
                        "    variable_1 : constrained_pin_transition;\n"
                        "    variable_2 : related_pin_transition;\n"
                        "  }\n"));
    BOOST_TEST(has(lib, "  power_lut_template (power_template_3x4) {\n"
                        "    variable_1 : input_transition_time;\n"
                        "    variable_2 : total_output_net_capacitance;\n"
                        "  }\n"));

    // four tables of each clock arc and two of each data arc
    BOOST_TEST(count(lib, "(delay_template_3x4) {\n          index_1 (\"0.02, 0.07, 0.2\");\n"
                          "          index_2 (\"0.001, 0.004, 0.008, 0.03\");\n") == 14u);
    BOOST_TEST(count(lib, "(constraint_template_3x2) {\n          index_1 (\"0.02, 0.07, 0.3\");\n"
                          "          index_2 (\"0.07, 0.15\");\n") == 6u);
    BOOST_TEST(count(lib, "_power (power_template_3x4) {\n") == 4u);
}

BOOST_AUTO_TEST_CASE(liberty_writes_each_table_row_by_row) {
    const std::string lib = liberty_of(sample_library("typ_1p20V_25C"));
    BOOST_TEST(has(lib, "        related_pin : \"CLK\";\n"
                        "        timing_sense : positive_unate;\n"
                        "        timing_type : combinational;\n"
                        "        cell_rise (delay_template_3x4) {\n"
                        "          index_1 (\"0.02, 0.07, 0.2\");\n"
                        "          index_2 (\"0.001, 0.004, 0.008, 0.03\");\n"
                        "          values ( \\\n"
                        "            \"0.1, 0.101, 0.102, 0.103\", \\\n"
                        "            \"0.11, 0.111, 0.112, 0.113\", \\\n"
                        "            \"0.12, 0.121, 0.122, 0.123\" \\\n"
                        "          );\n"
                        "        }\n"
                        "        rise_transition (delay_template_3x4) {\n"));
    BOOST_TEST(has(lib, "        related_pin : \"B\";\n"
                        "        timing_sense : positive_unate;\n"
                        "        timing_type : combinational_rise;\n"
                        "        cell_rise (delay_template_3x4) {\n"));
    BOOST_TEST(count(lib, "timing_type : combinational_rise;\n") == 3u);
    BOOST_TEST(count(lib, "timing_type : combinational;\n") == 2u);
}

BOOST_AUTO_TEST_CASE(liberty_cells_and_pins) {
    const std::string lib = liberty_of(sample_library("typ_1p20V_25C"));
    BOOST_TEST(has(lib, "  cell (wp_sample_1) {\n"
                        "    area : 12.7008;\n"
                        "    cell_leakage_power : 30;\n"
                        "    leakage_power () {\n"
                        "      value : 10;\n"
                        "      when : \"!A&!B&CLK\";\n"
                        "    }\n"));
    BOOST_TEST(count(lib, "    leakage_power () {\n") == 4u);
    BOOST_TEST(has(lib, "    pin (Y) {\n"
                        "      direction : \"output\";\n"
                        "      function : \"(A^B)&CLK\";\n"
                        "      max_capacitance : 0.3;\n"
                        "      timing () {\n"));
    BOOST_TEST(has(lib, "    pin (CLK) {\n"
                        "      direction : \"input\";\n"
                        "      capacitance : 0.00133333;\n"
                        "    }\n"));
    BOOST_TEST(has(lib, "    pin (B) {\n"
                        "      direction : \"input\";\n"
                        "      capacitance : 0.0026;\n"
                        "      timing () {\n"
                        "        related_pin : \"CLK\";\n"
                        "        timing_type : setup_rising;\n"
                        "        fall_constraint (constraint_template_3x2) {\n"));
    BOOST_TEST(has(lib, "        timing_type : hold_falling;\n"
                        "        rise_constraint (constraint_template_3x2) {\n"));
    BOOST_TEST(has(lib, "      internal_power () {\n"
                        "        related_pin : \"A\";\n"
                        "        rise_power (power_template_3x4) {\n"));

    // pins in subcircuit order
    const auto y = lib.find("pin (Y)"), y_n = lib.find("pin (Y_N)"), a = lib.find("pin (A)");
    const auto b = lib.find("pin (B)"), clock = lib.find("pin (CLK)");
    BOOST_TEST((y < y_n && y_n < a && a < b && b < clock && clock != std::string::npos));
}

BOOST_AUTO_TEST_CASE(liberty_is_the_same_each_time) {
    BOOST_TEST(liberty_of(sample_library("typ_1p20V_25C")) == liberty_of(sample_library("typ_1p20V_25C")));
    BOOST_TEST(verilog_of(sample_cell()) == verilog_of(sample_cell()));
}

BOOST_AUTO_TEST_CASE(liberty_refuses_bad_tables_and_arcs) {
    const auto refused = [](void (*change)(CellView&)) {
        LibraryView library = sample_library("typ_1p20V_25C");
        change(library.cells.front());
        std::ostringstream out;
        BOOST_CHECK_THROW(write_liberty(library, out), std::runtime_error);
        BOOST_TEST(out.str().empty());
    };
    refused([](CellView& c) { pin_named(c, "Y").timing[0].cell_rise->values[1].pop_back(); });
    refused([](CellView& c) { pin_named(c, "Y").timing[0].cell_fall->values.pop_back(); });
    refused([](CellView& c) { pin_named(c, "A").timing[0].rise_constraint->index_2.push_back(0.3); });
    refused([](CellView& c) { pin_named(c, "Y").power[0].rise.values[0][0] = std::nan(""); });
    refused([](CellView& c) {
        pin_named(c, "Y").timing[1].rise_transition->values[2][3] = std::numeric_limits<double>::infinity();
    });
    refused([](CellView& c) {
        TimingArc& b_y = pin_named(c, "Y").timing[2];
        b_y.cell_rise.reset();
        b_y.rise_transition.reset();
    });
    refused([](CellView& c) { pin_named(c, "Y").timing[2].rise_transition.reset(); });
    refused([](CellView& c) { pin_named(c, "Y").timing[1].cell_fall = delay(0.55); });
    refused([](CellView& c) { pin_named(c, "Y").timing[1].related_pin = "C"; });
}

// Each delay is the typical table's entry at specify_slew_ns = 0.07 ns, index_1[1], and specify_load_pf =
// 0.008 pF, index_2[2], which is base + 0.012. Each limit is the larger of rise_constraint and fall_constraint
// at 0.07 ns on both axes, index_1[1] and index_2[0], which is base + 0.010.
BOOST_AUTO_TEST_CASE(which_table_entry_each_verilog_specify_delay_is, *boost::unit_test::tolerance(1e-12)) {
    CellView cell = sample_cell();
    BOOST_REQUIRE(slews[1] == specify_slew_ns);
    BOOST_REQUIRE(loads[2] == specify_load_pf);
    BOOST_REQUIRE(constrained_slews[1] == specify_constraint_slew_ns);
    BOOST_REQUIRE(related_slews[0] == specify_constraint_slew_ns);
    const std::string v = verilog_of(cell);

    const TimingArc& clock_y = pin_named(cell, "Y").timing[0];
    BOOST_TEST(clock_y.cell_rise->values[1][2] == 0.112);
    BOOST_TEST(clock_y.cell_fall->values[1][2] == 0.312);
    BOOST_TEST(has(v, "        (CLK => Y) = (0.1120, 0.3120);\n"));

    // combinational_rise arcs give their cell_rise entry twice
    BOOST_TEST(pin_named(cell, "Y").timing[1].cell_rise->values[1][2] == 0.512);
    BOOST_TEST(has(v, "        (A => Y) = (0.5120, 0.5120);\n"));
    BOOST_TEST(pin_named(cell, "Y").timing[2].cell_rise->values[1][2] == 0.712);
    BOOST_TEST(has(v, "        (B => Y) = (0.7120, 0.7120);\n"));

    const TimingArc& clock_y_n = pin_named(cell, "Y_N").timing[0];
    BOOST_TEST(clock_y_n.cell_rise->values[1][2] == 0.812);
    BOOST_TEST(clock_y_n.cell_fall->values[1][2] == 0.912);
    BOOST_TEST(has(v, "        (CLK => Y_N) = (0.8120, 0.9120);\n"));
    BOOST_TEST(pin_named(cell, "Y_N").timing[1].cell_rise->values[1][2] == 1.012);
    BOOST_TEST(has(v, "        (A => Y_N) = (1.0120, 1.0120);\n"));

    // A's setup takes fall_constraint, 0.51 over 0.41, and its hold rise_constraint, 0.71 over 0.61
    const Pin& a = pin_named(cell, "A");
    BOOST_TEST(a.timing[0].rise_constraint->values[1][0] == 0.41);
    BOOST_TEST(a.timing[0].fall_constraint->values[1][0] == 0.51);
    BOOST_TEST(has(v, "        $setup(A, posedge CLK, 0.5100);\n"));
    BOOST_TEST(a.timing[1].rise_constraint->values[1][0] == 0.71);
    BOOST_TEST(a.timing[1].fall_constraint->values[1][0] == 0.61);
    BOOST_TEST(has(v, "        $hold(negedge CLK, A, 0.7100);\n"));

    // B has one table each
    const Pin& b = pin_named(cell, "B");
    BOOST_TEST(b.timing[0].fall_constraint->values[1][0] == 0.81);
    BOOST_TEST(has(v, "        $setup(B, posedge CLK, 0.8100);\n"));
    BOOST_TEST(b.timing[1].rise_constraint->values[1][0] == 0.91);
    BOOST_TEST(has(v, "        $hold(negedge CLK, B, 0.9100);\n"));

    BOOST_TEST(count(v, " => ") == 5u);
    BOOST_TEST(count(v, "$setup(") == 2u);
    BOOST_TEST(count(v, "$hold(") == 2u);
}

BOOST_AUTO_TEST_CASE(verilog_module_follows_the_subcircuit) {
    const std::string v = verilog_of(sample_cell());
    BOOST_TEST(v.rfind("// generated by weftpad test; do not edit\n`timescale 1ns/1ps\n", 0) == 0u);
    BOOST_TEST(has(v, "module wp_sample_1 (Y, Y_N, A, B, CLK);\n"
                      "    input A;\n"
                      "    input B;\n"
                      "    input CLK;\n"
                      "    output Y;\n"
                      "    output Y_N;\n"
                      "\n"
                      "    assign Y = (A^B)&CLK;\n"
                      "    assign Y_N = ~(A^B)&CLK;\n"
                      "\n"
                      "    specify\n"));
    const std::string end = "    endspecify\nendmodule\n";
    BOOST_TEST(v.size() > end.size());
    BOOST_TEST(v.substr(v.size() - end.size()) == end);
    BOOST_TEST(!has(v, "VDD"));
}

BOOST_AUTO_TEST_CASE(verilog_writes_a_negative_limit_as_zero) {
    CellView cell = sample_cell();
    Table& hold = *pin_named(cell, "B").timing[1].rise_constraint;
    hold.values[1][0] = -0.02;
    BOOST_TEST(has(verilog_of(cell), "$hold(negedge CLK, B, 0.0000);"));

    // a negative entry elsewhere in the table is not the one that Verilog takes
    hold.values[1][0] = 0.02;
    hold.values[0][0] = -0.02;
    BOOST_TEST(has(verilog_of(cell), "$hold(negedge CLK, B, 0.0200);"));
}

BOOST_AUTO_TEST_CASE(verilog_refuses_ports_unlike_the_function) {
    CellView cell = sample_cell();
    std::swap(cell.pins[2], cell.pins[3]);
    BOOST_CHECK_THROW(verilog_of(cell), std::runtime_error);

    // the parser already refuses Liberty's + and *, which Verilog would read differently
    BOOST_CHECK_THROW(Expression::parse("(A+B)&CLK"), FunctionError);
}

// --write DIR writes the sample Liberty of each corner and the sample Verilog for the tool tests
int main(int argc, char* argv[]) {
    if (argc >= 2 && std::string(argv[1]) == "--write") {
        if (argc != 3) {
            std::cerr << "usage: " << argv[0] << " --write DIR\n";
            return 2;
        }
        try {
            return write_samples(argv[2]);
        } catch (const std::exception& e) {
            std::cerr << argv[0] << ": " << e.what() << '\n';
            return 1;
        }
    }
    return boost::unit_test::unit_test_main(&init_unit_test, argc, argv);
}
